# ------------------------------------------------------------------
# test_leaf_mim.py: MIM capacitor leaf geometry
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from arolay.kits import sky130 as kit
from arolay.leaves import sky130_mim as mim

PARAMS = kit.UNITS["mim_w5"]["params"]
SIDES  = [{"w": 2.0}, PARAMS, {"w": 12.5, "l": 12.5}, {"w": 30.0}]


def nm(rule):
    return round(kit.RULES[rule] * 1000)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))


def drawn(params, dummy=False):
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell = mim.draw(layout, kit, "unit", params)
    if dummy:
        cell = mim.draw_dummy(layout, kit, "dummy", params, cell)
    return layout, cell


# ---------------------------------------------------------------- drawing
def test_unit_draws_on_its_slot():
    layout, cell = drawn(PARAMS)
    px, py = mim.pitch(PARAMS)
    assert region(layout, cell, "met3").bbox() == db.Box(-px // 2, -py // 2, px // 2, py // 2)
    assert region(layout, cell, "capm").bbox() == db.Box(-2500, -2500, 2500, 2500)
    assert region(layout, cell, "via3").count() > 0
    assert (region(layout, cell, "via3") - region(layout, cell, "capm")).is_empty()


def test_unit_entry_names_top_plate_first():
    entry = kit.UNITS["mim_w5"]
    assert entry["leaf"] == "mim" and entry["pins"][0] == "c0"
    assert mim.SHEET == entry["pins"][1]
    assert set(mim.terminals(PARAMS)) == set(entry["pins"]) - {mim.SHEET}


def test_dummy_ties_top_plate_to_sheet():
    layout, cell = drawn(PARAMS, dummy=True)
    capm = region(layout, cell, "capm")
    ties = region(layout, cell, "via3").outside(capm)
    assert ties.count() > 0
    assert (ties - region(layout, cell, "met4")).is_empty()
    assert ties.separation_check(capm, nm("capm_via3_space")).count() == 0


def test_alone_labels_both_plates():
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell, pins = mim.alone(layout, kit, "mim_w5", PARAMS)
    assert [(p["name"], p["layer"]) for p in pins] == [("C0", "met4"), ("C1", "met3")]
    bottom = db.Box(*(round(v * 1000) for v in pins[1]["box"]))
    assert (db.Region(bottom) & region(layout, cell, "capm")).is_empty()


# ---------------------------------------------------------------- straps
@pytest.mark.parametrize("params", SIDES)
def test_terminals_hold_a_via_at_every_track(params):
    layout, cell = drawn(params)
    bands, width = mim.tracks(params)
    reach = nm("via4_size") // 2 + nm("met4_via4_enc")
    via3 = region(layout, cell, "via3")
    for pin, (band, (x1, y1, x2, y2)) in mim.terminals(params).items():
        assert len(bands[band]) >= 2
        x = (x1 + x2) // 2
        for y in bands[band]:
            assert x1 <= x - reach and x + reach <= x2 and y1 <= y - reach and y + reach <= y2
            assert width // 2 - nm("via4_size") // 2 >= nm("met5_via4_enc")
            # Magic does not stack via4 on the capm contact
            landing = db.Region(db.Box(x - reach, y - reach, x + reach, y + reach))
            assert via3.interacting(landing).is_empty()


@pytest.mark.parametrize("params", SIDES)
def test_pitch_and_tracks_on_grid(params):
    px, py = mim.pitch(params)
    bands, width = mim.tracks(params)
    assert px % 10 == 0 and py % 10 == 0 and width % 5 == 0
    assert width >= nm("met5_width")
    assert mim.ring_gap(params) % 5 == 0
    ys = sorted(bands["top"])
    assert all(y % 5 == 0 for y in ys)
    step = width + nm("met5_space")
    assert all(b - a >= step for a, b in zip(ys, ys[1:]))
    assert ys[0] + py - ys[-1] >= step
    assert px - round(params["w"] * 1000) >= nm("capm_space")


# ---------------------------------------------------------------- bad sizes
@pytest.mark.parametrize("params", [{}, {"l": 5.0}, {"w": 1.0}, {"w": 40.0}, {"w": 5.0, "l": 4.0},
                                    {"w": 5.005}, {"w": "5"}, {"w": 5.0, "nf": 2}])
def test_bad_params_raise(params):
    with pytest.raises(ValueError):
        mim.pitch(params)
    with pytest.raises(ValueError):
        drawn(params)

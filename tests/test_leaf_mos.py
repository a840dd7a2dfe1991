# ------------------------------------------------------------------
# test_leaf_mos.py: MOS unit leaves of sky130A
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from arolay.kits import sky130 as kit
from arolay.leaves import sky130_mos as mos

UNITS = [name for name, entry in kit.UNITS.items() if entry.get("leaf") == "mos"]

# least and odd sizes beside the kit's units
ODD = [
    {"device": "nmos", "w": 1.14, "l": 0.55},
    {"device": "pmos_lvt", "w": 5.005, "l": 0.555},
    {"device": "pmos", "cascode": "pmos_lvt", "w": 1.145, "l": 0.555, "lc": 0.55},
    {"device": "pmos", "cascode": "pmos", "w": 3.0, "l": 0.6, "lc": 4.0},
]
SIZES = [kit.UNITS[name]["params"] for name in UNITS] + ODD


def nm(key):
    return round(kit.RULES[key] * 1000)


def new_layout():
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    return layout


def test_units_cover_every_device_kind():
    kinds = {kit.UNITS[name]["params"]["device"] for name in UNITS}
    kinds |= {kit.UNITS[name]["params"]["cascode"] for name in UNITS if "cascode" in kit.UNITS[name]["params"]}
    assert kinds == {"nmos", "nmos_lvt", "pmos", "pmos_lvt"}


# ---------------------------------------------------------------- drawing
@pytest.mark.parametrize("name", UNITS)
def test_unit_draws_inside_its_slot(name):
    params = kit.UNITS[name]["params"]
    layout = new_layout()
    cell = mos.draw(layout, kit, name, params)
    px, py = mos.pitch(params)
    bbox = cell.bbox()
    assert not bbox.empty()
    assert db.Box(-px // 2, -py // 2, px // 2, py // 2).contains(bbox.p1)
    assert db.Box(-px // 2, -py // 2, px // 2, py // 2).contains(bbox.p2)
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["poly"]))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])))
    assert gates.count() == len(kit.UNITS[name]["devices"])


@pytest.mark.parametrize("name", UNITS)
def test_alone_pins_match_the_subcircuit(name):
    entry = kit.UNITS[name]
    cell, pins = mos.alone(new_layout(), kit, name, entry["params"])
    assert sorted(pin["name"] for pin in pins) == sorted(p.upper() for p in entry["pins"])
    assert all(pin["layer"] == "met1" for pin in pins)


def test_well_by_polarity():
    assert mos.well(kit.UNITS["nfet_w2l2"]["params"]) is None
    assert mos.well(kit.UNITS["pfetcasc_w2l2"]["params"]) == "nwell"


def test_lvtn_only_over_the_cascode_gate():
    params = kit.UNITS["pfetcasc_w2l2"]["params"]
    layout = new_layout()
    cell = mos.draw(layout, kit, "casc", params)
    lvtn = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["lvtn"])))
    gates = db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["poly"]))) & \
        db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS["diff"])))
    covered = gates.interacting(lvtn)
    assert covered.count() == 1
    assert covered.bbox().width() == 1000


# ---------------------------------------------------------------- terminals and tracks
@pytest.mark.parametrize("name", UNITS)
def test_terminals_are_the_strapped_pins(name):
    assert set(mos.terminals(kit.UNITS[name]["params"])) == set(kit.UNITS[name]["pins"]) - {mos.SHEET}


@pytest.mark.parametrize("params", SIZES)
def test_terminals_hold_a_via_at_every_track(params):
    bands, width = mos.tracks(params)
    via, enc = nm("via_size"), nm("met1_via_enc")
    for pin, (band, (x1, y1, x2, y2)) in mos.terminals(params).items():
        assert (x1 + x2) % 10 == 0, pin
        x = (x1 + x2) // 2
        for y in bands[band]:
            held = db.Box(x - via // 2, y - via // 2, x + via // 2, y + via // 2).enlarged(enc, enc)
            assert db.Box(x1, y1, x2, y2).contains(held.p1) and db.Box(x1, y1, x2, y2).contains(held.p2), (pin, y)


@pytest.mark.parametrize("params", SIZES)
def test_grid_and_track_spacing(params):
    bands, width = mos.tracks(params)
    assert all(v % 5 == 0 for v in mos.pitch(params))
    assert mos.ring_gap(params) % 5 == 0
    assert width % 5 == 0 and width >= nm("via_size") + 2 * nm("met2_via_enc_min")
    for ys in bands.values():
        assert len(ys) >= 3
        assert all(y % 5 == 0 for y in ys)
        assert all(b - a >= width + nm("met2_space") for a, b in zip(ys, ys[1:]))
    for _, box in mos.terminals(params).values():
        assert all(v % 5 == 0 for v in box)


# ---------------------------------------------------------------- refused sizes
@pytest.mark.parametrize("params", [
    {"device": "nmos", "l": 2.0},                                    # no w
    {"device": "pmos", "w": 2.0, "l": 2.0, "m": 2},                  # unknown key
    {"device": "pmos_hvt", "w": 2.0, "l": 2.0},                      # no such device
    {"device": "nmos", "w": 0.3, "l": 2.0},                          # no model that narrow
    {"device": "nmos", "w": 2000.0, "l": 2.0},                       # no model that wide
    {"device": "pmos", "w": 1.135, "l": 2.0},                        # fewer than three tracks
    {"device": "pmos", "w": 2.0, "l": 0.5},                          # no room for the gate bar
    {"device": "pmos_lvt", "w": 2.0, "l": 0.3},                      # under the lvt model's 0.35
    {"device": "pmos", "w": 2.0, "l": 2.002},                        # off the 5 nm grid
    {"device": "pmos", "w": "2", "l": 2.0},                          # not a number
    {"device": "pmos", "cascode": "pmos_lvt", "w": 2.0, "l": 2.0},   # no lc
    {"device": "nmos", "cascode": "pmos_lvt", "w": 2.0, "l": 2.0, "lc": 1.0},
])
def test_bad_params_refused(params):
    with pytest.raises(ValueError):
        mos.pitch(params)
    with pytest.raises(ValueError):
        mos.draw(new_layout(), kit, "bad", params)

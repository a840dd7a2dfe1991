# ------------------------------------------------------------------
# test_leaf_npn.py: npn13G2 leaf geometry
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from arolay.kits import sg13g2 as kit
from arolay.leaves import sg13g2_npn as npn

PARAMS = kit.UNITS["npn13g2_1"]["params"]


def nm(rule):
    return round(kit.RULES[rule] * 1000)


def region(layout, cell, name):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[name])))


def texts(layout, cell, name):
    shapes = cell.shapes(layout.layer(*kit.LAYERS[name]))
    return {shape.text_string: shape.text_pos for shape in shapes.each() if shape.is_text()}


@pytest.fixture(scope="module")
def unit():
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell = npn.draw(layout, kit, "unit", PARAMS)
    dummy = npn.draw_dummy(layout, kit, "dummy", PARAMS, cell)
    return layout, cell, dummy


# ---------------------------------------------------------------- drawing
def test_unit_entry_follows_the_model_pins():
    entry = kit.UNITS["npn13g2_1"]
    assert entry["leaf"] == "npn" and entry["pins"] == ("c", "b", "e", "s")
    assert entry["devices"] == [("npn13G2", ("c", "b", "e", "s"), "Nx=1")]
    assert npn.SHEET == "s"
    assert set(npn.terminals(PARAMS)) == set(entry["pins"]) - {npn.SHEET}


def test_unit_keeps_the_device_and_its_recognition(unit):
    layout, cell, _ = unit
    px, py = npn.pitch(PARAMS)
    activ = region(layout, cell, "Activ")
    assert activ.bbox().center() == db.Point(0, 0)
    assert region(layout, cell, "EmWind").count() >= 1
    assert "npn13G2" in texts(layout, cell, "TEXT")
    assert (region(layout, cell, "Metal2") ^ db.Region(db.Box(*npn.EMITTER_PIN))).is_empty()
    pin = db.Region(cell.begin_shapes_rec(layout.layer(*kit.PINS["Metal2"])))
    assert pin.inside(region(layout, cell, "TRANS")).count() == 1
    x, y = npn.EMITTER_VIA
    assert pin.interacting(db.Region(db.Box(x - 1, y - 1, x + 1, y + 1))).count() == 1

    # ring contacts on the slot edge, the same on opposite sides
    cuts = region(layout, cell, "Cont")
    edge = cuts.interacting(db.Region(db.Box(px // 2 - 1, -py // 2, px // 2 + 1, py // 2)))
    opposite = cuts.interacting(db.Region(db.Box(-px // 2 - 1, -py // 2, -px // 2 + 1, py // 2)))
    assert edge.count() > 0 and (edge.moved(-px, 0) ^ opposite).is_empty()


def test_emitter_pin_joins_the_emitter_box(unit):
    layout, cell, _ = unit
    metal = region(layout, cell, "Metal1").merged()
    emitter = metal.interacting(db.Region(db.Box(*npn.terminals(PARAMS)["e"][1])))
    assert emitter.count() == 1
    assert not emitter.interacting(region(layout, cell, "Via1")).is_empty()


def test_dummy_ties_every_terminal_to_the_ring(unit):
    layout, _, dummy = unit
    metal = region(layout, dummy, "Metal1").merged()
    ring = metal.interacting(db.Region(db.Box(-100, npn.RING_IN_Y, 100, npn.RING_OUT_Y)))
    for pin, (_, terminal) in npn.terminals(PARAMS).items():
        assert not ring.interacting(db.Region(db.Box(*terminal))).is_empty(), pin


def test_alone_labels_every_pin():
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell, pins = npn.alone(layout, kit, "npn13g2_1", PARAMS)
    assert [pin["name"] for pin in pins] == ["C", "B", "E", "S"]
    metal = region(layout, cell, "Metal1")
    for pin in pins:
        assert pin["layer"] == "Metal1"
        assert (db.Region(db.Box(*(round(v * 1000) for v in pin["box"]))) - metal).is_empty()


# ---------------------------------------------------------------- straps
def test_terminals_hold_a_via_at_every_track(unit):
    layout, cell, _ = unit
    bands, width = npn.tracks(PARAMS)
    via = kit.VIAS["Via1"]
    reach = round(via["size"] * 1000) // 2 + round(via["enclosure"][0] * 1000)
    metal = region(layout, cell, "Metal1")
    assert len(bands["emitter"]) >= 3 and len(bands["base"]) >= 1
    for pin, (band, (x1, y1, x2, y2)) in npn.terminals(PARAMS).items():
        x = (x1 + x2) // 2
        for y in bands[band]:
            landing = db.Box(x - reach, y - reach, x + reach, y + reach)
            assert x1 <= landing.left and landing.right <= x2 and y1 <= landing.bottom and landing.top <= y2
            assert (db.Region(landing) - metal).is_empty()


def test_tracks_clear_each_other_and_the_emitter_pin():
    bands, width = npn.tracks(PARAMS)
    px, py = npn.pitch(PARAMS)
    pad = max(width, 200)
    space = nm("Metal2_space")
    ys = sorted(y for offsets in bands.values() for y in offsets)
    assert width >= nm("Metal2_width")
    assert all(b - a >= width + space for a, b in zip(ys, ys[1:]))
    assert ys[0] + py - ys[-1] >= width + space
    for offsets in bands.values():
        offsets = sorted(offsets)
        assert all(b - a >= (width + pad) // 2 + space for a, b in zip(offsets, offsets[1:]))
    pin = db.Region(db.Box(*npn.EMITTER_PIN))
    x1, y1, x2, y2 = npn.EMITTER_PIN
    assert (x2 - x1) * (y2 - y1) >= kit.RULES["Metal2_area"] * 1e6
    for y in ys:
        track = db.Region(db.Box(-px // 2, y - width // 2, px // 2, y + width // 2))
        assert track.separation_check(pin, space).is_empty() and (track & pin).is_empty()


def test_pitch_tracks_and_gap_on_grid():
    px, py = npn.pitch(PARAMS)
    bands, width = npn.tracks(PARAMS)
    assert px % 10 == 0 and py % 10 == 0 and width % 10 == 0
    assert all(y % 5 == 0 for offsets in bands.values() for y in offsets)
    for _, box in npn.terminals(PARAMS).values():
        assert all(v % 5 == 0 for v in box)
    gap = npn.ring_gap(PARAMS)
    assert gap % 5 == 0
    assert gap - (npn.RING_OUT_X - px // 2) >= nm("Activ_space")


# ---------------------------------------------------------------- bad sizes
@pytest.mark.parametrize("params", [{}, {"le": 0.9, "we": 0.07}, {"le": 1.0, "we": 0.07, "nx": 1},
                                    {"le": 0.9, "we": 0.12, "nx": 1}, {"le": 0.9, "we": 0.07, "nx": 2},
                                    {"le": 0.9, "we": 0.07, "nx": 1, "w": 1.0}, {"le": "0.9", "we": 0.07, "nx": 1},
                                    None])
def test_bad_params_raise(params):
    layout = db.Layout()
    with pytest.raises(ValueError):
        npn.pitch(params)
    with pytest.raises(ValueError):
        npn.tracks(params)
    with pytest.raises(ValueError):
        npn.draw(layout, kit, "unit", params)

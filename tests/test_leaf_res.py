# ------------------------------------------------------------------
# test_leaf_res.py: poly resistor leaf geometry and parameters
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from arolay.kits import sky130 as kit
from arolay.leaves import sky130_res as leaf

UNITS = [name for name, entry in kit.UNITS.items() if entry.get("leaf") == "res"]
GRID  = kit.GRID_NM


def rule(key):
    return round(kit.RULES[key] * 1000)


def params_of(unit):
    return kit.UNITS[unit]["params"]


# ---------------------------------------------------------------- drawing
@pytest.mark.parametrize("unit", UNITS)
def test_unit_draws_inside_its_slot(unit):
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell = leaf.draw(layout, kit, unit, params_of(unit))
    px, py = leaf.pitch(params_of(unit))
    poly = cell.bbox_per_layer(layout.layer(*kit.LAYERS["poly"]))
    assert poly.width() == round(params_of(unit)["w"] * 1000)
    assert poly.right <= px // 2 and poly.top <= py // 2
    assert poly.center() == db.Point(0, 0)


@pytest.mark.parametrize("unit", UNITS)
def test_lone_unit_has_every_pin(unit):
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    _, pins = leaf.alone(layout, kit, unit, params_of(unit))
    assert [pin["name"] for pin in pins] == [p.upper() for p in kit.UNITS[unit]["pins"]]


# ---------------------------------------------------------------- tiling
@pytest.mark.parametrize("unit", UNITS)
def test_terminals_enclose_a_via_at_every_track(unit):
    params = params_of(unit)
    bands, width = leaf.tracks(params)
    half = rule("via_size") // 2 + rule("met1_via_enc")
    reached = [pin for pin in kit.UNITS[unit]["pins"] if pin != leaf.SHEET]
    terminals = leaf.terminals(params)
    assert sorted(terminals) == sorted(reached)
    for band, (x1, y1, x2, y2) in terminals.values():
        assert len(bands[band]) >= 4
        xc = (x1 + x2) // 2
        for y in bands[band]:
            assert x1 <= xc - half and xc + half <= x2
            assert y1 <= y - half and y + half <= y2


@pytest.mark.parametrize("unit", UNITS)
def test_tracks_are_spaced_and_on_grid(unit):
    params = params_of(unit)
    bands, width = leaf.tracks(params)
    py = leaf.pitch(params)[1]
    ys = sorted(y for band in bands.values() for y in band)
    assert width >= rule("met2_width")
    assert all(b - a >= width + rule("met2_space") for a, b in zip(ys, ys[1:]))
    assert py - (ys[-1] - ys[0]) >= width + rule("met2_space")
    assert all(v % GRID == 0 for v in (*ys, width, *leaf.pitch(params), leaf.ring_gap(params)))


def test_model_names():
    assert leaf.model({"w": 2.85, "l": 20}) == "sky130_fd_pr__res_xhigh_po_2p85"
    assert leaf.model({"w": 0.35, "l": 20, "kind": "high"}) == "sky130_fd_pr__res_high_po_0p35"
    for unit in UNITS:
        assert kit.UNITS[unit]["devices"][0][0] == leaf.model(params_of(unit))


# ---------------------------------------------------------------- refusals
@pytest.mark.parametrize("params", [
    {"l": 20},
    {"w": 2.85},
    {"w": 1.0, "l": 20},
    {"w": 2.85, "l": 0.3},
    {"w": 2.85, "l": 20.005},
    {"w": 2.85, "l": 20, "kind": "low"},
    {"w": 2.85, "l": 20, "m": 2},
    {"w": "2.85", "l": 20},
])
def test_bad_params_are_refused(params):
    with pytest.raises(ValueError):
        leaf.pitch(params)

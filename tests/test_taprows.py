# ------------------------------------------------------------------
# test_taprows.py: tap rows inside tall MOS arrays
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from arolay import kits, leaves
from arolay.checks import centroid, edge_dummies, rings
from arolay.placement import by_name, load_catalogue, place, recipe_from_dict
from arolay.tiler import GUARD_W, TileError, farthest, symmetric_gaps, tap_gaps, tile

CASES = "tests/cases/taprows/{kit}.toml"


def drawn(kit_name, name, tmp_path, catalogue=None):
    kit = kits.load(kit_name)
    recipe = by_name(load_catalogue(catalogue or CASES.format(kit=kit_name), kit_name), name)
    placed = place(recipe, leaves.pitch_nm(kit, recipe.unit))
    layout, top, _ = tile(placed)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return placed, layout, top, path


def row_ys(top):
    return sorted({inst.trans.disp.y for inst in top.each_inst() if not inst.cell.name.endswith("_ring")})


def steps(ys):
    return [b - a for a, b in zip(ys, ys[1:])]


# ---------------------------------------------------------------- gaps
@pytest.mark.parametrize("rows, count, gaps", [(10, 0, []), (10, 1, [5]), (10, 2, [3, 7]), (10, 3, [3, 5, 7]),
                                               (11, 2, [4, 7]), (11, 4, [2, 4, 7, 9]), (2, 1, [1])])
def test_symmetric_gaps(rows, count, gaps):
    assert symmetric_gaps(rows, count) == gaps


@pytest.mark.parametrize("rows, count", [(11, 1), (11, 3), (5, 5), (3, 3)])
def test_no_middle_gap_on_odd_rows(rows, count):
    assert symmetric_gaps(rows, count) is None


def test_every_gap_set_is_mirrored():
    for rows in range(1, 30):
        for count in range(rows):
            gaps = symmetric_gaps(rows, count)
            if gaps is not None:
                assert sorted(rows - g for g in gaps) == gaps and len(set(gaps)) == count


def test_farthest_by_hand():
    # taps at 0 and 10: the midpoint inside, below or above the span
    assert farthest(2, 8, 0, 10) == 5
    assert farthest(6, 9, 0, 10) == 4
    assert farthest(1, 3, 0, 10) == 3


# Two rows of slots 20 um apart with a 300 nm gap to the tap: the tap
# centres lie 550 nm outside the slots, so a diffusion 4.45 um above and
# below each row centre reaches 4.45 + 10 + 0.55 = 15 um from the ring.
PITCH   = (5000, 20000)
GAP     = 300


def two_rows(half_height, reach):
    return tap_gaps(2, 40, PITCH, (-2000, -half_height, 2000, half_height), GAP, reach)


def test_reach_just_inside_the_kit_value():
    reach = round(kits.load("sky130A").LATCHUP["reach"] * 1000)
    assert reach == 15000
    assert two_rows(4450, reach) == []


def test_reach_just_outside_the_kit_value():
    reach = round(kits.load("sky130A").LATCHUP["reach"] * 1000)
    assert two_rows(4455, reach) == [1]


def test_narrow_array_reached_from_the_sides():
    # three columns of 5 um: every point lies within 8 um of a side
    assert tap_gaps(40, 3, (5000, 5000), (-2000, -2000, 2000, 2000), GAP, 15000) == []


def test_unit_beyond_reach_of_every_gap_refused():
    with pytest.raises(TileError, match="every gap"):
        tap_gaps(3, 40, (5000, 40000), (-2000, -18000, 2000, 18000), GAP, 15000)


# ---------------------------------------------------------------- drawn arrays
@pytest.mark.parametrize("kit_name, name, gaps", [("sky130A", "tall_pfet", 1), ("sky130A", "tall_nfet", 2),
                                                  ("ihp-sg13g2", "tall_nmos", 1), ("ihp-sg13g2", "tall_pmos", 2)])
def test_tall_array_gets_symmetric_tap_rows(kit_name, name, gaps, tmp_path):
    placed, layout, top, path = drawn(kit_name, name, tmp_path)
    module = leaves.drawer(kits.load(kit_name), placed.recipe.unit)
    pitch = placed.pitch_nm[1]
    lifted = pitch + 2 * module.ring_gap(leaves.params(kits.load(kit_name), placed.recipe.unit)) + GUARD_W
    found = steps(row_ys(top))
    assert len(found) == placed.rows - 1
    assert found.count(lifted) == gaps and found.count(pitch) == placed.rows - 1 - gaps
    assert found == found[::-1]

    # the own checks on the drawn array
    for check in (centroid, edge_dummies, rings):
        assert check.check_gds(path, name, kit_name).code == 0, check.check_gds(path, name, kit_name).lines()


def test_tap_rows_join_the_ring(tmp_path):
    _, layout, top, _ = drawn("sky130A", "tall_nfet", tmp_path)
    tap = db.Region(top.begin_shapes_rec(layout.layer(*kits.load("sky130A").LAYERS["tap"]))).merged()
    outer = max(tap.each(), key=lambda p: p.bbox().area())
    assert outer.holes() == 3


def test_array_within_reach_gets_none(tmp_path):
    placed, layout, top, _ = drawn("sky130A", "ota_pair", tmp_path, "designs/primitives/sky130A.toml")
    assert set(steps(row_ys(top))) == {placed.pitch_nm[1]}


def test_resistor_and_bjt_arrays_get_none(tmp_path, monkeypatch):
    monkeypatch.setitem(kits.load("sky130A").LATCHUP, "reach", 1.0)
    for name in ("res_ratio", "pnp_bandgap"):
        placed, layout, top, _ = drawn("sky130A", name, tmp_path, "designs/primitives/sky130A.toml")
        assert set(steps(row_ys(top))) == {placed.pitch_nm[1]}, name


def test_tap_rows_that_would_move_a_centroid_refused(monkeypatch):
    # rows of unequal counts whose centroid holds only at an even pitch
    recipe = recipe_from_dict("sky130A", {
        "name": "lopsided", "unit": "nfet_w2l2", "ratio": "A:B = 3:7", "pattern": "BAAB/BBBB/BBBB/AAAA/BBBB",
        "ports": ["DA", "DB", "G", "VSS"], "tie": "VSS",
        "device": {"A": {"name": "MA", "pins": {"d": "DA", "g": "G", "s": "VSS", "b": "VSS"}},
                   "B": {"name": "MB", "pins": {"d": "DB", "g": "G", "s": "VSS", "b": "VSS"}}}})
    kit = kits.load("sky130A")
    placed = place(recipe, leaves.pitch_nm(kit, recipe.unit))
    monkeypatch.setitem(kit.LATCHUP, "reach", 3.0)
    with pytest.raises(TileError, match="centroid of MA"):
        tile(placed)

# ------------------------------------------------------------------
# test_leaf_pnp.py: sky130 pnp leaf, implant enclosure of the lone unit
# ------------------------------------------------------------------
#
# The lone unit is a cell of the library, so each implant must enclose
# the diffusion and tap under it on every side, the outer edge of the
# collector ring too, where no neighbour's psdm lies.

import klayout.db as db
import pytest

from arolay.kits import sky130 as kit
from arolay.leaves import sky130_pnp as leaf

ENCLOSURE = {"diff": "implant_diff_enc", "tap": "implant_tap_enc"}


def region(layout, cell, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))).merged()


def short_edges(layout, cell, implant, active):
    """Edges of the active layer under the implant that lie too close to its edge."""
    imp = region(layout, cell, implant)
    covered = region(layout, cell, active) & imp
    enc = round(kit.RULES[ENCLOSURE[active]] * 1000)
    return covered.inside_check(imp, enc, False, db.Metrics.Euclidian).first_edges().merged()


def lone_unit():
    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    cell, _ = leaf.alone(layout, kit, "pnp_w3p40")
    return layout, cell


@pytest.mark.parametrize("implant", ["psdm", "nsdm"])
@pytest.mark.parametrize("active", ["diff", "tap"])
def test_implant_encloses_active_of_lone_unit(implant, active):
    layout, cell = lone_unit()
    assert short_edges(layout, cell, implant, active).is_empty()


def test_collector_psdm_passes_the_pitch():
    layout, cell = lone_unit()
    psdm = region(layout, cell, "psdm").bbox()
    assert psdm.width() == leaf.PITCH + 2 * round(kit.RULES["implant_tap_enc"] * 1000)


def with_collector_psdm(outer):
    """The lone unit with its collector psdm redrawn to the half width 'outer'."""
    layout, cell = lone_unit()
    psdm = layout.layer(*kit.LAYERS["psdm"])
    cell.shapes(psdm).clear()
    e = leaf.EMITTER_HALF + leaf.IMPLANT_ENC
    cell.shapes(psdm).insert(db.Box(-e, -e, e, e))
    cell.shapes(psdm).insert(leaf.ring(leaf.COLL_IN - leaf.IMPLANT_ENC, outer))
    return layout, cell


@pytest.mark.parametrize("outer, count", [
    (leaf.COLL_OUT, 4),                                      # flush with the tap
    (leaf.COLL_OUT + leaf.IMPLANT_ENC - kit.GRID_NM, 4),     # one grid short
    (leaf.COLL_OUT + leaf.IMPLANT_ENC, 0),                   # at the enclosure
])
def test_check_finds_a_short_collector_psdm(outer, count):
    layout, cell = with_collector_psdm(outer)
    assert short_edges(layout, cell, "psdm", "tap").count() == count
    assert short_edges(layout, cell, "psdm", "diff").is_empty()

# ------------------------------------------------------------------
# test_tiler.py: track sharing, rings and straps of tiled arrays
# ------------------------------------------------------------------

import klayout.db as db
import pytest

from arolay import kits, leaves
from arolay.placement import by_name, load_catalogue, place
from arolay.tiler import TileError, assign, tile

CATALOGUE = "designs/primitives/sky130A.toml"
GAP       = 320


# ---------------------------------------------------------------- track sharing
def test_overlapping_nets_get_their_own_tracks():
    chosen = assign([(0, 1000, "a"), (500, 2000, "b")], 2, GAP)
    assert chosen["a"] != chosen["b"]


@pytest.mark.parametrize("order", [1, -1])
def test_separate_nets_share_a_track_in_either_order(order):
    items = [(0, 1000, "a"), (1000 + GAP, 3000, "b")][::order]
    assert assign(items, 1, GAP) == {"a": 0, "b": 0}


def test_gap_just_short_is_refused():
    assert assign([(0, 1000, "a"), (1000 + GAP - 5, 3000, "b")], 1, GAP) is None


def test_lowest_free_track_first():
    chosen = assign([(0, 900, "a"), (100, 5000, "b"), (1500, 2000, "c")], 2, GAP)
    assert chosen == {"a": 0, "b": 1, "c": 0}


# ---------------------------------------------------------------- arrays
def built(name):
    kit = kits.load("sky130A")
    recipe = by_name(load_catalogue(CATALOGUE, "sky130A"), name)
    return kit, recipe, tile(place(recipe, leaves.pitch_nm(kit, recipe.unit)))


def flat(layout, cell, kit, layer):
    return db.Region(cell.begin_shapes_rec(layout.layer(*kit.LAYERS[layer]))).merged()


def test_every_port_pinned_once():
    kit, recipe, (layout, cell, pins) = built("pnp_bandgap")
    names = [pin["name"] for pin in pins]
    assert sorted(names) == sorted(recipe.ports)
    # E1 lies in one row, so it ends in a met2 pin; the others need a column
    layers = {pin["name"]: pin["layer"] for pin in pins}
    assert layers == {"E1": "met2", "E8": "met3", "E2": "met3", "B": "met3", "C": "met1"}


def test_pitch_mismatch_refused():
    kit = kits.load("sky130A")
    recipe = by_name(load_catalogue(CATALOGUE, "sky130A"), "pnp_1x8")
    with pytest.raises(TileError, match="differs from the unit's"):
        tile(place(recipe, 7000))


def test_chains_across_rows_get_columns_without_pins():
    from arolay.placement import recipe_from_dict
    entry = {
        "name": "rr", "unit": "rxhigh_w2p85_l20", "ratio": "A:B = 1:2", "pattern": "BAB/BAB",
        "ports": ["RA1", "RA2", "RB1", "RB2", "VSS"], "tie": "VSS",
        "device": {"A": {"name": "RA", "pins": {"r1": "RA1", "r2": "RA2", "b": "VSS"}},
                   "B": {"name": "RB", "pins": {"r1": "RB1", "r2": "RB2", "b": "VSS"}}},
    }
    kit = kits.load("sky130A")
    recipe = recipe_from_dict("sky130A", entry)
    layout, cell, pins = tile(place(recipe, leaves.pitch_nm(kit, recipe.unit)))
    assert sorted(pin["name"] for pin in pins) == sorted(recipe.ports)
    # RA_n1 joins A's bottom ends in rows 1 and 2, RB_n2 joins B1 in row 1
    # to B2 in row 2; every port lies in one row and ends in a met2 pin
    assert {pin["layer"] for pin in pins if pin["name"] != "VSS"} == {"met2"}
    assert len(list(flat(layout, cell, kit, "met3").each())) == 2


# ---------------------------------------------------------------- limits
def mos_recipe(bulk):
    from arolay.placement import recipe_from_dict
    return recipe_from_dict("sky130A", {
        "name": "pp", "unit": "pfetlvt_w2l1", "ratio": "A:B = 1:1", "pattern": "ABBA/BAAB",
        "guard_ring": "ntap", "ports": ["DA", "DB", "INP", "INN", "S"] + ([bulk] if bulk != "S" else []), "tie": bulk,
        "device": {"A": {"name": "MA", "pins": {"d": "DA", "g": "INP", "s": "S", "b": bulk}},
                   "B": {"name": "MB", "pins": {"d": "DB", "g": "INN", "s": "S", "b": bulk}}}})


def test_five_nets_fill_the_five_tracks():
    kit = kits.load("sky130A")
    recipe = mos_recipe("S")
    assert len(leaves.drawer(kit, recipe.unit).tracks(leaves.params(kit, recipe.unit))[0]["main"]) == 5
    tile(place(recipe, leaves.pitch_nm(kit, recipe.unit)))


def test_six_nets_in_a_row_refused():
    kit = kits.load("sky130A")
    recipe = mos_recipe("NW")
    with pytest.raises(TileError, match="row 1 needs more than the 5 tracks of band 'main'"):
        tile(place(recipe, leaves.pitch_nm(kit, recipe.unit)))


@pytest.mark.parametrize("shrink, refused", [(0, False), (5, True)])
def test_tracks_too_close_for_a_column_pad(monkeypatch, shrink, refused):
    kit = kits.load("sky130A")
    recipe = by_name(load_catalogue(CATALOGUE, "sky130A"), "mirror")
    module = leaves.drawer(kit, recipe.unit)
    bands, width = module.tracks(leaves.params(kit, recipe.unit))
    # 260 nm tracks beside 280 nm pads with 140 nm between: 410 nm at least
    ys = sorted(bands["main"])
    closer = [ys[0] + k * (410 - shrink) for k in range(len(ys))]
    monkeypatch.setattr(module, "tracks", lambda params: ({"main": closer}, width))
    placed = place(recipe, leaves.pitch_nm(kit, recipe.unit))
    if refused:
        with pytest.raises(TileError, match="405 nm apart, too close for a 280 nm column pad"):
            tile(placed)
    else:
        tile(placed)

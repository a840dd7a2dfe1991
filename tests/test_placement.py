# ------------------------------------------------------------------
# test_placement.py: recipes, patterns and centroids
# ------------------------------------------------------------------

from fractions import Fraction

import pytest

from arolay import kits
from arolay.leaves import drawer
from arolay.placement import (DUMMY, by_name, PlacementError, centroid_offsets, load_catalogue, off_grid,
                              parse_ratio, place, recipe_from_dict)

CATALOGUE = "designs/primitives/sky130A.toml"
PITCH     = 6700


def recipe(**changes):
    entry = {
        "name": "arr", "unit": "pnp_w3p40", "ratio": "A:B = 1:8", "pattern": "BBB/BAB/BBB",
        "ports": ["E1", "E8", "B", "C"], "tie": "C",
        "device": {"A": {"name": "Q1", "pins": {"c": "C", "b": "B", "e": "E1"}},
                   "B": {"name": "Q8", "pins": {"c": "C", "b": "B", "e": "E8"}}},
    }
    entry.update(changes)
    return recipe_from_dict("sky130A", entry)


# ---------------------------------------------------------------- kits
def test_kits_refuse_unknown_name():
    with pytest.raises(kits.KitError, match="sky130A, ihp-sg13g2"):
        kits.load("nokit")


def test_sg13g2_units_have_leaves():
    kit = kits.load("ihp-sg13g2")
    assert kit.NAME == "ihp-sg13g2" and kit.BUILT
    for unit in kit.UNITS:
        assert drawer(kit, unit).__name__ == f"arolay.leaves.sg13g2_{kit.UNITS[unit]['leaf']}"


# ---------------------------------------------------------------- catalogue
def test_catalogue_pnp_1x8():
    pnp = by_name(load_catalogue(CATALOGUE, "sky130A"), "pnp_1x8")
    placed = place(pnp, PITCH)
    assert placed.pattern_text() == "DDDDD/DBBBD/DBABD/DBBBD/DDDDD"
    assert placed.counts() == {"D": 16, "B": 8, "A": 1}


def test_catalogue_missing(tmp_path):
    with pytest.raises(PlacementError, match="catalogue"):
        load_catalogue(tmp_path / "none.toml", "sky130A")


def test_catalogue_garbled(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("kit = \"sky130A\"\n[[recipe]\nname = ")
    with pytest.raises(PlacementError, match="catalogue"):
        load_catalogue(path, "sky130A")


def test_catalogue_other_kit(tmp_path):
    path = tmp_path / "other.toml"
    path.write_text("kit = \"nokit\"\n")
    with pytest.raises(PlacementError, match="not 'sky130A'"):
        load_catalogue(path, "sky130A")


# ---------------------------------------------------------------- ratio
def test_ratio_parsed():
    assert parse_ratio("A:B = 1:8") == {"A": 1, "B": 8}


@pytest.mark.parametrize("text", ["", "A:B = 1", "A:B 1:8", "A:A = 1:1", "A:B = 0:8", "D:B = 1:8"])
def test_ratio_garbled(text):
    with pytest.raises(PlacementError):
        parse_ratio(text)


# ---------------------------------------------------------------- refusals
def test_ragged_rows_refused():
    with pytest.raises(PlacementError, match="'arr'.*differ in length"):
        place(recipe(pattern="BBB/BAB/BB"), PITCH)


def test_unknown_label_refused():
    with pytest.raises(PlacementError, match="'arr'.*unknown label 'C'"):
        place(recipe(pattern="BBB/BAB/BCB"), PITCH)


def test_counts_against_ratio():
    with pytest.raises(PlacementError, match="'arr'.*1:7 do not match the ratio 1:8"):
        place(recipe(pattern="BBB/BAB/BDB"), PITCH)


def test_counts_scaled_ratio_accepted():
    placed = place(recipe(ratio="A:B = 1:2", pattern="BAB/BAB/BAB"), PITCH)
    assert placed.counts()["A"] == 3


def test_centroid_off_refused():
    with pytest.raises(PlacementError, match="'arr'.*centroid of A, B"):
        place(recipe(pattern="ABBBBBBBB"), PITCH)


def test_pitch_off_grid_refused():
    with pytest.raises(PlacementError, match="5 nm grid"):
        place(recipe(), PITCH + 2)


# ---------------------------------------------------------------- generated patterns
@pytest.mark.parametrize("ratio", ["A:B = 1:8", "A:B = 1:4", "A:B = 3:5", "A:B:C = 1:8:4", "A:B = 1:1"])
def test_generated_common_centroid(ratio):
    counts = parse_ratio(ratio)
    devices = {label: {"name": f"M{label}", "pins": {"c": "C", "b": "B", "e": f"E{label}"}} for label in counts}
    ports = [f"E{label}" for label in counts] + ["B", "C"]
    placed = place(recipe(ratio=ratio, pattern="", device=devices, ports=ports), PITCH)
    centre = placed.array_centroid()
    for label in counts:
        assert placed.centroid(label) == centre
    edge = [lab for r, c, lab, _, _ in placed.slots()
            if r in (0, placed.rows - 1) or c in (0, placed.cols - 1)]
    assert set(edge) == {DUMMY}


# ---------------------------------------------------------------- centroid limit
def test_off_grid_limit():
    centre = (Fraction(0), Fraction(0))
    inside = centroid_offsets({"A": [(2, 0)]}, centre)
    step = centroid_offsets({"A": [(5, 0)]}, centre)
    assert off_grid(inside, 5) == []
    assert off_grid(step, 5) == ["A"]


def test_off_grid_worst_first_both_orders():
    small, large = {"A": Fraction(5)}, {"B": Fraction(10)}
    assert off_grid({**small, **large}, 5) == ["B", "A"]
    assert off_grid({**large, **small}, 5) == ["B", "A"]


# ---------------------------------------------------------------- series chains
def chain(pattern):
    entry = {
        "name": "rr", "unit": "rxhigh_w2p85_l20", "ratio": "A:B = 1:2", "pattern": pattern,
        "ports": ["RA1", "RA2", "RB1", "RB2", "VSS"], "tie": "VSS",
        "device": {"A": {"name": "RA", "pins": {"r1": "RA1", "r2": "RA2", "b": "VSS"}},
                   "B": {"name": "RB", "pins": {"r1": "RB1", "r2": "RB2", "b": "VSS"}}},
    }
    return place(recipe_from_dict("sky130A", entry), (3330, 24680))


def test_series_chain_turns_every_other_unit():
    nets = {name: pins for _, _, _, name, pins in chain("BABBAB").slot_nets()}
    assert [(nets[f"RB_{k}"]["r1"], nets[f"RB_{k}"]["r2"]) for k in range(4)] == [
        ("RB1", "RB_n1"), ("RB_n2", "RB_n1"), ("RB_n2", "RB_n3"), ("RB2", "RB_n3")]
    assert [(nets[f"RA_{k}"]["r1"], nets[f"RA_{k}"]["r2"]) for k in range(2)] == [("RA1", "RA_n1"), ("RA2", "RA_n1")]


def test_series_chain_dummies_on_the_tie():
    dummies = [pins for _, _, label, _, pins in chain("BABBAB").slot_nets() if label == DUMMY]
    assert len(dummies) == 18
    assert all(set(pins.values()) == {"VSS"} for pins in dummies)


def test_body_off_the_tie_refused():
    entry = {
        "name": "rr", "unit": "rxhigh_w2p85_l20", "ratio": "A:B = 1:1", "pattern": "AB/BA",
        "ports": ["RA1", "RA2", "RB1", "RB2", "SUB", "VSS"], "tie": "VSS",
        "device": {"A": {"name": "RA", "pins": {"r1": "RA1", "r2": "RA2", "b": "SUB"}},
                   "B": {"name": "RB", "pins": {"r1": "RB1", "r2": "RB2", "b": "SUB"}}},
    }
    with pytest.raises(PlacementError, match="must be on the tie net VSS, not SUB"):
        place(recipe_from_dict("sky130A", entry), (3330, 24680))


@pytest.mark.parametrize("first, second", [("BOT", "TOP"), ("TOP", "BOT")])
def test_sheet_on_two_nets_refused(first, second):
    entry = {
        "name": "mm", "unit": "mim_w5", "ratio": "A:B = 1:1", "pattern": "AB/BA",
        "ports": ["CA", "CB", first, second, "VSS"], "tie": "VSS",
        "device": {"A": {"name": "CA", "pins": {"c0": "CA", "c1": first}},
                   "B": {"name": "CB", "pins": {"c0": "CB", "c1": second}}},
    }
    with pytest.raises(PlacementError, match="pin c1 joins every unit, so it needs one net, not \\['BOT', 'TOP'\\]"):
        place(recipe_from_dict("sky130A", entry), (5840, 6400))


@pytest.mark.parametrize("kit, name, model", [("sky130A", "pnp_bandgap", "sky130_fd_pr__pnp_05v5_W3p40L3p40"),
                                              ("ihp-sg13g2", "npn_bandgap", "npn13G2")])
def test_bandgap_array_counts_follow_the_sizing(kit, name, model):
    import tomllib
    with open(f"designs/bandgap/{kit}/sizing.toml", "rb") as handle:
        bjt = tomllib.load(handle)["bjt"]
    recipe = by_name(load_catalogue(f"designs/primitives/{kit}.toml", kit), name)
    counts = place(recipe, leaves_pitch(kit, recipe.unit)).counts()
    names = {device.name: label for label, device in recipe.devices.items()}
    assert (counts[names["Q1"]], counts[names["Q8"]], counts[names["Q2"]]) == (
        bjt["q1_units"], bjt["q8_units"], bjt["q2_units"])
    assert bjt["unit"] == model
    assert kits.load(kit).UNITS[recipe.unit]["devices"][0][0] == model


def test_ratio_resistor_array_follows_the_sizing():
    """bg_rratio draws R1, R2 and ROUT from the sizing's unit, in its counts."""
    import tomllib
    with open("designs/bandgap/sky130A/sizing.toml", "rb") as handle:
        sized = tomllib.load(handle)
    recipe = by_name(load_catalogue(CATALOGUE, "sky130A"), "bg_rratio")
    unit = kits.load("sky130A").UNITS[recipe.unit]
    counts = place(recipe, leaves_pitch("sky130A", recipe.unit)).counts()
    names = {device.name: label for label, device in recipe.devices.items()}
    drawn = {name: (unit["params"]["w"], unit["params"]["l"], counts[names[name]]) for name in ("R1", "R2", "ROUT")}
    tables = {name: sized["resistors"][name] for name in drawn}
    assert drawn == {name: (t["w_um"], t["unit_l_um"], t["units"]) for name, t in tables.items()}
    assert all(unit["devices"][0][0].startswith(t["model"]) for t in tables.values())


def leaves_pitch(kit, unit):
    from arolay import leaves
    return leaves.pitch_nm(kits.load(kit), unit)


# ---------------------------------------------------------------- internal pins
def long_mirror(**pins):
    entry = {
        "name": "ml", "unit": "pfetlvtcasc_w3p5_l2x20", "ratio": "A:B = 1:1", "pattern": "AB/BA",
        "ports": ["DA", "DB", "MA", "MB", "GC", "G", "VDD"], "tie": "VDD",
        "device": {label: {"name": f"M{label}", "pins": {"d": f"D{label}", "gc": "GC", "m": f"M{label}",
                                                          "g": "G", "s": "VDD", "b": "VDD", **pins}}
                   for label in "AB"},
    }
    return recipe_from_dict("sky130A", entry)


def test_internal_pin_has_a_net_of_each_slot():
    placed = place(long_mirror(), leaves_pitch("sky130A", "pfetlvtcasc_w3p5_l2x20"))
    slots = list(placed.slot_nets())
    assert len(slots) == 16
    assert all(pins["n"] == f"{name}_n" for _, _, _, name, pins in slots)
    assert len({pins["n"] for *_, pins in slots}) == 16
    dummies = [pins for _, _, label, _, pins in slots if label == DUMMY]
    assert len(dummies) == 12
    assert all(set(pins.values()) == {"VDD", pins["n"]} for pins in dummies)


def test_recipe_naming_an_internal_pin_refused():
    with pytest.raises(PlacementError, match="'ml': device A names pin n, which is internal to unit pfetlvtcasc_w3p5_l2x20"):
        long_mirror(n="VDD")

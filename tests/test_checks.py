# ------------------------------------------------------------------
# test_checks.py: centroid, edge dummy and guard ring checks
# ------------------------------------------------------------------

import random
import subprocess
import sys

import klayout.db as db
import pytest

from arolay import kits, leaves
from arolay.checks import centroid, edge_dummies, rings, slots
from arolay.leaves import sky130_pnp as pnp
from arolay.placement import Placement, by_name, load_catalogue, place, recipe_from_dict
from arolay.tiler import tile

CATALOGUE = "designs/primitives/sky130A.toml"
TOP       = "pnp_1x8"
PITCH     = 6700
CHECKS    = {"centroid": centroid, "edge_dummies": edge_dummies, "rings": rings}

# one Q8 moved from row 1 to the top row
ONE_UP = "DBDDD/DDBBD/DBABD/DBBBD/DDDDD"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    recipe = by_name(load_catalogue(CATALOGUE, "sky130A"), TOP)
    placed = place(recipe, leaves.pitch_nm(kits.load("sky130A"), recipe.unit))
    layout, _, _ = tile(placed)
    path = tmp_path_factory.mktemp("gds") / f"{TOP}.gds"
    layout.write(str(path))
    return placed, path


def command(name, *args):
    run = subprocess.run([sys.executable, "-m", f"arolay.checks.{name}", *map(str, args)],
                         capture_output=True, text=True)
    return run.returncode, run.stdout.splitlines()


def edited(source, target, edit):
    layout = db.Layout()
    layout.read(str(source))
    edit(layout, layout.cell(TOP))
    layout.write(str(target))
    return target


def hand_placed(pattern, pitch_nm, ratio="A:B = 1:8", names=("Q1", "Q8")):
    labels = [label.strip() for label in ratio.split("=")[0].split(":")]
    devices = {label: {"name": name, "pins": {"c": "C", "b": "B", "e": f"E{label}"}}
               for label, name in zip(labels, names)}
    recipe = recipe_from_dict("sky130A", {
        "name": "hand", "unit": "pnp_w3p40", "ratio": ratio, "device": devices,
        "ports": [f"E{label}" for label in labels] + ["B", "C"], "tie": "C"})
    return Placement(recipe, [list(row) for row in pattern.split("/")], pitch_nm, 5)


def shift(**moves):
    """Move the first slot instance of each wrapper along x by the given nm."""
    def edit(layout, top):
        for name, dx in moves.items():
            inst = next(i for i in top.each_inst() if i.cell.name == f"{TOP}_{name}")
            inst.transform(db.Trans(dx, 0))
    return edit


# ---------------------------------------------------------------- pass
def test_built_array_passes(built):
    placed, path = built
    for name in CHECKS:
        code, lines = command(name, path, TOP)
        assert (code, lines) == (0, [f"{name}: PASS"])
    assert centroid.check_placement(placed).passed
    assert edge_dummies.check_placement(placed).passed


# Every array of both catalogues, from its placement and from its GDS.
ARRAYS = [(kit, recipe.name) for kit in ("sky130A", "ihp-sg13g2")
          for recipe in load_catalogue(f"designs/primitives/{kit}.toml", kit)]


@pytest.mark.parametrize("kit, name", ARRAYS)
def test_catalogue_array_passes(kit, name, tmp_path):
    recipe = by_name(load_catalogue(f"designs/primitives/{kit}.toml", kit), name)
    placed = place(recipe, leaves.pitch_nm(kits.load(kit), recipe.unit))
    layout, _, _ = tile(placed)
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    for check in CHECKS:
        assert command(check, path, name, "--kit", kit) == (0, [f"{check}: PASS"])
    assert centroid.check_placement(placed).passed
    assert edge_dummies.check_placement(placed).passed


# ---------------------------------------------------------------- centroid
@pytest.mark.parametrize("moves, code", [
    ({"Q1": 5, "D": -5}, 1),        # Q1 one grid step off
    ({"Q8": 20, "D": -20}, 1),      # Q8 off by 2.5 nm, half a step
    ({"Q8": 19, "D": -19}, 0),      # Q8 off by 2.375 nm
    ({"Q1": 2, "D": -2}, 0),
])
def test_centroid_gds_limit(built, tmp_path, moves, code):
    path = edited(built[1], tmp_path / "moved.gds", shift(**moves))
    result = centroid.check_gds(path, TOP)
    assert result.code == code
    assert command("centroid", path, TOP)[0] == code


def test_centroid_gds_step_reported(built, tmp_path):
    path = edited(built[1], tmp_path / "moved.gds", shift(Q1=5, D=-5))
    code, lines = command("centroid", path, TOP)
    assert code == 1
    assert lines[0] == "Q1 centroid is 5 nm off the array centroid (dx 5 nm, dy 0 nm)"
    assert lines[-1].startswith("centroid: FAIL 1 of 2 devices")


@pytest.mark.parametrize("pitch_nm, code", [(40, 1), (20, 1), (10, 0)])
def test_centroid_placement_limit(pitch_nm, code):
    # one of eight Q8 units a pitch up moves the Q8 centroid by pitch / 8
    assert centroid.check_placement(hand_placed(ONE_UP, pitch_nm)).code == code


@pytest.mark.parametrize("moves, worst", [
    ({"Q1": 10, "Q8": 40, "D": -50}, "Q1"),
    ({"Q1": 5, "Q8": 80, "D": -85}, "Q8"),
])
def test_centroid_gds_worst_first(built, tmp_path, moves, worst):
    path = edited(built[1], tmp_path / "moved.gds", shift(**moves))
    result = centroid.check_gds(path, TOP)
    assert len(result.findings) == 2
    assert result.findings[0].startswith(f"{worst} centroid is 10 nm off")


@pytest.mark.parametrize("pattern, worst", [("DDACDDDDD", "QA"), ("DDCADDDDD", "QC")])
def test_centroid_placement_worst_first(pattern, worst):
    result = centroid.check_placement(hand_placed(pattern, 5, "A:C = 1:1", ("QA", "QC")))
    assert len(result.findings) == 2
    assert result.findings[0].startswith(f"{worst} centroid is 10 nm off")


# ---------------------------------------------------------------- edge dummies
def test_edge_placement_active():
    result = edge_dummies.check_placement(hand_placed(ONE_UP, PITCH))
    assert result.code == 1
    assert result.findings == ["Q8 at row 0, column 1 (x 6.700 um, y 26.800 um) is an active slot on the array edge"]


def test_edge_gds_swapped(built, tmp_path):
    def swap(layout, top):
        at = {(i.trans.disp.x, i.trans.disp.y): i for i in top.each_inst() if i.cell.name != f"{TOP}_ring"}
        dummy, active = at[(14840, 29680)], at[(14840, 22260)]
        dummy.cell_index, active.cell_index = active.cell_index, dummy.cell_index

    path = edited(built[1], tmp_path / "swapped.gds", swap)
    code, lines = command("edge_dummies", path, TOP)
    assert code == 1
    assert lines == ["Q8 at x 14.840 um, y 29.680 um is an active slot on the array edge",
                     "edge_dummies: FAIL 1 active slot on the edge of pnp_1x8"]


# ---------------------------------------------------------------- rings
def cut_ring(layer, box):
    def edit(layout, top):
        ring = layout.cell(f"{TOP}_ring")
        shapes = ring.shapes(layout.layer(*kits.load("sky130A").LAYERS[layer]))
        kept = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(kept)
    return edit


@pytest.mark.parametrize("layer", ["tap", "li1", "met1", "licon1"])
def test_ring_side_missing(built, tmp_path, layer):
    left = db.Box(-5000, -5000, -3710, 40000)
    path = edited(built[1], tmp_path / "open.gds", cut_ring(layer, left))
    code, lines = command("rings", path, TOP)
    assert code == 1
    assert lines[0].startswith(f"{layer}: ") and "left side" in lines[0]
    assert {line.split(":")[0] for line in lines[:-1]} <= {layer, "licon1"}
    assert lines[-1].startswith(f"rings: FAIL guard ring of {TOP} fails on {layer}")


# The corner square alone leaves two sides that touch at one point.
@pytest.mark.parametrize("layer, gap, where", [
    ("met1", db.Box(14000, 33000, 15000, 35000), "on the top side"),
    ("li1", db.Box(-5000, -5000, -3710, -3710), "at a corner"),
])
def test_ring_gap(built, tmp_path, layer, gap, where):
    path = edited(built[1], tmp_path / "gap.gds", cut_ring(layer, gap))
    result = rings.check_gds(path, TOP)
    assert result.findings == [f"{layer}: guard ring open {where}, no closed loop around the array"]


def test_ring_absent(built, tmp_path):
    def drop(layout, top):
        next(i for i in top.each_inst() if i.cell.name == f"{TOP}_ring").delete()

    result = rings.check_gds(edited(built[1], tmp_path / "bare.gds", drop), TOP)
    assert [line.split(":")[0] for line in result.findings] == ["tap", "li1", "met1"] + ["licon1"] * 4


# The pnp unit draws its collector psdm past the pitch; the array area
# leaves that overhang out, so a cut side is named alone.
def test_slot_box_leaves_out_implant_overhang(built):
    layout = db.Layout()
    layout.read(str(built[1]))
    kit = kits.load("sky130A")
    psdm = kit.LAYERS["psdm"]
    whole = {slot.box.width() for slot in slots(layout, layout.cell(TOP))}
    drawn = {slot.box.width() for slot in slots(layout, layout.cell(TOP), [psdm])}
    assert drawn == {pnp.PITCH}
    assert whole == {pnp.PITCH + 2 * pnp.IMPLANT_ENC}


def test_slot_of_implant_alone_cannot_be_judged(built, tmp_path):
    def implant_only(layout, top):
        dummy = layout.cell(f"{TOP}_D")
        dummy.clear()
        dummy.shapes(layout.layer(*kits.load("sky130A").LAYERS["psdm"])).insert(db.Box(-3000, -3000, 3000, 3000))

    result = rings.check_gds(edited(built[1], tmp_path / "bare_dummy.gds", implant_only), TOP)
    assert result.error == f"slot cell {TOP}_D draws nothing outside the layers 64/20, 93/44, 94/20"


# ---------------------------------------------------------------- cannot judge
def unreadable(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    if case == "garbled":
        path.write_bytes(random.Random(1).randbytes(4096))
    elif case == "no_top":
        layout = db.Layout()
        layout.create_cell("other")
        layout.write(str(path))
    elif case == "no_slots":
        layout = db.Layout()
        layout.create_cell(TOP)
        layout.write(str(path))
    return path


@pytest.mark.parametrize("case", ["missing", "garbled", "no_top", "no_slots"])
@pytest.mark.parametrize("name", CHECKS)
def test_cannot_judge(tmp_path, name, case):
    path = unreadable(tmp_path, case)
    code, lines = command(name, path, TOP)
    assert code == 2
    assert lines[-1].startswith(f"{name}: ERROR")
    assert not any("PASS" in line for line in lines)
    assert CHECKS[name].check_gds(path, TOP).code == 2


def test_wrong_kit_cannot_judge(built):
    code, lines = command("rings", built[1], TOP, "--kit", "nokit")
    assert code == 2 and lines[-1].startswith("rings: ERROR unknown kit")

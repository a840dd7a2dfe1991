# ------------------------------------------------------------------
# test_ihp_rules.py: planted cases of the SG13G2 own checks
# ------------------------------------------------------------------

import os
import random
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import klayout.db as db
import klayout.rdb as rdb
import pytest

from arolay import kits
from arolay.checks import ihp_lu_b, ihp_wide_metal

KIT    = "ihp-sg13g2"
TOP    = "planted"
CASES  = Path(__file__).parent / "cases" / "ihp_rules"
CHECKS = {"ihp_lu_b": ihp_lu_b, "ihp_wide_metal": ihp_wide_metal}
FILES  = {"ihp_lu_b": "lu_b.toml", "ihp_wide_metal": "wide_metal.toml"}
DECK   = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech/klayout/tech/drc")

# keys of a case that are not layers
META = {"name", "code", "count", "first", "tap", "deck", "deck_misses", "polygons"}


# ---------------------------------------------------------------- cases
def load(check):
    with open(CASES / FILES[check], "rb") as handle:
        data = tomllib.load(handle)
    return {case["name"]: (case, data.get("tap", {})) for case in data["case"]}


def write(case, tap, path):
    """The case's boxes and polygons (um) in a GDS of one top cell."""
    layers = kits.load(KIT).LAYERS
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(TOP)
    shapes = [(key, boxes) for key, boxes in case.items() if key not in META]
    if case.get("tap", True):
        shapes += list(tap.items())
    for key, boxes in shapes:
        index = layout.layer(*layers[key])
        for box in boxes:
            top.shapes(index).insert(db.Box(*(round(value * 1000) for value in box)))

    # outlines as lists of [x, y] points
    for key, outlines in case.get("polygons", {}).items():
        index = layout.layer(*layers[key])
        for outline in outlines:
            top.shapes(index).insert(db.Polygon([db.Point(round(x * 1000), round(y * 1000)) for x, y in outline]))
    layout.write(str(path))
    return path


def planted(check, name, tmp_path):
    case, tap = load(check)[name]
    return case, write(case, tap, tmp_path / f"{name}.gds")


def command(check, *args):
    run = subprocess.run([sys.executable, "-m", f"arolay.checks.{check}", *map(str, args)],
                         capture_output=True, text=True)
    return run.returncode, run.stdout.splitlines()


def judged(check, case, path):
    result = CHECKS[check].check_gds(path, TOP)
    assert result.code == case["code"], result.lines()
    if "count" in case:
        assert len(result.findings) == case["count"], result.lines()
    if "first" in case:
        assert case["first"] in result.findings[0], result.lines()
    return result


# ---------------------------------------------------------------- planted
@pytest.mark.parametrize("name", load("ihp_lu_b"))
def test_lu_b(name, tmp_path):
    judged("ihp_lu_b", *planted("ihp_lu_b", name, tmp_path))


@pytest.mark.parametrize("name", load("ihp_wide_metal"))
def test_wide_metal(name, tmp_path):
    judged("ihp_wide_metal", *planted("ihp_wide_metal", name, tmp_path))


@pytest.mark.parametrize("check, name, code", [
    ("ihp_lu_b", "inside", 0), ("ihp_lu_b", "past", 1),
    ("ihp_wide_metal", "m1_e_space_at", 0), ("ihp_wide_metal", "m1_e_space_below", 1),
    ("ihp_wide_metal", "m1_e_off_angle_past", 0), ("ihp_wide_metal", "m1_e_off_angle", 1),
])
def test_command_line(tmp_path, check, name, code):
    _, path = planted(check, name, tmp_path)
    found, lines = command(check, path, TOP)
    assert found == code
    assert lines[-1].startswith(f"{check}: {'PASS' if code == 0 else 'FAIL'}")


def test_worst_first_lines(tmp_path):
    _, path = planted("ihp_wide_metal", "worst_below", tmp_path)
    code, lines = command("ihp_wide_metal", path, TOP)
    spaces = [float(re.search(r"space (\S+) um", line).group(1)) for line in lines[:-1]]
    assert code == 1 and spaces == sorted(spaces) == [0.2, 0.215]
    assert lines[-1] == f"ihp_wide_metal: FAIL 2 wide-line space violations in {TOP} (M1.e)"


# ---------------------------------------------------------------- cannot judge
def unreadable(tmp_path, case):
    path = tmp_path / f"{case}.gds"
    layout = db.Layout()
    if case == "garbled":
        path.write_bytes(random.Random(1).randbytes(4096))
    elif case == "truncated":
        _, good = planted("ihp_lu_b", "past", tmp_path)
        path.write_bytes(good.read_bytes()[:100])
    elif case == "no_top":
        layout.create_cell("other")
        layout.write(str(path))
    elif case == "empty_top":
        layout.create_cell(TOP)
        layout.write(str(path))
    return path


@pytest.mark.parametrize("case", ["missing", "garbled", "truncated", "no_top", "empty_top"])
@pytest.mark.parametrize("check", CHECKS)
def test_cannot_judge(tmp_path, check, case):
    path = unreadable(tmp_path, case)
    code, lines = command(check, path, TOP)
    assert code == 2
    assert lines[-1].startswith(f"{check}: ERROR")
    assert not any("PASS" in line for line in lines)
    assert CHECKS[check].check_gds(path, TOP).code == 2


@pytest.mark.parametrize("check", CHECKS)
def test_kit_without_rules_cannot_judge(tmp_path, check):
    _, path = planted("ihp_lu_b", "past", tmp_path)
    code, lines = command(check, path, TOP, "--kit", "sky130A")
    assert code == 2 and lines[-1].startswith(f"{check}: ERROR kit sky130A has no")


# ---------------------------------------------------------------- kit deck
def deck_markers(path, tables, run_dir):
    """Rule name to marker boxes (dbu) from the kit's KLayout DRC deck, single-threaded."""
    report = run_dir / "deck.lyrdb"
    switches = {"input": path, "topcell": TOP, "report": report, "log": run_dir / "deck.log",
                "tables": tables, "threads": 1, "run_mode": "flat", "no_feol": "true", "no_beol": "true",
                "no_offgrid": "true", "no_angle": "true", "no_pin": "true", "no_forbidden": "true",
                "no_recommended": "false", "precheck_drc": "false"}
    arguments = ["klayout", "-b", "-r", str(DECK / "ihp-sg13g2.drc")]
    for key, value in switches.items():
        arguments += ["-rd", f"{key}={value}"]
    run = subprocess.run(arguments, capture_output=True, text=True, cwd=run_dir)
    assert run.returncode == 0 and report.is_file(), run.stdout[-2000:] + run.stderr[-2000:]

    database = rdb.ReportDatabase("deck")
    database.load(str(report))
    names = {category.rdb_id(): category.name() for category in database.each_category()}
    markers = {}
    for item in database.each_item():
        for value in item.each_value():
            if value.is_edge_pair():
                box = value.edge_pair().bbox()
            elif value.is_polygon():
                box = value.polygon().bbox()
            elif value.is_box():
                box = value.box()
            else:
                continue
            markers.setdefault(names[item.category_id()], []).append(
                db.Box(*(round(v * 1000) for v in (box.left, box.bottom, box.right, box.top))))
    return markers


def deck_holds(rule):
    """Whether a rule file of the kit deck carries this rule, by its heading comment."""
    decks = [DECK / "ihp-sg13g2.drc", *sorted((DECK / "rule_decks").rglob("*.drc"))]
    return any(re.search(rf"# Rule {re.escape(rule)}\s*:", deck.read_text()) for deck in decks)


def spots(findings):
    """Deck marker name, rule and point (dbu) of every finding."""
    # The deck names the Mn rules by their layer, M3.e for Mn.e on metal3.
    found = []
    for line in findings:
        layer, rule = re.match(r"(?:(\w+) )?(LU\.b|M1\.[ef]|Mn\.[ef]|TM2\.bR):", line).groups()
        marker = rule.replace("Mn.", f"M{layer[-1]}.") if rule.startswith("Mn.") else rule
        x, y = (round(float(v) * 1000) for v in re.search(r"at x (\S+) um, y (\S+) um", line).groups())
        found.append((marker, rule, db.Point(x, y), line))
    return found


@pytest.mark.kit_deck
@pytest.mark.parametrize("check", CHECKS)
def test_kit_deck_agrees(tmp_path, check, capsys):
    assert (DECK / "ihp-sg13g2.drc").is_file(), f"no kit DRC deck under {DECK}"
    case, path = planted(check, "deck_compare", tmp_path)
    result = judged(check, case, path)
    ours = spots(result.findings)
    absent = sorted({rule for _, rule, _, _ in ours if not deck_holds(rule)})
    if absent:
        pytest.fail(f"the kit deck holds no rule {', '.join(absent)}, so {check} cannot be compared with it")

    start = time.monotonic()
    markers = deck_markers(path, case["deck"], tmp_path)
    seconds = time.monotonic() - start

    # every deck marker of these rules has a finding of the same rule on it
    names = sorted({marker for marker, _, _, _ in ours})
    matched = set()
    lines = []
    for name in names:
        for box in markers.get(name, []):
            hits = [line for marker, _, point, line in ours if marker == name and box.enlarged(5, 5).contains(point)]
            assert hits, f"deck {name} marker at {box} has no {check} finding"
            matched.update(hits)
            lines.append(f"  deck {name} marker {box.to_s()} (dbu) matches: {hits[0]}")
    missed = [line for _, _, _, line in ours if line not in matched]
    assert len(missed) == case.get("deck_misses", 0), missed

    with capsys.disabled():
        print(f"\n{check} against the kit deck (tables '{case['deck']}', {seconds:.1f} s):")
        print("\n".join(lines))
        for line in missed:
            print(f"  not flagged by the deck: {line}")
        others = {name: len(boxes) for name, boxes in markers.items() if name not in names}
        print(f"  other deck markers: {others or 'none'}")

# ------------------------------------------------------------------
# test_lvs_klayout.py: verdicts read from the kit deck's log
# ------------------------------------------------------------------

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from arolay.checks import lvs_klayout

MATCH_LOG    = "2026-12-25 INFO : Congratulations! Netlists match.\n"
MISMATCH_LOG = "2026-12-25 Memory Usage (409872K) : ERROR : Netlists don't match\n"


def test_match_passes():
    assert lvs_klayout.judge_log(MATCH_LOG, "cell").code == 0


def test_mismatch_fails():
    result = lvs_klayout.judge_log(MISMATCH_LOG, "cell")
    assert result.code == 1
    assert result.lines()[-1] == "lvs_klayout: FAIL cell does not match its schematic"


def test_both_lines_fail():
    assert lvs_klayout.judge_log(MATCH_LOG + MISMATCH_LOG, "cell").code == 1
    assert lvs_klayout.judge_log(MISMATCH_LOG + MATCH_LOG, "cell").code == 1


@pytest.mark.parametrize("text", ["", "\x00\x17garbled", "Comparison mode: completed\n"])
def test_log_without_a_verdict_cannot_be_judged(text):
    assert lvs_klayout.judge_log(text, "cell").code == 2


def test_missing_layout_cannot_be_judged(tmp_path):
    spice = tmp_path / "cell.spice"
    spice.write_text(".subckt cell A\n.ends\n")
    result = lvs_klayout.check(tmp_path / "none.gds", spice, "cell", tmp_path / "run", python="python3")
    assert result.code == 2 and "no layout" in result.error


def test_missing_python_cannot_be_judged(tmp_path, monkeypatch):
    monkeypatch.delenv("PYTHON_EXE", raising=False)
    for name in ("cell.gds", "cell.spice"):
        (tmp_path / name).write_text("x")
    result = lvs_klayout.check(tmp_path / "cell.gds", tmp_path / "cell.spice", "cell", tmp_path / "run")
    assert result.code == 2 and "PYTHON_EXE" in result.error


def test_usage_error_exits_2(capsys):
    assert lvs_klayout.main(["only.gds"]) == 2


# A stand-in for the kit deck: writes the log line given in its environment.
FAKE_DECK = """#!/bin/sh
for arg in "$@"; do
    case "$arg" in
        --run_dir=*) run="${arg#--run_dir=}" ;;
        --topcell=*) top="${arg#--topcell=}" ;;
    esac
done
echo "$FAKE_LINE" >> "$run/$top.log"
"""


@pytest.fixture
def fake_kit(tmp_path):
    deck = tmp_path / "pdk" / lvs_klayout.DECK
    deck.parent.mkdir(parents=True)
    deck.write_text("")
    runner = tmp_path / "runner"
    runner.write_text(FAKE_DECK.replace("$@", '$@'))
    runner.chmod(0o755)
    (tmp_path / "cell.gds").write_text("x")
    (tmp_path / "cell.cdl").write_text(".subckt cell A B\nMA A B A B sg13_lv_nmos w=1u l=1u\n"
                                       "MD_0 B B B B sg13_lv_nmos w=1u l=1u\n.ends cell\n")
    return tmp_path


@pytest.mark.parametrize("line, code", [(MATCH_LOG.strip(), 0), (MISMATCH_LOG.strip(), 1), ("", 2)])
def test_verdict_of_a_run(fake_kit, monkeypatch, line, code):
    # a stand-in deck that gives the same line for both runs
    monkeypatch.setenv("FAKE_LINE", line)
    result = lvs_klayout.check(fake_kit / "cell.gds", fake_kit / "cell.cdl", "cell", fake_kit / "run",
                               python=str(fake_kit / "runner"), pdk_root=fake_kit / "pdk")
    assert result.code == code


def test_an_old_mismatch_is_cleared(fake_kit, monkeypatch):
    run = fake_kit / "run"
    run.mkdir()
    (run / "cell.log").write_text(MISMATCH_LOG)
    monkeypatch.setenv("FAKE_LINE", MATCH_LOG.strip())
    result = lvs_klayout.check(fake_kit / "cell.gds", fake_kit / "cell.cdl", "cell", run,
                               python=str(fake_kit / "runner"), pdk_root=fake_kit / "pdk")
    assert result.code == 0


# ---------------------------------------------------------------- the kit deck on a planted fault
# npn_1x8 is drawn from a copy of the library, once as it is and once with
# the dummy_active patch, and the kit's own deck judges each against the
# CDL view. The patched layout holds nine Q8 units where the view lists
# eight and leaves the dummy out, so it must fail.
BUILD_ONE = """
import sys
from arolay import kits, leaves, netlister, placement, tiler
catalogue, name, out = sys.argv[1:]
kit = kits.load("ihp-sg13g2")
recipe = placement.by_name(placement.load_catalogue(catalogue, kit.NAME), name)
placed = placement.place(recipe, leaves.pitch_nm(kit, recipe.unit))
layout, _, _ = tiler.tile(placed)
layout.write(f"{out}/{name}.gds")
open(f"{out}/{name}.cdl", "w").write(netlister.subcircuit(placed, catalogue, cdl=True))
"""
FAULT = Path("tests/faults/dummy_active.patch")


def drawn_copy(root, patched):
    for folder in ("arolay", "designs/primitives"):
        shutil.copytree(folder, root / folder, ignore=shutil.ignore_patterns("__pycache__"))
    if patched:
        done = subprocess.run(["patch", "-p1", "-i", str(FAULT.resolve())], cwd=root, capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    env = dict(os.environ, PYTHONPATH=str(root))
    done = subprocess.run([sys.executable, "-c", BUILD_ONE, "designs/primitives/ihp-sg13g2.toml", "npn_1x8", str(root)],
                          cwd=root, env=env, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return root / "npn_1x8.gds", root / "npn_1x8.cdl"


@pytest.mark.parametrize("patched, code", [(False, 0), (True, 1)], ids=["as_drawn", "dummy_active"])
def test_kit_deck_on_dummy_active(tmp_path, patched, code):
    python = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    assert Path(python).is_file(), f"no Python with klayout at {python}"
    gds, cdl = drawn_copy(tmp_path / "copy", patched)
    result = lvs_klayout.check(gds, cdl, "npn_1x8", tmp_path / "run", python=python)
    assert result.code == code, result.lines()

# ------------------------------------------------------------------
# lvs_klayout.py: the SG13G2 kit's KLayout LVS deck on one cell
# ------------------------------------------------------------------
#
# The kit's run_lvs.py exits 0 whether or not the netlists match, so the
# verdict is read from the deck's own log of the cell: its match line
# passes, its mismatch line fails, and a log with neither cannot be judged.
# The schematic is the netlister's CDL view, which leaves out the shorted
# dummies that the deck purges from the layout.

import argparse
import os
import shutil
import subprocess
import sys
from pathlib import Path

from arolay.checks import ERROR, Result

CHECK     = "lvs_klayout"
DECK      = "ihp-sg13g2/libs.tech/klayout/tech/lvs/run_lvs.py"
MATCH     = "Congratulations! Netlists match."
MISMATCH  = "ERROR : Netlists don't match"
TIMEOUT_S = 900


# ---------------------------------------------------------------- verdicts
def judge_log(text, top):
    """The verdict from the text of the deck's log of one cell."""
    if MISMATCH in text:
        return Result(CHECK, [f"{top}: the kit's KLayout LVS deck finds that the netlists do not match"],
                      f"{top} does not match its schematic")
    if MATCH in text:
        return Result(CHECK)
    return Result(CHECK, error=f"{top}: the deck's log holds neither its match nor its mismatch line")


# ---------------------------------------------------------------- runs
def run_deck(gds, schematic, top, run_dir, python, deck):
    # the deck appends to its log, so an old verdict must not stay behind
    shutil.rmtree(run_dir, ignore_errors=True)
    run_dir.mkdir(parents=True)
    command = [python, str(deck), f"--layout={gds.resolve()}", f"--netlist={schematic.resolve()}",
               f"--run_dir={run_dir.resolve()}", f"--topcell={top}"]
    try:
        done = subprocess.run(command, capture_output=True, text=True, timeout=TIMEOUT_S, cwd=deck.parent)
    except subprocess.TimeoutExpired:
        return Result(CHECK, error=f"{top}: the kit deck did not finish in {TIMEOUT_S} s")
    (run_dir / "run_lvs.out").write_text(done.stdout + done.stderr)
    log = run_dir / f"{top}.log"
    if done.returncode != 0 or not log.is_file():
        return Result(CHECK, error=f"{top}: the kit deck exited {done.returncode} and left no log {log}")
    return judge_log(log.read_text(errors="replace"), top)


def check(gds, schematic, top, run_dir, python=None, pdk_root=None):
    """The deck's verdict on one cell."""
    gds, schematic, run_dir = Path(gds), Path(schematic), Path(run_dir)
    python = python or os.environ.get("PYTHON_EXE")
    deck = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"), DECK)
    for path, what in ((gds, "layout"), (schematic, "schematic"), (deck, "kit LVS deck")):
        if not path.is_file():
            return Result(CHECK, error=f"no {what} {path}")
    if not python:
        return Result(CHECK, error="PYTHON_EXE is not set; the kit deck needs a Python with klayout")
    return run_deck(gds, schematic, top, run_dir, python, deck)


# ---------------------------------------------------------------- command line
def main(argv=None):
    parser = argparse.ArgumentParser(prog=f"python3 -m arolay.checks.{CHECK}", add_help=False)
    parser.add_argument("gds")
    parser.add_argument("schematic")
    parser.add_argument("top")
    parser.add_argument("--run", required=True)
    try:
        args = parser.parse_args(argv)
    except SystemExit:
        print(f"{CHECK}: ERROR usage: {parser.prog} GDS CDL TOP --run DIR")
        return ERROR
    try:
        result = check(args.gds, args.schematic, args.top, args.run)
    except Exception as error:
        result = Result(CHECK, error=f"{type(error).__name__}: {error}")
    for line in result.lines():
        print(line)
    return result.code


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------
# ratio.py: extracted emitter-current ratio at every corner
# ------------------------------------------------------------------
#
# Stands in for the pnp_ratio row while signoff refuses the ratio bench
# (listed in signoff/pending). Runs the bench deck on the extracted
# netlist with the kit's models at each corner of the limits file.
#
#   python3 -m arolay.checks.ratio LIMITS NETLIST [--deck D] [--run DIR]
#
# Exit 0 pass, 1 fail, 2 cannot judge.

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROW     = "pnp_ratio"
FIGURE  = "current_ratio"
KITS    = {"sky130": "sky130A/libs.tech/combined/sky130.lib.spice"}
MINUTES = 5


class CannotJudge(Exception):
    pass


# ---------------------------------------------------------------- inputs
def read_limits(path):
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CannotJudge(f"limits {path}: {error}") from None
    if data.get("kit") not in KITS:
        raise CannotJudge(f"limits {path}: kit '{data.get('kit')}' has no models here (known: {', '.join(KITS)})")
    rows = [row for row in data.get("spec", []) if row.get("name") == ROW]
    if len(rows) != 1 or "min" not in rows[0] or "max" not in rows[0]:
        raise CannotJudge(f"limits {path}: no single row {ROW} with min and max")
    corners = data.get("corner", [])
    if not corners or any(not {"name", "process", "temp"} <= set(c) for c in corners):
        raise CannotJudge(f"limits {path}: corners missing or without name, process and temp")
    return data["kit"], corners, float(rows[0]["min"]), float(rows[0]["max"])


def parse(text):
    """The one value printed as 'current_ratio = N'."""
    found = re.findall(rf"^\s*{FIGURE}\s*=\s*(\S+)\s*$", text, re.M)
    if len(found) != 1:
        raise CannotJudge(f"{FIGURE} printed {len(found)} times, not once")
    try:
        value = float(found[0])
    except ValueError:
        raise CannotJudge(f"{FIGURE} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise CannotJudge(f"{FIGURE} = {found[0]} is not finite")
    return value


# ---------------------------------------------------------------- judging
def judge(values, low, high):
    """(failing corners, worst corner): the worst has the least margin to either limit."""
    if not values:
        raise CannotJudge("no corner was simulated")
    margin = {name: min(value - low, high - value) for name, value in values.items()}
    worst = min(sorted(margin), key=lambda name: margin[name])
    failing = sorted(name for name, m in margin.items() if m < 0)
    return failing, worst


# ---------------------------------------------------------------- simulation
def model_lines(kit, corner):
    """The process section with the corner's resistor and capacitor files in place of the nominal ones.

    The pnp saturation current reads the resistor parameters, so the
    passive corner must be swapped in even for a BJT-only netlist."""
    library = Path(os.environ.get("PDK_ROOT", "/nonexistent"), KITS[kit])
    if not library.is_file():
        raise CannotJudge(f"model library {library} is missing")
    process = corner["process"]
    found = re.search(rf"^\.lib {process}[ \t]*$(.*?)^\.endl", library.read_text(), re.S | re.M)
    if not found:
        raise CannotJudge(f"model library {library} has no section {process}")
    res, cap = corner.get("res", "typ"), corner.get("cap", "typ")
    if (res == "typ") != (cap == "typ") or not {res, cap} <= {"typ", "low", "high"}:
        raise CannotJudge(f"corner {corner['name']}: res '{res}' and cap '{cap}' are not a kit corner")
    lines = []
    for line in found.group(1).splitlines():
        if res != "typ":
            line = line.replace("parameters_res_nom", f"parameters_res_{res}")
            line = line.replace("parameters_cap_nom", f"parameters_cap_{cap}")
            line = line.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        if line.startswith(".include "):
            target = library.parent / line.split()[1].strip("\"'")
            if not target.is_file():
                raise CannotJudge(f"model file {target} is missing")
            line = f".include {target}"
        lines.append(line)
    return lines


def deck_text(kit, corner, netlist, deck):
    body = Path(deck).read_text().splitlines()
    if not body:
        raise CannotJudge(f"deck {deck} is empty")
    return "\n".join([
        f"{body[0]} (corner {corner['name']}, extracted)",
        *model_lines(kit, corner),
        f".temp {corner['temp']}",
        f".include {Path(netlist).resolve()}",
        *body[1:],
    ]) + "\n"


def simulate(kit, corner, netlist, deck, run):
    folder = Path(run) / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n")
    (folder / "ratio.sp").write_text(deck_text(kit, corner, netlist, deck))
    try:
        done = subprocess.run(["ngspice", "-b", "ratio.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CannotJudge(f"ngspice at {corner['name']}: {error}") from None
    (folder / "ngspice.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0 or re.search(r"^\s*Error", done.stdout + done.stderr, re.M):
        raise CannotJudge(f"ngspice at {corner['name']} failed (exit {done.returncode}), see {folder}/ngspice.out")
    return parse(done.stdout)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="arolay.checks.ratio")
    parser.add_argument("limits")
    parser.add_argument("netlist")
    parser.add_argument("--deck", default="benches/ratio.sp")
    parser.add_argument("--run", default="build/ratio")
    args = parser.parse_args(argv)

    try:
        if not Path(args.netlist).is_file():
            raise CannotJudge(f"netlist {args.netlist} is missing")
        kit, corners, low, high = read_limits(args.limits)
        values = {}
        for corner in corners:
            values[corner["name"]] = simulate(kit, corner, args.netlist, args.deck, args.run)
            print(f"{corner['name']:<14} {FIGURE} = {values[corner['name']]:.5f}")
        failing, worst = judge(values, low, high)
    except CannotJudge as error:
        print(f"ratio: ERROR {error}")
        return 2
    if failing:
        print(f"ratio: FAIL {', '.join(failing)} outside {low} to {high}")
        return 1
    print(f"ratio: PASS {len(values)} corners within {low} to {high}, least margin at {worst}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop.py: phase margin of every amplifier loop, by Tian probes
# ------------------------------------------------------------------

import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arolay import flat, measure, probes, running  # noqa: E402

SWEEP   = "dec 20 0.1 1e9"
MINUTES = 20

def nodesets(cell):
    """The running state of the tc bench, for the bandgap's operating point."""
    if cell != "bandgap":
        return ""
    return "".join(f".nodeset v({net})={value}\n" for net, value in running.state().items())


# ---------------------------------------------------------------- deck
def deck(header, ports, devices, loops, cell):
    """Every output probe becomes a Tian probe; each loop's two runs write one data file."""
    names = {id(device): (top, inner) for device, top, inner in loops}
    lines = []
    for device in devices:
        if id(device) in names:
            top, inner = names[id(device)]
            lines.append(f"vtian_{top} {top} {inner} dc 0 ac 0")
            lines.append(f"itian_{top} 0 {top} dc 0 ac 0")
        else:
            lines.append(device.line())
    supplies = {"vdd": "vtop_vdd vdd 0 dc {vdd}", "vss": "vtop_vss vss 0 dc 0"}
    missing = [port for port in ports if port not in supplies and port != "vref"]
    if missing:
        raise probes.ProbeError(f"the loop bench knows no source for ports {missing}")
    runs = ["op"]
    for _, top, _ in loops:
        for source, other in ((f"vtian_{top}", f"itian_{top}"), (f"itian_{top}", f"vtian_{top}")):
            runs += [f"alter @{source}[acmag] = 1", f"alter @{other}[acmag] = 0", f"ac {SWEEP}",
                     f"wrdata {top}_{source[0]}.dat v({top}) i(vtian_{top})"]
        runs += [f"alter @itian_{top}[acmag] = 0"]
    return (f"* loop gain of {cell} by Tian probes\n"
            f".include {header}\n"
            + "\n".join(lines) + "\n"
            + "\n".join(supplies[port] for port in ports if port in supplies) + "\n"
            + "cload vref 0 1p\n"
            + nodesets(cell)
            + ".control\nset wr_singlescale\nset wr_vecnames\n" + "\n".join(runs) + "\n.endc\n.end\n")


def read_data(path):
    """wrdata columns: frequency, then real and imaginary parts of v and i."""
    rows = []
    lines = Path(path).read_text().splitlines()
    if len(lines) < 3:
        raise measure.MeasureError(f"{path}: no data")
    for line in lines[1:]:
        words = line.split()
        if len(words) != 5:
            raise measure.MeasureError(f"{path}: unparsed line {line!r}")
        f, vr, vi, ir, ii = map(float, words)
        rows.append((f, complex(vr, vi), complex(ir, ii)))
    return rows


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} (or SIGNOFF_{name.upper()}) is needed")

    try:
        rules = probes.kit_rules(args.kit)
        ports, devices = flat.flatten(flat.read(Path(args.netlist).read_text()), args.cell)
        loops, _ = probes.find(devices, args.kit)
    except (OSError, flat.NetlistError, probes.ProbeError) as error:
        print(f"loop: {error}", file=sys.stderr)
        return 2
    found = sorted(top for _, top, _ in loops)
    if len(loops) != rules["loops"]:
        print(f"loop: {len(loops)} output probes found ({' '.join(found) or 'none'}), "
              f"but {args.kit} has {rules['loops']} amplifier loops", file=sys.stderr)
        return 2

    folder = Path(args.dir)
    (folder / "loop.sp").write_text(deck(args.header, ports, devices, loops, args.cell))
    try:
        done = subprocess.run(["ngspice", "-b", "loop.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        print(f"loop: ngspice ran past {MINUTES} minutes", file=sys.stderr)
        return 2
    (folder / "loop.out").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        print(f"loop: ngspice failed (exit {done.returncode}), see {folder / 'loop.out'}", file=sys.stderr)
        return 2

    status = 0
    for top in found:
        try:
            run1 = read_data(folder / f"{top}_v.dat")
            run2 = read_data(folder / f"{top}_i.dat")
            if [row[0] for row in run1] != [row[0] for row in run2]:
                raise measure.MeasureError("the two runs have different frequencies")
            gains = [measure.tian(v1, i1, v2, i2) for (_, v1, i1), (_, v2, i2) in zip(run1, run2)]
            margin, crossing = measure.phase_margin([row[0] for row in run1], gains)
        except (OSError, ValueError, measure.MeasureError) as error:
            print(f"loop {top}: {error}", file=sys.stderr)
            status = 2
            continue
        print(f"loop {top}: dc gain {20 * math.log10(abs(gains[0])):.1f} dB")
        print(f"pm_deg = {margin:.2f}")
        print(f"ugf_khz = {crossing / 1e3:.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())

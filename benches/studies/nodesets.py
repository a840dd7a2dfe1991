#!/usr/bin/env python3
# ------------------------------------------------------------------
# nodesets.py: running-state nodesets of the bandgap benches
# ------------------------------------------------------------------
#
# Solves the schematic at 0 C at tt, ss_cold_low and ff_hot_high from the
# nodesets of benches/tc.sp, fits each net as a + b vdd through the three
# points and prints the .nodeset block that tc.sp, psrr.sp and noise.sp
# carry (--write puts it into each of them in place of their .nodeset
# lines). A net whose slope is below 0.02 gets the mean of the three.
#
#   python benches/studies/nodesets.py [--write] [--run build/studies/nodesets]

import argparse
import re
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arolay import running, spice                   # noqa: E402
from arolay.kits import sky130 as kit               # noqa: E402

NETLIST = Path("build/sky130A/spice/bandgap.spice")
CORNERS = {"tt": ("tt", "typ", 1.8), "ss_cold_low": ("ss", "high", 1.62), "ff_hot_high": ("ff", "low", 1.98)}
FLAT    = 0.02
DECKS   = ("benches/tc.sp", "benches/psrr.sp", "benches/noise.sp")

# nets of one .nodeset line each
GROUPS = [("e1", "b", "e8", "e2"), ("v", "w", "vref", "su", "su_n"), ("gs", "ms_s"), ("g1", "g4", "gc"),
          ("m4_mid", "m7_mid"), ("core_ma", "core_mb", "core_m3")]
OTAS   = ("xoa1", "xoa2", "xoa3")
INNER  = ("x1", "x2", "tail", "o2")


def probe(net):
    return "v(vref)" if net == "vref" else f"v(xdut.{net})"


def nets():
    return [net for group in GROUPS for net in group] + [f"{ota}.{net}" for ota in OTAS for net in INNER]


# ---------------------------------------------------------------- runs
def solve(netlist, corner, folder):
    process, passive, vdd = CORNERS[corner]
    guess = running.state()
    deck = [f"* nodesets at {corner}, 0 C", *kit.models(spice.pdk_root(), process, passive, passive),
            f".param vdd={vdd}", ".options reltol=1e-4", netlist, "xdut vdd vss vref bandgap",
            "vdd vdd 0 dc {vdd}", "vss vss 0 0", "cl vref 0 1p",
            *(f".nodeset {probe(net)}={value}" for net, value in guess.items()),
            ".control", "option temp=0", "op", *(f"echo \"{net} = $&{probe(net)}\"" for net in nets()),
            ".endc", ".end"]
    out = spice.run(kit, "\n".join(deck), folder)
    if "gmin stepping" in out:
        raise SystemExit(f"{corner}: the operating point needed gmin stepping; see {folder}")
    found = dict(re.findall(r"^(\S+) = (\S+)$", out, re.M))
    missing = [net for net in nets() if net not in found]
    if missing:
        raise SystemExit(f"{corner}: no value for {missing}")
    return vdd, {net: float(found[net]) for net in nets()}


def expression(points, net):
    supplies = [vdd for vdd, _ in points]
    values = [found[net] for _, found in points]
    slope, offset = numpy.polyfit(supplies, values, 1)
    if abs(slope) < FLAT:
        return f"{numpy.mean(values):.3f}"
    return f"{{{offset:.3f}{slope:+.3f}*vdd}}"


def replaced(text, block):
    """The deck with its one run of .nodeset lines swapped for the block."""
    lines = text.splitlines(keepends=True)
    found = [i for i, line in enumerate(lines) if line.startswith(".nodeset")]
    if not found or found != list(range(found[0], found[-1] + 1)):
        raise SystemExit("a deck must hold one unbroken run of .nodeset lines")
    return "".join(lines[:found[0]]) + block + "".join(lines[found[-1] + 1:])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default="build/studies/nodesets")
    parser.add_argument("--write", action="store_true", help="replace the .nodeset lines of the decks")
    args = parser.parse_args()
    if not NETLIST.is_file():
        raise SystemExit(f"no {NETLIST}: run make views first")
    netlist = NETLIST.read_text()
    points = [solve(netlist, corner, Path(args.run) / corner) for corner in CORNERS]
    lines = [".nodeset " + " ".join(f"{probe(net)}={expression(points, net)}" for net in group) for group in GROUPS]
    lines += [".nodeset " + " ".join(f"{probe(f'{ota}.{net}')}={expression(points, f'{ota}.{net}')}" for net in INNER)
              for ota in OTAS]
    block = "\n".join(lines) + "\n"
    print(block, end="")
    if args.write:
        for deck in DECKS:
            Path(deck).write_text(replaced(Path(deck).read_text(), block))


if __name__ == "__main__":
    main()

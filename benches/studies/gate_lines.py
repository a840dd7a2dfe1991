#!/usr/bin/env python3
# ------------------------------------------------------------------
# gate_lines.py: settling of each gate line after a fast ramp
# ------------------------------------------------------------------
#
# Runs the start-up bench's ramp_1us case on the bandgap netlist at one
# corner and prints, for each gate line, the time after the ramp until
# the line stays within 10 mV of its value at the window's end, which is
# its OTA's slew and settling time. M4 and M7 are drawn at their mismatch
# area, so g4 carries the largest gate of the block.
#
#   python benches/studies/gate_lines.py [--corner ss_cold_low] [--run build/studies/gate_lines]

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import startup                                       # noqa: E402
from arolay import spice                             # noqa: E402
from arolay.kits import sky130 as kit                # noqa: E402

NETLIST = Path("build/sky130A/spice/bandgap.spice")
CORNERS = {"tt": ("tt", "typ", 1.8, 50), "ss_cold_low": ("ss", "high", 1.62, 0), "ff_hot_high": ("ff", "low", 1.98, 100)}
LINE_MV = 10


def line_times(rows, ramp_us):
    """Per gate line, the last time after the ramp that it is more than LINE_MV from its end value."""
    times = [row[0] * 1e6 for row in rows]
    result = {}
    for net in ("g1", "g4", "gs"):
        column = startup.SAVED.index(net) + 1
        values = [row[column] for row in rows]
        final = values[-1]
        last = ramp_us
        for t, value in zip(times, values):
            if abs(value - final) > LINE_MV / 1000:
                last = t
        result[net] = max(0.0, last - ramp_us)
    return result


def setup(folder, corner):
    """The corner's model header and a one-thread .spiceinit in folder,
    and the environment that makes ngspice read the latter."""
    process, passive, vdd, temp = CORNERS[corner]
    folder.mkdir(parents=True, exist_ok=True)
    header = (folder / "header.spice").resolve()
    header.write_text("\n".join([*kit.models(spice.pdk_root(), process, passive, passive),
                                 f".temp {temp}", f".param vdd={vdd}"]) + "\n")
    (folder / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "\n".join(kit.spiceinit(spice.pdk_root())) + "\n")
    return header, dict(os.environ, SPICE_USERINIT_DIR=str(folder.resolve()))


def run(netlist, corner, folder):
    header, environment = setup(folder, corner)
    done = subprocess.run([sys.executable, "benches/startup.py", "--kit", "sky130A", "--cell", "bandgap",
                           "--netlist", str(netlist), "--header", str(header), "--dir", str(folder),
                           "--only", "ramp_1us"], capture_output=True, text=True, env=environment)
    if done.returncode != 0:
        raise SystemExit(f"gate_lines: the start-up bench failed: {done.stderr.strip()}")
    settle = float(re.search(r"^settle_us = (\S+)", done.stdout, re.M).group(1))
    rows = startup.read_data(folder / "ramp_1us.dat", len(startup.SAVED))
    return settle, line_times(rows, 1.0)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--corner", default="ss_cold_low", choices=sorted(CORNERS))
    parser.add_argument("--run", default="build/studies/gate_lines")
    args = parser.parse_args(argv)
    root = Path(args.run) / args.corner
    root.mkdir(parents=True, exist_ok=True)
    if not NETLIST.is_file():
        raise SystemExit(f"no {NETLIST}: run make views first")
    settle, lines = run(NETLIST.resolve(), args.corner, root)
    print(f"ramp_1us at {args.corner}: settle_us, then each gate line's time to stay within {LINE_MV} mV (us)")
    print(f"settle {settle:7.2f}   " + "   ".join(f"{net} {t:7.2f}" for net, t in lines.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())

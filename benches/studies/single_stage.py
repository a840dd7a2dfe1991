#!/usr/bin/env python3
# ------------------------------------------------------------------
# single_stage.py: loops and start-up with single-stage OTAs
# ------------------------------------------------------------------
#
# Swaps the drawn two-stage OTAs for the single-stage variant of
# single_stage.spice, runs the loop bench at the three corners for each
# compensation below, and the start-up bench with the compensated one.
#
# It also gives the pole of node w with every gate line held, where v
# floats behind R2, with the drawn input pair and with one of a sixteenth
# of its area at the same W/L.
#
#   python benches/studies/single_stage.py [--startup] [--run build/studies/single_stage]

import argparse
import re
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import gate_lines                                    # noqa: E402
import startup                                       # noqa: E402
from arolay import running                           # noqa: E402

NETLIST = Path("build/sky130A/spice/bandgap.spice")
VARIANT = Path(__file__).resolve().with_suffix(".spice")
CORNERS = gate_lines.CORNERS
REPLACED = ("ota", "bandgap")

# compensation (F, ohm): the gate lines' own capacitance alone; the same
# with gs held for AC, so that V floats in the g4 loop; and the values
# that give every loop 55 deg or more at every corner
NONE = 1e-18
COMPENSATIONS = {
    "bare":        {"c_g1": NONE,  "c_g4": NONE,  "c_gs": NONE,  "r_gs": 1,     "c_w": NONE, "c_v": NONE},
    "gs_held":     {"c_g1": NONE,  "c_g4": NONE,  "c_gs": 1e-9,  "r_gs": 1,     "c_w": NONE, "c_v": NONE},
    "compensated": {"c_g1": 8e-12, "c_g4": 33e-12, "c_gs": 22e-12, "r_gs": 530e3, "c_w": 7e-12, "c_v": 13e-12},
}

# every gate line held for AC, for the pole of w
HELD = {"c_g1": 1e-6, "c_g4": 1e-6, "c_gs": 1e-6, "r_gs": 1, "c_w": NONE, "c_v": NONE}
PAIRS = {"drawn": "ota_pair", "small": "ota_pair_small"}
PAIR_LINE = "inn tail ota_pair\n"

LOOP_LINE = re.compile(r"^loop (\w+): dc gain (\S+) dB\npm_deg = (\S+)\nugf_khz = (\S+)", re.M)


# ---------------------------------------------------------------- netlist
def variant(drawn, study, values):
    """The drawn netlist without the replaced subcircuits, then the study's
    subcircuits with the compensation written in. The benches flatten the
    netlist and keep no .param line, so each {name} becomes its value."""
    text = drawn
    for name in REPLACED:
        text, count = re.subn(rf"^\.subckt {name} .*?^\.ends {name}\n", "", text, flags=re.S | re.M)
        if count != 1:
            raise SystemExit(f"single_stage: the drawn netlist holds {count} subcircuits named {name}, not one")
    for name, value in values.items():
        study, count = re.subn(rf"\{{{name}\}}", f"{value:.6g}", study)
        if count != 1:
            raise SystemExit(f"single_stage: {VARIANT.name} uses {{{name}}} {count} times, not once")
    left = re.findall(r"\{\w+\}", study)
    if left:
        raise SystemExit(f"single_stage: {VARIANT.name} leaves {' '.join(left)} unset")
    return text + "\n" + study


# ---------------------------------------------------------------- runs
def bench(name, netlist, corner, folder):
    """The standard output of one bench script at one corner."""
    header, environment = gate_lines.setup(folder, corner)
    done = subprocess.run([sys.executable, f"benches/{name}.py", "--kit", "sky130A", "--cell", "bandgap",
                           "--netlist", str(netlist), "--header", str(header), "--dir", str(folder)],
                          capture_output=True, text=True, env=environment)
    if done.returncode != 0:
        raise SystemExit(f"single_stage: the {name} bench failed at {corner}: {done.stderr.strip()}")
    return done.stdout


def loops(netlist, corner, folder):
    """(loop, dc gain dB, pm_deg, ugf_khz) of each loop at one corner."""
    found = [(name, float(gain), float(margin), float(ugf))
             for name, gain, margin, ugf in LOOP_LINE.findall(bench("loop", netlist, corner, folder))]
    if len(found) != 3:
        raise SystemExit(f"single_stage: the loop bench printed {len(found)} loops at {corner}, not 3")
    return found


def settling(netlist, corner, folder):
    """(case, settle_us, final vref mV, gate-line times) of each start-up case."""
    output = bench("startup", netlist, corner, folder)
    found = re.findall(r"^startup (\w+): final vref (\S+) mV, settled (\S+) us", output, re.M)
    cases = startup.cases()
    if [name for name, _, _ in found] != [case.name for case in cases]:
        raise SystemExit(f"single_stage: the start-up bench printed {len(found)} cases at {corner}")
    rows = []
    for (name, final, settle), case in zip(found, cases):
        data = startup.read_data(folder / f"{name}.dat", len(startup.SAVED))
        rows.append((name, float(settle), float(final), gate_lines.line_times(data, case.ramp_us)))
    return rows


def w_pole(netlist, corner, folder):
    """(resistance at DC in ohm, -3 dB frequency in Hz) of node w, driven
    by an AC current with every gate line held."""
    header, environment = gate_lines.setup(folder, corner)
    nodesets = " ".join(f"v(xdut.{net})={value}" for net, value in running.state().items())
    deck = "\n".join([
        f"* pole of node w of {netlist.name} with the gate lines held",
        f".include {header}",
        f".include {netlist}",
        "xdut vdd vss vref bandgap",
        "vdd vdd 0 dc {vdd}",
        "vss vss 0 dc 0",
        "cl  vref 0 1p",
        "iw  0 xdut.w dc 0 ac 1",
        f".nodeset {nodesets}",
        ".control",
        "op",
        "ac dec 20 100 1e8",
        "let zw = vm(xdut.w)",
        "let zdc = zw[0]",
        "meas ac fw when zw=0.70710678*zdc fall=1",
        'echo "w_ohm = $&zdc"',
        'echo "w_hz = $&fw"',
        ".endc",
        ".end",
    ]) + "\n"
    (folder / "w_pole.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "w_pole.sp"], cwd=folder, capture_output=True, text=True, env=environment)
    (folder / "w_pole.out").write_text(done.stdout + done.stderr)
    found = dict(re.findall(r"^(w_ohm|w_hz) = (\S+)$", done.stdout, re.M))
    if done.returncode != 0 or len(found) != 2:
        raise SystemExit(f"single_stage: the pole of w was not measured at {corner}, see {folder / 'w_pole.out'}")
    return float(found["w_ohm"]), float(found["w_hz"])


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--startup", action="store_true", help="the start-up cases of the compensated variant too")
    parser.add_argument("--run", default="build/studies/single_stage")
    args = parser.parse_args(argv)
    if not NETLIST.is_file():
        raise SystemExit(f"no {NETLIST}: run make views first")
    drawn, study = NETLIST.read_text(), VARIANT.read_text()
    root = Path(args.run)

    print("loop margins: pm_deg at ugf_khz, then dc gain in dB")
    for name, values in COMPENSATIONS.items():
        netlist = root / name / "bandgap.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(variant(drawn, study, values))
        for corner in CORNERS:
            found = loops(netlist.resolve(), corner, root / name / f"loop_{corner}")
            cells = "   ".join(f"{loop} {margin:7.1f} at {ugf:7.1f} ({gain:4.1f})" for loop, gain, margin, ugf in found)
            print(f"{name:12s} {corner:12s} {cells}", flush=True)

    print("pole of w with every gate line held: resistance (Mohm) and -3 dB frequency (kHz)")
    for pair, cell in PAIRS.items():
        study_pair = study.replace(PAIR_LINE, f"inn tail {cell}\n")
        if study_pair.count(f"inn tail {cell}\n") != 1:
            raise SystemExit(f"single_stage: {VARIANT.name} holds no input pair line of {cell}")
        netlist = root / f"held_{pair}" / "bandgap.spice"
        netlist.parent.mkdir(parents=True, exist_ok=True)
        netlist.write_text(variant(drawn, study_pair, HELD))
        cells = []
        for corner in CORNERS:
            ohm, hz = w_pole(netlist.resolve(), corner, root / f"held_{pair}" / corner)
            cells.append(f"{corner} {ohm / 1e6:5.3f} at {hz / 1e3:6.1f}")
        print(f"{pair:12s} " + "   ".join(cells), flush=True)

    if not args.startup:
        return 0
    print("start-up, compensated: settle_us, final vref (mV), each gate line's time to stay within "
          f"{gate_lines.LINE_MV} mV (us)")
    netlist = (root / "compensated" / "bandgap.spice").resolve()
    for corner in CORNERS:
        for name, settle, final, lines in settling(netlist, corner, root / "compensated" / f"startup_{corner}"):
            cells = "   ".join(f"{net} {t:6.1f}" for net, t in lines.items())
            print(f"{corner:12s} {name:16s} {settle:7.2f} {final:8.2f}   {cells}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

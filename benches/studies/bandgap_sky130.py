#!/usr/bin/env python3
# ------------------------------------------------------------------
# bandgap_sky130.py: design-review studies on the bandgap schematic
# ------------------------------------------------------------------
#
# Each study edits a copy of build/sky130A/spice/bandgap.spice (made by
# `make views`) for the bench only, runs the tc deck's sweep or an
# operating point through ngspice on one thread, and prints one table.
#
#   python benches/studies/bandgap_sky130.py t1|r2|r6|r7|r8 [--run build/studies]

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arolay import sizing, spice                    # noqa: E402
from arolay.kits import sky130 as kit               # noqa: E402

NETLIST = Path("build/sky130A/spice/bandgap.spice")
TC_DECK = Path("benches/tc.sp")
CORNERS = {"tt": ("tt", "typ", 1.8), "ss_cold_low": ("ss", "high", 1.62), "ff_hot_high": ("ff", "low", 1.98)}
NODESET = [".nodeset v(xdut.e1)=0.727 v(xdut.b)=0.727 v(xdut.e8)=0.67 v(xdut.e2)=0.668",
           ".nodeset v(xdut.v)=0.668 v(xdut.w)=0.727 v(vref)=0.4 v(xdut.su)=0.001",
           ".nodeset v(xdut.g1)={vdd-1.08} v(xdut.g4)={vdd-1.07} v(xdut.g5)={vdd-1.11} v(xdut.gc)={vdd-0.82}"]


# ---------------------------------------------------------------- runs
def run(netlist, corner, lines, folder):
    process, passive, vdd = CORNERS[corner]
    # the sign-off's reltol, because at the default 1e-3 each operating point
    # carries tenths of a mV of error in VREF
    deck = [f"* study {folder.name}", f".param vdd={vdd}", *kit.models(spice.pdk_root(), process, passive, passive),
            ".options reltol=1e-4",
            netlist, "xdut vdd vss vref bandgap", "vdd vdd 0 dc {vdd}", "vss vss 0 0", "cl vref 0 1p",
            *NODESET, ".control", *lines, ".endc", ".end"]
    return spice.run(kit, "\n".join(deck), folder)


def tc_figures(netlist, corner, folder):
    """vref_mv, tc_ppm and idd_ua by the tc deck's own control block."""
    control = TC_DECK.read_text().split(".control", 1)[1].split(".endc", 1)[0].strip().splitlines()
    out = run(netlist, corner, control, folder)
    return {name: float(value) for name, value in re.findall(r"^(vref_mv|tc_ppm|idd_ua) = (\S+)", out, re.M)}


def op_values(netlist, corner, temp, names, folder):
    lines = [f"option temp={temp}", "op"] + [f"echo {n} $&{n}" for n in names]
    out = run(netlist, corner, lines, folder)
    return {n: float(v) for n, v in re.findall(r"^(\S+) (\S+)$", out, re.M) if n in names}


# ---------------------------------------------------------------- edits
def xhigh_with_tc(netlist):
    """res_xhigh_po with the model's own tc1 and tc2 on a body that ngspice keeps."""
    body = '''
.subckt xhigh_tc r0 r1 sub w=1 l=1
.param leff={l-0.0592} weff={w-0.056}
.param rhead={188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
.param rbody={sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
rend1 r0 t1 r={rhead} tc1=-4.3e-4 tc2=-1.3e-5
rend2 t2 r1 r={rhead} tc1=-4.3e-4 tc2=-1.3e-5
rbody t1 t2 r={rbody} tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6
.ends xhigh_tc
'''
    edited = re.sub(r"sky130_fd_pr__res_xhigh_po_(\d)p(\d+) l=(\S+)",
                    lambda m: f"xhigh_tc w={m.group(1)}.{m.group(2)} l={m.group(3)}", netlist)
    return body + edited


def ideal_copies(netlist):
    """M6 and M7 replaced by ideal copies of M5 (times 4) and M4."""
    netlist = re.sub(r"^Xm56 v w (\S+ \S+ \S+ \S+ \S+) bg_m5m6$",
                     r"Xm56 v_m5 w_m6 \1 bg_m5m6\nvp5 v_m5 v 0\nf6 vdd w vp5 4\ne6 w_m6 0 w 0 1", netlist, flags=re.M)
    netlist = re.sub(r"^Xm47 w vref (\S+ \S+ \S+ \S+ \S+) bg_m4m7$",
                     r"Xm47 w_m4 vref_m7 \1 bg_m4m7\nvp4 w_m4 w 0\nf7 vdd vref vp4 1\ne7 vref_m7 0 vref 0 1", netlist, flags=re.M)
    if "f6 vdd w" not in netlist or "f7 vdd vref" not in netlist:
        raise SystemExit("r2: the M5/M6 or M4/M7 instance line was not found")
    return netlist


def probed(netlist):
    """0 V sources in the Q1, Q8 and Q2 emitters and the MA drain."""
    edited = re.sub(r"^Xq e1 e8 e2 vss vss pnp_bandgap$",
                    "Xq e1_q e8_q e2_q vss vss pnp_bandgap\nvq1 e1 e1_q 0\nvq8 e8 e8_q 0\nvq2 e2 e2_q 0", netlist, flags=re.M)
    edited = re.sub(r"^Xmcore e1 ", "Xmcore ib_a ", edited, flags=re.M)
    edited = edited.replace("vq1 e1 e1_q 0", "vq1 e1 e1_q 0\nvib ib_a e1 0")
    if "vq1" not in edited or "vib" not in edited:
        raise SystemExit("r6: the BJT array or core mirror line was not found")
    return edited


def with_offsets(netlist):
    """Each OTA's input probe as a voltage source of its own parameter."""
    edited = netlist.replace(".subckt ota vdd vss inp inn out pbias", ".subckt ota vdd vss inp inn out pbias os=0")
    edited = re.sub(r"^Xrin inp inp_g vss rhigh_w0p35_l2$", "vos inp_g inp dc {os}", edited, flags=re.M)
    if "vos inp_g" not in edited:
        raise SystemExit("r7: the OTA input probe was not found")
    return edited


def bias_probed(netlist):
    """0 V sources in the drains of each OTA's tail and second-stage load."""
    edited = re.sub(r"^Xbias tail o2 pbias vdd ota_bias$",
                    "Xbias tail_i o2_i pbias vdd ota_bias\nvtail tail_i tail 0\nvstage o2_i o2 0", netlist, flags=re.M)
    if "vtail tail_i" not in edited:
        raise SystemExit("r8: the OTA bias instance line was not found")
    return edited


def scaled(netlist, prefix, factor):
    """Every unit of one resistor chain made longer by a factor."""
    edited, count = re.subn(rf"^(X{prefix}_\d+ .* l=)(\S+)$", lambda m: f"{m.group(1)}{float(m.group(2)) * factor:.6g}",
                            netlist, flags=re.M)
    if not count:
        raise SystemExit(f"r7: no unit of {prefix} was found")
    return edited


# ---------------------------------------------------------------- studies
def t1(base, root):
    print("corner        tc_ppm plain   tc_ppm with tc1, tc2   vref_mv plain   vref_mv with tc")
    for corner in CORNERS:
        plain = tc_figures(base, corner, root / f"t1_plain_{corner}")
        tc = tc_figures(xhigh_with_tc(base), corner, root / f"t1_tc_{corner}")
        print(f"{corner:13s} {plain['tc_ppm']:12.2f}   {tc['tc_ppm']:20.2f}   {plain['vref_mv']:13.2f}   {tc['vref_mv']:14.2f}")


def r2(base, root):
    print("corner        tc_ppm real   tc_ppm ideal M6, M7   difference")
    for corner in CORNERS:
        real = tc_figures(base, corner, root / f"r2_real_{corner}")
        ideal = tc_figures(ideal_copies(base), corner, root / f"r2_ideal_{corner}")
        print(f"{corner:13s} {real['tc_ppm']:11.2f}   {ideal['tc_ppm']:19.2f}   {real['tc_ppm'] - ideal['tc_ppm']:10.2f}")


def r6(base, root):
    names = ["i(v.xdut.vq1)", "i(v.xdut.vq8)", "i(v.xdut.vq2)", "i(v.xdut.vib)"]
    values = {t: op_values(probed(base), "tt", t, names, root / f"r6_{t}") for t in (0, 50, 100)}
    print("current         0 C (uA)   50 C (uA)   100 C (uA)   m (0 to 100 C)")
    for label, name in (("IPTAT (Q1)", "i(v.xdut.vq1)"), ("Q8", "i(v.xdut.vq8)"), ("IB (MA)", "i(v.xdut.vib)"),
                        ("Q2 (M3)", "i(v.xdut.vq2)")):
        i = [abs(values[t][name]) for t in (0, 50, 100)]
        m = sizing.exponent(i[0], i[2])
        print(f"{label:14s} {i[0] * 1e6:9.4f}  {i[1] * 1e6:10.4f}  {i[2] * 1e6:11.4f}   {m:8.4f}")


def r7(base, root):
    nominal = op_values(base, "tt", 50, ["v(vref)"], root / "r7_nominal")["v(vref)"]
    print("source                      change     VREF change (mV)")
    for prefix, label in (("R1", "R1"), ("R2P", "R2'"), ("ROUT", "ROUT"), ("RP", "RP"), ("RB[AB]", "RB")):
        moved = op_values(scaled(base, prefix, 1.01), "tt", 50, ["v(vref)"], root / f"r7_{label}")["v(vref)"]
        print(f"{label:26s}  +1 %       {1000 * (moved - nominal):10.3f}")
    offsets = with_offsets(base)
    for ota in ("oa1", "oa2", "oa3"):
        edited = re.sub(rf"^(X{ota} .* ota)$", r"\1 os=1m", offsets, flags=re.M)
        moved = op_values(edited, "tt", 50, ["v(vref)"], root / f"r7_{ota}")["v(vref)"]
        reference = op_values(offsets, "tt", 50, ["v(vref)"], root / "r7_offsets")["v(vref)"]
        print(f"{ota.upper()} input offset          +1 mV      {1000 * (moved - reference):10.3f}")


def r8(base, root):
    otas = ("oa1", "oa2", "oa3")
    names = [f"i(v.xdut.x{ota}.{source})" for ota in otas for source in ("vtail", "vstage")] + ["v(vref)"]
    print("corner        temp (C)   vref (mV)   " + "   ".join(f"{ota.upper()} tail, stage (uA)" for ota in otas))
    for corner in CORNERS:
        for temp in (0, 50, 100):
            values = op_values(bias_probed(base), corner, temp, names, root / f"r8_{corner}_{temp}")
            if set(values) != set(names):
                raise SystemExit(f"r8: {corner} at {temp} C printed {sorted(values)}")
            cells = [f"{abs(values[names[2 * k]]) * 1e6:7.4f}, {abs(values[names[2 * k + 1]]) * 1e6:7.4f}"
                     for k in range(len(otas))]
            print(f"{corner:13s} {temp:8d}   {values['v(vref)'] * 1e3:9.2f}   " +
                  "   ".join(f"{cell:20s}" for cell in cells))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=("t1", "r2", "r6", "r7", "r8"))
    parser.add_argument("--run", default="build/studies")
    args = parser.parse_args()
    if not NETLIST.is_file():
        raise SystemExit(f"no {NETLIST}: run make views first")
    base = NETLIST.read_text()
    {"t1": t1, "r2": r2, "r6": r6, "r7": r7, "r8": r8}[args.study](base, Path(args.run))


if __name__ == "__main__":
    main()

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
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from arolay import sizing, spice                    # noqa: E402
from arolay.kits import sky130 as kit               # noqa: E402

NETLIST   = Path("build/sky130A/spice/bandgap.spice")
TC_DECK   = Path("benches/tc.sp")
CORNERS   = {"tt": ("tt", "typ", 1.8), "ss_cold_low": ("ss", "high", 1.62), "ff_hot_high": ("ff", "low", 1.98)}
TOLERANCE = 0.10
STEP      = 0.01
OFFSET    = 1e-3

# res_xhigh_po at tt: length and width lost to the heads, head and sheet resistance
XHIGH = {"length_loss": 0.0592, "width_loss": 0.056, "head": 188.2, "head_width": 1.41, "sheet": 2000.0,
         "crowding": 0.0672, "crowding_width": 0.69}


class StudyError(ValueError):
    pass


# ---------------------------------------------------------------- runs
def bench_lines():
    """The tc bench's own nodesets and options, so each study starts where the bench does."""
    lines = [line for line in TC_DECK.read_text().splitlines() if line.startswith((".nodeset", ".options"))]
    if not any(line.startswith(".nodeset") for line in lines):
        raise StudyError(f"{TC_DECK} has no .nodeset lines")
    return lines


def run(netlist, corner, lines, folder):
    process, passive, vdd = CORNERS[corner]
    deck = [f"* study {folder.name}", f".param vdd={vdd}", *kit.models(spice.pdk_root(), process, passive, passive),
            netlist, "xdut vdd vss vref bandgap", "vdd vdd 0 dc {vdd}", "vss vss 0 0", "cl vref 0 1p",
            *bench_lines(), ".control", *lines, ".endc", ".end"]
    return spice.run(kit, "\n".join(deck), folder)


def tc_figures(netlist, corner, folder):
    """vref_mv, tc_ppm and idd_ua by the tc deck's own control block."""
    control = TC_DECK.read_text().split(".control", 1)[1].split(".endc", 1)[0].strip().splitlines()
    out = run(netlist, corner, control, folder)
    found = {name: float(value) for name, value in re.findall(r"^(vref_mv|tc_ppm|idd_ua) = (\S+)", out, re.M)}
    if set(found) != {"vref_mv", "tc_ppm", "idd_ua"}:
        raise StudyError(f"the tc deck printed {sorted(found)} in {folder}")
    return found


def op_values(netlist, corner, temp, names, folder):
    # Read each value by print, because echo gives six digits and r7's
    # changes are a few mV on 400 mV.
    lines = [f"option temp={temp}", "op"] + [f"print {n}" for n in names]
    out = run(netlist, corner, lines, folder)
    found = {n: float(v) for n, v in re.findall(r"^(\S+) = (\S+)$", out, re.M) if n in names}
    missing = [n for n in names if n not in found]
    if missing:
        raise StudyError(f"no value for {', '.join(missing)} in {folder}")
    return found


# ---------------------------------------------------------------- netlist
def cell(netlist, name):
    """Body of one subcircuit, between its .subckt and .ends lines."""
    found = re.search(rf"^\.subckt {name} .*?$(.*?)^\.ends {name}\s*$", netlist, re.M | re.S)
    if not found:
        raise StudyError(f"no subcircuit {name}")
    return found


def units(netlist, name, device):
    """Number of units of one device in one array."""
    count = len(set(re.findall(rf"^X{device}_(\d+)[_ ]", cell(netlist, name).group(1), re.M)))
    if not count:
        raise StudyError(f"{name} has no unit of {device}")
    return count


def edit_cell(netlist, name, pattern, replace, what):
    """One substitution inside one subcircuit; at least one line must change."""
    found = cell(netlist, name)
    body, count = re.subn(pattern, replace, found.group(1), flags=re.M)
    if not count:
        raise StudyError(f"{what}: no line of {name} matched")
    return netlist[:found.start(1)] + body + netlist[found.end(1):]


# ---------------------------------------------------------------- edits
def xhigh_with_tc(netlist):
    """res_xhigh_po with the model's own tc1 and tc2 on a body that ngspice keeps."""
    # The kit's body resistance depends on v(t1,t2) through the voltage
    # coefficient, and ngspice then drops its model tc. The copy below
    # keeps the kit's head and body expressions and corner switches and
    # leaves out the voltage coefficient, a few ppm across one unit.
    body = '''
.subckt xhigh_tc r0 r1 sub w=1 l=1
.param leff={l-0.0592} weff={w-0.056+2*sw_polycd}
.param rhead={sw_poly_head_res*188.2/(weff-0.0672*max(0.69-w,0)+1.41)}
.param rbody={sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
rend1 r0 t1 xhigh_head r={rhead}
rend2 t2 r1 xhigh_head r={rhead}
rbody t1 t2 xhigh_body r={rbody}
.model xhigh_head r tc1=-4.3e-4 tc2=-1.3e-5 tnom=25
.model xhigh_body r tc1={-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2=2.7e-6 tnom=25
.ends xhigh_tc
'''
    edited, count = re.subn(r"sky130_fd_pr__res_xhigh_po_(\d)p(\d+) l=(\S+)",
                            lambda m: f"xhigh_tc w={m.group(1)}.{m.group(2)} l={m.group(3)}", netlist)
    if not count:
        raise StudyError("t1: no res_xhigh_po unit was found")
    return body + edited


def ideal_copies(netlist):
    """M7 replaced by an ideal copy of M4's drain current at the unit ratio."""
    ratio = units(netlist, "bg_m4m7", "M7") / units(netlist, "bg_m4m7", "M4")
    edited, count = re.subn(r"^Xm47 w vref (\S+ \S+ \S+ \S+ \S+) bg_m4m7$",
                            rf"Xm47 w_m4 vref_m7 \1 bg_m4m7\nvp4 w_m4 w 0\nf7 vdd vref vp4 {ratio:.6g}\n"
                            r"e7 vref_m7 0 vref 0 1", netlist, flags=re.M)
    if count != 1:
        raise StudyError("r2: the M4/M7 instance line was not found")
    return edited


def probed(netlist):
    """0 V sources in the Q1, Q8 and Q2 emitters and the MA drain."""
    edited = re.sub(r"^Xq e1 e8 e2 vss vss pnp_bandgap$",
                    "Xq e1_q e8_q e2_q vss vss pnp_bandgap\nvq1 e1 e1_q 0\nvq8 e8 e8_q 0\nvq2 e2 e2_q 0", netlist, flags=re.M)
    edited = re.sub(r"^Xmcore e1 ", "Xmcore ib_a ", edited, flags=re.M)
    edited = edited.replace("vq1 e1 e1_q 0", "vq1 e1 e1_q 0\nvib ib_a e1 0")
    if "vq1" not in edited or "vib" not in edited:
        raise StudyError("the BJT array or core mirror line was not found")
    return edited


def mirror_probed(netlist):
    """0 V sources in the drains of M4 and M7."""
    edited, count = re.subn(r"^Xm47 w vref (\S+ \S+ \S+ \S+ \S+) bg_m4m7$",
                            r"Xm47 w_m4 vref_m7 \1 bg_m4m7\nvp4 w_m4 w 0\nvp7 vref_m7 vref 0", netlist, flags=re.M)
    if count != 1:
        raise StudyError("the M4/M7 instance line was not found")
    return edited


def with_offsets(netlist):
    """Each OTA's input probe as a voltage source of its own parameter."""
    edited = netlist.replace(".subckt ota vdd vss inp inn out pbias", ".subckt ota vdd vss inp inn out pbias os=0")
    edited = re.sub(r"^Xrin inp inp_g vss rhigh_w0p35_l2$", "vos inp_g inp dc {os}", edited, flags=re.M)
    if "vos inp_g" not in edited or "pbias os=0" not in edited:
        raise StudyError("the OTA input probe was not found")
    return edited


def offset(netlist, ota, volts):
    """One OTA instance given its own offset parameter."""
    edited, count = re.subn(rf"^(X{ota} .* ota)$", rf"\1 os={volts:g}", netlist, flags=re.M)
    if count != 1:
        raise StudyError(f"no instance line of {ota}")
    return edited


def bias_probed(netlist):
    """0 V sources in the drains of each OTA's tail and second-stage load."""
    edited = re.sub(r"^Xbias tail o2 pbias vdd ota_bias$",
                    "Xbias tail_i o2_i pbias vdd ota_bias\nvtail tail_i tail 0\nvstage o2_i o2 0", netlist, flags=re.M)
    if "vtail tail_i" not in edited:
        raise StudyError("r8: the OTA bias instance line was not found")
    return edited


def body_share(width, length, table=XHIGH):
    """Body's share of one res_xhigh_po unit at tt."""
    crowded = width - table["width_loss"] - table["crowding"] * max(table["crowding_width"] - width, 0)
    head = table["head"] / (crowded + table["head_width"])
    body = table["sheet"] * (length - table["length_loss"]) / crowded
    if not (body > 0 and head > 0):
        raise StudyError(f"no res_xhigh_po body at w={width} l={length}")
    return body / (body + 2 * head)


def lengthened(netlist, device, change=STEP):
    """Every unit of one ratio resistor given a longer body, so that the unit rises by the change."""
    # The two heads (0.9% of a 13.57 um unit) do not scale with length, so
    # the body grows by change/share. The share is taken at 25 C, which
    # moves the change at 50 C by less than 0.03% of itself.
    def longer(m):
        width, length = float(f"{m.group(2)}.{m.group(3)}"), float(m.group(4))
        body = (length - XHIGH["length_loss"]) * (1 + change / body_share(width, length))
        return f"{m.group(1)}{m.group(2)}p{m.group(3)} l={body + XHIGH['length_loss']:.6f}"
    return edit_cell(netlist, "bg_rratio", rf"^(X{device}_\d+ \S+ \S+ \S+ sky130_fd_pr__res_xhigh_po_)(\d)p(\d+) l=(\S+)$",
                     longer, f"r7: {device}")


def widened(netlist, device, change=STEP):
    """Every transistor of one device's units in the M4/M7 array made wider by the change."""
    return edit_cell(netlist, "bg_m4m7", rf"^(X{device}_\d+_\d+ .* w=)(\S+)( l=\S+)$",
                     lambda m: f"{m.group(1)}{float(m.group(2)) * (1 + change):.6g}{m.group(3)}", f"r7: {device}")


# ---------------------------------------------------------------- sensitivity
def compare(measured, formula, tolerance=TOLERANCE):
    """Ratio of a measured change to its formula, and whether it lies within the tolerance of 1."""
    for name, value in (("measured", measured), ("formula", formula)):
        if value is None or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise StudyError(f"the {name} change is {value}")
    if formula == 0:
        raise StudyError("the formula gives 0, so no ratio exists")
    ratio = measured / formula
    return ratio, abs(ratio - 1) <= tolerance


def coefficients(netlist):
    """k, a1 and a2 of the block from its unit counts."""
    k = units(netlist, "bg_m4m7", "M7") / units(netlist, "bg_m4m7", "M4")
    r1, r2, rout = (units(netlist, "bg_rratio", name) for name in ("R1", "R2", "ROUT"))
    return {"k": k, "a1": k * rout * (1 / r1 + 1 / r2), "a2": -k * rout / r2}


def core_gain(point, q1_units, q8_units):
    """VREF change (V) for 1 V of offset on OA1's input probe.

    The probe source sits on inp's gate, so the loop holds b at e1 - os,
    IB(A) = IB(B) gives I8 = I1 + os/RB, and RP carries I8 from b to e8.
    Linear in os, with the emission voltage nVT taken from Q1 and Q8."""
    i1, i8, ib = (abs(point[f"i(v.xdut.{name})"]) for name in ("vq1", "vq8", "vib"))
    e1, e8, b = (point[f"v(xdut.{name})"] for name in ("e1", "e8", "b"))
    rp = (b - e8) / i8
    rb = e1 / (ib - i1)
    nvt = (e1 - e8) / math.log(q8_units / q1_units * i1 / i8)
    d_i1 = -(1 + rp / rb + nvt / (rb * i1)) / rp
    d_vbe1 = nvt * d_i1 / i1
    d_vbe2 = nvt * (d_i1 + d_vbe1 / rb) / ib
    return point["a1"] * d_vbe1 + point["a2"] * d_vbe2


def expected(point):
    """VREF change (V) of each row by the formulas of the mismatch budget, at the block's own figures."""
    a1, a2, vref, vbe1, vbe2 = (point[name] for name in ("a1", "a2", "v(vref)", "v(xdut.e1)", "v(xdut.e2)"))
    shrink = STEP / (1 + STEP)
    return {"R1":   -(a1 + a2) * vbe1 * shrink,
            "R2":   -abs(a2) * (vbe1 - vbe2) * shrink,
            "ROUT": vref * STEP,
            "k":    vref * STEP,
            "OA1":  point["core"] * OFFSET,
            "OA2":  -a1 * OFFSET,
            "OA3":  abs(a2) * OFFSET}


# ---------------------------------------------------------------- studies
def t1(base, root):
    print("corner        tc_ppm plain   tc_ppm with tc1, tc2   vref_mv plain   vref_mv with tc")
    for corner in CORNERS:
        plain = tc_figures(base, corner, root / f"t1_plain_{corner}")
        tc = tc_figures(xhigh_with_tc(base), corner, root / f"t1_tc_{corner}")
        print(f"{corner:13s} {plain['tc_ppm']:12.2f}   {tc['tc_ppm']:20.2f}   {plain['vref_mv']:13.2f}   {tc['vref_mv']:14.2f}")
    return 0


def r2(base, root):
    print("corner        tc_ppm real   tc_ppm ideal M7   difference   vref_mv real   vref_mv ideal M7")
    for corner in CORNERS:
        real = tc_figures(base, corner, root / f"r2_real_{corner}")
        ideal = tc_figures(ideal_copies(base), corner, root / f"r2_ideal_{corner}")
        print(f"{corner:13s} {real['tc_ppm']:11.2f}   {ideal['tc_ppm']:15.2f}   {real['tc_ppm'] - ideal['tc_ppm']:10.2f}"
              f"   {real['vref_mv']:12.2f}   {ideal['vref_mv']:16.2f}")
    return 0


def r6(base, root):
    names = ["i(v.xdut.vq1)", "i(v.xdut.vq8)", "i(v.xdut.vq2)", "i(v.xdut.vib)"]
    values = {t: op_values(probed(base), "tt", t, names, root / f"r6_{t}") for t in (0, 50, 100)}
    print("current         0 C (uA)   50 C (uA)   100 C (uA)   m (0 to 100 C)")
    for label, name in (("IPTAT (Q1)", "i(v.xdut.vq1)"), ("Q8", "i(v.xdut.vq8)"), ("IB (MA)", "i(v.xdut.vib)"),
                        ("Q2 (M3)", "i(v.xdut.vq2)")):
        i = [abs(values[t][name]) for t in (0, 50, 100)]
        m = sizing.exponent(i[0], i[2])
        print(f"{label:14s} {i[0] * 1e6:9.4f}  {i[1] * 1e6:10.4f}  {i[2] * 1e6:11.4f}   {m:8.4f}")
    return 0


R7_NODES = ["v(vref)", "v(xdut.e1)", "v(xdut.e2)", "v(xdut.e8)", "v(xdut.b)", "v(xdut.w)", "v(xdut.v)",
            "i(v.xdut.vq1)", "i(v.xdut.vq8)", "i(v.xdut.vib)", "i(v.xdut.vp4)", "i(v.xdut.vp7)"]

# offset rows: OTA, the input it moves and the net it holds that input at
R7_OFFSETS = (("OA1", "oa1", "b", "e1"), ("OA2", "oa2", "w", "e1"), ("OA3", "oa3", "v", "e2"))


def r7(base, root):
    netlist = mirror_probed(probed(with_offsets(base)))
    point = {**op_values(netlist, "tt", 50, R7_NODES, root / "r7_nominal"), **coefficients(base)}
    point["core"] = core_gain(point, units(base, "pnp_bandgap", "Q1"), units(base, "pnp_bandgap", "Q8"))
    formulas = expected(point)

    # one run a row
    edits = {"R1": lengthened(netlist, "R1"), "R2": lengthened(netlist, "R2"), "ROUT": lengthened(netlist, "ROUT"),
             "k": widened(netlist, "M7")}
    edits.update({label: offset(netlist, ota, OFFSET) for label, ota, _, _ in R7_OFFSETS})
    moved = {label: op_values(edited, "tt", 50, R7_NODES, root / f"r7_{label}") for label, edited in edits.items()}

    vref, vbe1, vbe2 = point["v(vref)"], point["v(xdut.e1)"], point["v(xdut.e2)"]
    print(f"operating point at tt, 50 C: VREF {1e3 * vref:.3f} mV, VBE1 {1e3 * vbe1:.3f} mV, VBE2 {1e3 * vbe2:.3f} mV")
    print(f"unit counts: k {point['k']:.4g}, a1 {point['a1']:.5f}, a2 {point['a2']:.5f}, "
          f"a1 VBE1 + a2 VBE2 {1e3 * (point['a1'] * vbe1 + point['a2'] * vbe2):.3f} mV, "
          f"OA1 core gain {point['core']:.4f} mV/mV")
    for label, _, net, held in R7_OFFSETS:
        shift = (moved[label][f"v(xdut.{net})"] - moved[label][f"v(xdut.{held})"]
                 - point[f"v(xdut.{net})"] + point[f"v(xdut.{held})"])
        print(f"{label} +1 mV moves {net} - {held} by {1e3 * shift:+.4f} mV")
    ratio = [values["i(v.xdut.vp7)"] / values["i(v.xdut.vp4)"] for values in (point, moved["k"])]
    print(f"M7 1 % wider moves the M7/M4 current ratio by {100 * (ratio[1] / ratio[0] - 1):+.4f} %")
    print()
    print("source   change   measured (mV)   formula (mV)    ratio   within 10 %")
    misses = 0
    for label, change in (("R1", "+1 %"), ("R2", "+1 %"), ("ROUT", "+1 %"), ("k", "+1 %"),
                          ("OA1", "+1 mV"), ("OA2", "+1 mV"), ("OA3", "+1 mV")):
        measured = moved[label]["v(vref)"] - vref
        ratio, within = compare(measured, formulas[label])
        misses += not within
        print(f"{label:6s}   {change:6s}   {1e3 * measured:13.4f}   {1e3 * formulas[label]:12.4f}   {ratio:6.3f}   "
              f"{'yes' if within else 'no':>11s}")
    return 1 if misses else 0


def r8(base, root):
    otas = ("oa1", "oa2", "oa3")
    names = [f"i(v.xdut.x{ota}.{source})" for ota in otas for source in ("vtail", "vstage")] + ["v(vref)"]
    print("corner        temp (C)   vref (mV)   " + "   ".join(f"{ota.upper()} tail, stage (uA)" for ota in otas))
    for corner in CORNERS:
        for temp in (0, 50, 100):
            values = op_values(bias_probed(base), corner, temp, names, root / f"r8_{corner}_{temp}")
            if set(values) != set(names):
                raise StudyError(f"r8: {corner} at {temp} C printed {sorted(values)}")
            cells = [f"{abs(values[names[2 * k]]) * 1e6:7.4f}, {abs(values[names[2 * k + 1]]) * 1e6:7.4f}"
                     for k in range(len(otas))]
            print(f"{corner:13s} {temp:8d}   {values['v(vref)'] * 1e3:9.2f}   " +
                  "   ".join(f"{cell:20s}" for cell in cells))
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("study", choices=("t1", "r2", "r6", "r7", "r8"))
    parser.add_argument("--run", default="build/studies")
    args = parser.parse_args(argv)
    if not NETLIST.is_file():
        raise SystemExit(f"no {NETLIST}: run make views first")
    base = NETLIST.read_text()
    try:
        return {"t1": t1, "r2": r2, "r6": r6, "r7": r7, "r8": r8}[args.study](base, Path(args.run))
    except (StudyError, spice.SpiceError, sizing.SizingError) as error:
        raise SystemExit(f"{args.study}: {error}") from None


if __name__ == "__main__":
    sys.exit(main())

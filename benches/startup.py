#!/usr/bin/env python3
# ------------------------------------------------------------------
# startup.py: bandgap settling from each zero-current state
# ------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from arolay import flat, measure, probes, running  # noqa: E402

# OTA input offset sigma of the 40-sample Monte Carlo of the OTA alone
# (PYTHONPATH=. python benches/ota_run.py at commit 5e40d08: tt_mm,
# 50 C, 1.8 V, 0.6 uA bias, seed 1). Rerun it after every change to the OTA.
OTA_SIGMA_MV = 0.453
OFFSET_MV    = 3 * OTA_SIGMA_MV

WINDOW_US = 100
VREF_LOW  = 0.384
VREF_HIGH = 0.416
BAND      = 0.01
BELOW_VBE = 0.3
MINUTES   = 10

# The step limit sets the resolution of the settling time (0.2 us against
# the 50 us limit) and keeps at least 10 points on each 2 us edge of the
# OTA outputs. On the slow ramp VDD moves by 0.9 mV per step; at a 1 us
# step the slow ramp diverged at tt (VREF at -8e9 mV, with no error).
FAST_STEP = "200n"
SLOW_STEP = "500n"

# nets of the block description
CORE_GATE   = "g1"
VBE2_GATE   = "gs"
CORE_INPUTS = ("e1", "b", "e8")
CORE_PROBE  = "b"
VBE2_PROBE  = "v"
IB_NET      = "e1"
SAVED       = ("vref", "g1", "g4", "gs", "e1", "v")

# running state of every loop, as in the tc bench
RUNNING = running.state()

# gate line of the core's RB state, found per run by the gate servo
RB_GATE = "rb_gate"

# ngspice lines that void a run; singular-matrix warnings during gmin
# stepping are not among them
FAILED = re.compile(r"^\s*error|\berror:|timestep too small|aborted|iteration limit", re.IGNORECASE)

KITS = {
    "sky130A": {"nmos": re.compile(r"sky130_fd_pr__nfet_"), "pmos": re.compile(r"sky130_fd_pr__pfet_")},
}


class StartupError(ValueError):
    pass


# ---------------------------------------------------------------- cases
@dataclass
class Case:
    name:     str
    ramp_us:  float = 0                            # 0: full supply from t = 0
    max_step: str = FAST_STEP
    uic:      bool = False
    hold:     dict = field(default_factory=dict)   # .ic, held through the operating point
    guess:    dict = field(default_factory=dict)   # .nodeset
    offset:   tuple = None                         # (input probe's top net, volts on inp's gate)
    window_us: float = WINDOW_US


def cases():
    """The transient cases, in the order they run and print."""
    volts = OFFSET_MV / 1000
    rb = {**{net: f"{BELOW_VBE:g}" for net in CORE_INPUTS}, CORE_GATE: RB_GATE}
    vbe2 = {net: value for net, value in RUNNING.items() if net != VBE2_GATE}
    return [
        Case("ramp_1us", ramp_us=1, uic=True),
        Case("ramp_1ms", ramp_us=1000, max_step=SLOW_STEP, uic=True),
        Case("core_zero", hold={CORE_GATE: "{vdd}"}),
        Case("core_rb_plus", hold=rb, offset=(CORE_PROBE, volts)),
        Case("core_rb_minus", hold=rb, offset=(CORE_PROBE, -volts)),
        Case("vbe2_zero_plus", hold={VBE2_GATE: "0"}, guess=vbe2, offset=(VBE2_PROBE, volts)),
        Case("vbe2_zero_minus", hold={VBE2_GATE: "0"}, guess=vbe2, offset=(VBE2_PROBE, -volts)),
    ]


# The RB state as mismatch samples hold it at 0 C with the start-up device
# in place: IB flows only in the two RB, so e1, b and e8 sit at IB RB,
# about 0.56 V, with the core gate line where the mirror carries that
# current, and MS is off, with w and v following e1. e1, b, e8 and gs are
# held there through conductances of 1 uS, and the operating point starts
# from that state's values (the other nets from their running values).
# Where Newton's method finds no operating point there, the start-up has
# already moved the block off the state, and the held nets are set by .ic
# through the operating point instead. The conductances then fall to 10 fS
# over 1 ms, slowly against every loop, so a stable state stays. A sample
# whose VREF 1 ms after that lies outside 1% of its running VREF holds the
# state, and runs the slow ramp from zero state.
RB_HELD_V  = 0.56
# the core gate line's guess: 1.05 V below vdd, where the state kept by
# sample 2 at ss_cold_low and 0 C put it (g1 at 0.565 V at 1.62 V)
RB_GUESS   = {"v": "0.56", "w": "0.56", "e2": "0.65", "vref": "0.2", CORE_GATE: "{vdd-1.05}"}
RB_HOLD    = (-6, -14)
RB_RAMP_US = 1000
RB_WINDOW  = 2000
RB_STEP    = "5u"
RAMP_10MS = 10000
RAMP_10MS_WINDOW = 2000
RAMP_10MS_STEP = "5u"
# Newton's method from the running state's nodesets; a log that names a
# stepping method solved some other way
STEPPED = re.compile(r"gmin stepping|source stepping|transient op", re.IGNORECASE)


def rb_held():
    """The RB state held with the start-up device in place, and the
    values its operating point starts from."""
    hold = {**{net: f"{RB_HELD_V:g}" for net in CORE_INPUTS}, VBE2_GATE: "0"}
    guess = {**RUNNING, **RB_GUESS, **hold}
    return Case("rb_held", max_step=RB_STEP, hold=hold, guess=guess, window_us=RB_WINDOW)


def rb_ramp():
    """The slow ramp run on a sample that holds the RB state."""
    return Case("ramp_10ms", ramp_us=RAMP_10MS, max_step=RAMP_10MS_STEP, uic=True, window_us=RAMP_10MS_WINDOW)


def dc_states():
    """The zero-current states for the operating points without the
    start-up device: the nets that define each state are held, the others
    start from their running values."""
    volts = OFFSET_MV / 1000
    rb = {**{net: f"{BELOW_VBE:g}" for net in CORE_INPUTS}, CORE_GATE: RB_GATE}
    vbe2 = {net: value for net, value in RUNNING.items() if net != VBE2_GATE}
    return [
        Case("zero_core", hold={CORE_GATE: "{vdd}"}),
        Case("zero_rb_plus", hold=rb, offset=(CORE_PROBE, volts)),
        Case("zero_rb_minus", hold=rb, offset=(CORE_PROBE, -volts)),
        Case("zero_vbe2_plus", hold={VBE2_GATE: "0"}, guess=vbe2, offset=(VBE2_PROBE, volts)),
        Case("zero_vbe2_minus", hold={VBE2_GATE: "0"}, guess=vbe2, offset=(VBE2_PROBE, -volts)),
    ]


# ---------------------------------------------------------------- netlist
def kit_rules(kit):
    if kit not in KITS:
        raise StartupError(f"no start-up rules for kit {kit}")
    return KITS[kit]


def startup_device(devices, kit):
    """The start-up device: the NMOS whose drain is the core gate line and
    whose gate is no mirror's gate line."""
    rules = kit_rules(kit)
    mos = [device for device in devices if rules["nmos"].match(device.ref) or rules["pmos"].match(device.ref)]

    # mirror gate lines: a diode's gate, or a gate over drains on two nets
    drains, mirrors = {}, set()
    for device in mos:
        drain, gate = device.nets[0], device.nets[1]
        drains.setdefault(gate, set()).add(drain)
        if drain == gate:
            mirrors.add(gate)
    mirrors.update(gate for gate, nets in drains.items() if len(nets) > 1)

    found = [device for device in mos if rules["nmos"].match(device.ref)
             and device.nets[0] == CORE_GATE and device.nets[1] not in mirrors]
    if len(found) != 1:
        names = " ".join(device.name for device in found) or "none"
        raise StartupError(f"{len(found)} start-up devices found (NMOS, drain on {CORE_GATE}, gate on no mirror): "
                           f"{names}; exactly one is needed")
    return found[0]


def offset_source(inputs, top, volts):
    """The input probe on net top, and the source line that replaces it.

    The source's plus side is the amplifier's gate, so a positive offset
    raises inp's gate above the net.
    """
    found = [(device, inner) for device, net, inner in inputs if net == top]
    if len(found) != 1:
        raise StartupError(f"{len(found)} input probes on net {top}; exactly one is needed")
    device, inner = found[0]
    return device, f"voffset_{top} {inner} {top} dc {volts:.6g}"


def device_lines(devices, inputs, case, kit, removed=None, ib_net=None):
    """The flat device lines of one case: the offset source in place of
    its probe, the removed device left out, and a 0 V source into ib_net
    from every PMOS drain on it.

    Devices with every terminal on one net (array dummies) carry no
    current and are left out, which halves the run time.
    """
    replace = {}
    if case.offset:
        device, line = offset_source(inputs, *case.offset)
        replace[id(device)] = line
    pmos = kit_rules(kit)["pmos"]
    lines = []
    for device in devices:
        if device is removed or len(set(device.nets)) == 1:
            continue
        if id(device) in replace:
            lines.append(replace[id(device)])
        elif ib_net and pmos.match(device.ref) and device.nets[0] == ib_net:
            lines.append(flat.Device(device.name, [f"{ib_net}_ib", *device.nets[1:]], device.ref,
                                     device.params).line())
        else:
            lines.append(device.line())
    if ib_net:
        lines.append(f"vib {ib_net}_ib {ib_net} dc 0")
    return lines


def supplies(ports, ramp_us=0):
    if ramp_us:
        vdd = f"vtop_vdd vdd 0 pwl(0 0 {ramp_us:g}u {{vdd}})"
    else:
        vdd = "vtop_vdd vdd 0 dc {vdd}"
    known = {"vdd": vdd, "vss": "vtop_vss vss 0 dc 0"}
    missing = [port for port in ports if port not in known and port != "vref"]
    if missing:
        raise StartupError(f"the start-up bench knows no source for ports {missing}")
    return [known[port] for port in ports if port in known]


# The zero-state check holds each defining net through a conductance of
# 10^x S to its value and sweeps x from HOLD_FROM down to HOLD_TO, each
# point starting from the one before. A state that is an operating point
# without the start-up device stays to the last point, where the hold is
# far below any node's own conductance; one that is not leaves it on the
# way. A plain nodeset is no such test, because ngspice drops it whenever
# Newton's method needs gmin stepping, as it does in every zero state.
HOLD_FROM = -3
HOLD_TO   = -15
HOLD_STEP = 0.5


def settings(case, values, outputs, rb_gate=None):
    """Net values with the RB state's gate line filled in. A gate line set
    at its top net is set at its amplifier's side of the output probe too,
    because the probe would otherwise pull the line to the amplifier's
    output within nanoseconds."""
    values = dict(values)
    if RB_GATE in values.values():
        if rb_gate is None:
            raise StartupError(f"{case.name}: the RB state's gate line is not known")
        values = {net: (f"{{vdd-{rb_gate:.4f}}}" if value == RB_GATE else value) for net, value in values.items()}
    for _, top, inner in outputs:
        if top in values:
            values[inner] = values[top]
    return values


def release(case, outputs, rb_gate=None):
    """The conductances that hold a zero state's nets, its sweep, and the
    held nets."""
    if not case.hold:
        raise StartupError(f"{case.name}: a zero state holds no net")
    values = settings(case, case.hold, outputs, rb_gate)
    lines = ["vhold_log hold_log 0 dc 0"]
    for index, (net, value) in enumerate(values.items()):
        lines.append(f"bhold_{index} {net} 0 i = pow(10, v(hold_log)) * (v({net}) - {value})")
    sweep = f"dc vhold_log {HOLD_FROM} {HOLD_TO} {-HOLD_STEP:g}"
    return lines, sweep, set(values)


def states(case, outputs, rb_gate=None, held=()):
    """.ic and .nodeset lines; a net held otherwise gets neither."""
    lines, held = [], set(held)
    for command, values in ((".ic", case.hold), (".nodeset", case.guess)):
        values = {net: value for net, value in settings(case, values, outputs, rb_gate).items() if net not in held}
        if not values:
            continue
        if command == ".ic":
            held |= set(values)
        lines.append(command + " " + " ".join(f"v({net})={value}" for net, value in values.items()))
    return lines


# ---------------------------------------------------------------- decks
CONTROL = ["set wr_singlescale", "set wr_vecnames"]


def tran_deck(header, ports, devices, probes_found, case, kit, cell, rb_gate=None):
    outputs, inputs = probes_found
    stop = f"{case.ramp_us + case.window_us:g}u"
    run = f"tran {case.max_step} {stop} 0 {case.max_step}" + (" uic" if case.uic else "")
    return "\n".join([
        f"* start-up case {case.name} of {cell}",
        f".include {header}",
        ".options klu",
        *device_lines(devices, inputs, case, kit),
        *supplies(ports, case.ramp_us),
        "cload vref 0 1p",
        *states(case, outputs, rb_gate),
        ".control", *CONTROL,
        "save " + " ".join(SAVED),
        run,
        f"wrdata {case.name}.dat " + " ".join(f"v({net})" for net in SAVED),
        ".endc",
        ".end",
    ]) + "\n"


def op_deck(header, ports, devices, probes_found, state, removed, kit, cell, rb_gate):
    outputs, inputs = probes_found
    holds_, sweep, held = release(state, outputs, rb_gate)
    guesses = Case(state.name, guess=state.guess)
    return "\n".join([
        f"* zero state {state.name} of {cell} without its start-up device, hold released",
        f".include {header}",
        ".options klu",
        *device_lines(devices, inputs, state, kit, removed=removed, ib_net=IB_NET),
        *supplies(ports),
        "cload vref 0 1p",
        *holds_,
        *states(guesses, outputs, rb_gate, held),
        ".control", *CONTROL,
        sweep,
        f"wrdata {state.name}.dat " + " ".join([f"v({net})" for net in SAVED] + ["i(vib)"]),
        ".endc",
        ".end",
    ]) + "\n"


def release_deck(header, ports, devices, probes_found, state, kit, cell, forced=False, check=False):
    """A held state's operating point, then its hold conductances ramped
    down from 10^first to 10^last S over RB_RAMP_US, with every device in
    place. The operating point starts from the state's values as nodesets,
    or, forced, with the held nets set by .ic through it and released at
    t = 0 to the ramped hold. check solves the operating point alone, from
    the nodesets."""
    outputs, inputs = probes_found
    holds_, _, _ = release(state, outputs)
    first, last = RB_HOLD
    holds_[0] = f"vhold_log hold_log 0 pwl(0 {first:g} {RB_RAMP_US:g}u {last:g})"
    start = Case(state.name, hold=state.hold if forced else {}, guess=state.guess)
    if check:
        run = ["op", f"wrdata {state.name}_check.dat v(vref)"]
    else:
        run = [f"tran {state.max_step} {state.window_us:g}u 0 {state.max_step}",
               f"wrdata {state.name}.dat " + " ".join(f"v({net})" for net in SAVED)]
    how = "set by .ic" if forced else "from nodesets"
    return "\n".join([
        f"* state {state.name} of {cell} with its start-up device, {how}, hold ramped down",
        f".include {header}",
        ".options klu",
        *device_lines(devices, inputs, state, kit),
        *supplies(ports),
        "cload vref 0 1p",
        *holds_,
        *states(start, outputs),
        ".control", *CONTROL,
        *run,
        ".endc",
        ".end",
    ]) + "\n"


def newton_solved(folder, name):
    """Whether Newton's method alone solved the deck's operating point: a
    clean exit, a data row, and no stepping, transient operating point or
    error in the log. Any other outcome, a crash or a time-out among them,
    is a no."""
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        return False
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    if done.returncode != 0 or any(STEPPED.search(line) or FAILED.search(line) for line in log.splitlines()):
        return False
    try:
        return len(read_data(folder / f"{name}.dat", 1)) == 1
    except measure.MeasureError:
        return False


def gate_deck(header, ports, devices, kit, cell):
    """The core inputs held below VBE and the gate line servoed until the
    current into e1 is nil, so IB flows only in RB."""
    holds = [f"vhold_{net} {net} 0 dc {BELOW_VBE:g}" for net in CORE_INPUTS]
    return "\n".join([
        f"* gate line of the RB state of {cell}",
        f".include {header}",
        ".options klu",
        *device_lines(devices, [], Case("rb_gate"), kit),
        *supplies(ports),
        *holds,
        "vservo_top vdd servo dc 0.9",
        f"hservo servo {CORE_GATE} vhold_{IB_NET} -1e8",
        ".control", *CONTROL,
        "op",
        f"let vsg = v(vdd) - v({CORE_GATE})",
        f"wrdata rb_gate.dat vsg i(vhold_{IB_NET})",
        ".endc",
        ".end",
    ]) + "\n"


def running_deck(header, ports, devices, probes_found, kit, cell):
    """The operating point from the running state's nodesets."""
    outputs, inputs = probes_found
    return "\n".join([
        f"* running operating point of {cell}",
        f".include {header}",
        ".options klu",
        *device_lines(devices, inputs, Case("running"), kit),
        *supplies(ports),
        "cload vref 0 1p",
        *states(Case("running", guess=RUNNING), outputs),
        ".control", *CONTROL,
        "op",
        "wrdata running.dat " + " ".join(f"v({net})" for net in SAVED),
        ".endc",
        ".end",
    ]) + "\n"


# ---------------------------------------------------------------- results
def read_data(path, columns):
    """wrdata rows of a scale and the given number of vectors, as floats."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise measure.MeasureError(f"{path}: {error.strerror}") from None
    if len(lines) < 2:
        raise measure.MeasureError(f"{path}: no data")
    if len(lines[0].split()) != columns + 1:
        raise measure.MeasureError(f"{path}: header {lines[0]!r} does not name {columns + 1} columns")
    rows = []
    for line in lines[1:]:
        words = line.split()
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise measure.MeasureError(f"{path}: unparsed line {line!r}") from None
        if len(row) != columns + 1 or not all(math.isfinite(value) for value in row):
            raise measure.MeasureError(f"{path}: unparsed line {line!r}")
        rows.append(row)
    return rows


# a transient whose nets leave this range has diverged, although ngspice
# may report no error
DIVERGED_V = 10.0


def settling(rows, case):
    """settle_us and the final VREF of one case from its wrdata rows."""
    times = [row[0] * 1e6 for row in rows]
    vref = [row[1] for row in rows]
    if any(abs(value) > DIVERGED_V for row in rows for value in row[1:]):
        raise measure.MeasureError(f"{case.name}: a saved net leaves +-{DIVERGED_V:g} V, so the transient diverged")
    settled = measure.settle(times, vref, case.ramp_us, case.window_us, VREF_LOW, VREF_HIGH, BAND)
    return settled, vref[-1]


def gate_voltage(rows):
    """Source-gate voltage of the core mirror in the RB state."""
    if len(rows) != 1:
        raise measure.MeasureError(f"the gate servo gives {len(rows)} operating points, not one")
    vsg = rows[0][1]
    if not 0 < vsg < 1.4:
        raise measure.MeasureError(f"the gate servo settles at a source-gate voltage of {vsg:.3f} V")
    return vsg


def running_vref(rows, log):
    """VREF of the running operating point, which Newton's method must
    reach from the nodesets alone."""
    if len(rows) != 1:
        raise measure.MeasureError(f"the running operating point gives {len(rows)} rows, not one")
    for line in log.splitlines():
        if STEPPED.search(line):
            raise measure.MeasureError(f"the running operating point was not solved from its nodesets: {line.strip()!r}")
    vref = rows[0][1]
    if not 0 < vref < 1:
        raise measure.MeasureError(f"the running operating point has VREF at {vref:g} V")
    return vref


def deviation_pct(final, reference):
    """VREF at the window's end against the running VREF, in percent."""
    if not reference > 0:
        raise measure.MeasureError(f"the running VREF is {reference:g} V")
    return 100 * (final / reference - 1)


def holds(vref):
    """A zero state holds (1) where the operating point at the weakest hold
    is not the running one."""
    return 0 if VREF_LOW <= vref <= VREF_HIGH else 1


def departure(rows):
    """The hold (log10 of S) at the first point of the release sweep whose
    VREF lies in the running state's range, or None where none does. The
    sweep must fall from HOLD_FROM to HOLD_TO in HOLD_STEP."""
    points = round((HOLD_FROM - HOLD_TO) / HOLD_STEP) + 1
    if len(rows) != points:
        raise measure.MeasureError(f"the release sweep gives {len(rows)} points, not {points}")
    for index, row in enumerate(rows):
        if abs(row[0] - (HOLD_FROM - index * HOLD_STEP)) > 1e-6:
            raise measure.MeasureError(f"the release sweep's point {index} is at {row[0]:g}, "
                                       f"not {HOLD_FROM - index * HOLD_STEP:g}")
    for row in rows:
        if VREF_LOW <= row[1] <= VREF_HIGH:
            return row[0]
    return None


def ngspice(folder, name):
    """One batch run; raises with the reason when it fails."""
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True,
                              timeout=MINUTES * 60)
    except subprocess.TimeoutExpired:
        raise StartupError(f"ngspice ran past {MINUTES} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.out").write_text(log)
    if done.returncode != 0:
        raise StartupError(f"ngspice failed (exit {done.returncode}), see {folder / (name + '.out')}")
    for line in log.splitlines():
        if FAILED.search(line):
            raise StartupError(f"ngspice says {line.strip()!r}, see {folder / (name + '.out')}")
    return log


# ---------------------------------------------------------------- runs
def transients(header, ports, devices, found, kit, cell, folder, rb_gate, only):
    """Each case's settle_us; 2 when a run failed."""
    status = 0
    for case in cases():
        if only and case.name not in only:
            continue
        start = time.monotonic()
        try:
            settle, final, _ = run_case(header, ports, devices, found, case, kit, cell, folder, rb_gate)
        except (StartupError, measure.MeasureError) as error:
            print(f"startup {case.name}: {error}", file=sys.stderr, flush=True)
            status = 2
            continue
        print(f"startup {case.name}: final vref {1000 * final:.2f} mV, settled {settle:.2f} us after the ramp, "
              f"run {time.monotonic() - start:.0f} s")
        print(f"settle_us = {settle:.3f}", flush=True)
    return status


def zero_states(header, ports, devices, found, removed, kit, cell, folder, rb_gate, only):
    """Whether each zero state is an operating point without the start-up
    device; 2 when a run failed."""
    status = 0
    for state in dc_states():
        if only and state.name not in only:
            continue
        try:
            deck = op_deck(header, ports, devices, found, state, removed, kit, cell, rb_gate)
            (folder / f"{state.name}.sp").write_text(deck)
            ngspice(folder, state.name)
            rows = read_data(folder / f"{state.name}.dat", len(SAVED) + 1)
        except (StartupError, measure.MeasureError) as error:
            print(f"startup {state.name}: {error}", file=sys.stderr, flush=True)
            status = 2
            continue
        try:
            left = departure(rows)
        except measure.MeasureError as error:
            print(f"startup {state.name}: {error}", file=sys.stderr, flush=True)
            status = 2
            continue
        first = dict(zip(SAVED, rows[0][1:]))
        point = dict(zip(SAVED, rows[-1][1:]))
        where = "kept it to the last point" if left is None else f"left it at a hold of 1e{left:g} S"
        print(f"startup {state.name} without {removed.name}: held, vref {1000 * first['vref']:.2f} mV; "
              f"released, vref {1000 * point['vref']:.2f} mV, core current {1e6 * rows[-1][-1]:.4f} uA, "
              f"g1 {point['g1']:.3f} V, gs {point['gs']:.3f} V; the sweep {where}")
        print(f"{state.name}_holds = {holds(point['vref'])}", flush=True)
    return status


def run_case(header, ports, devices, found, case, kit, cell, folder, rb_gate=None):
    """settle_us, the final VREF and the wrdata rows of one transient case."""
    (folder / f"{case.name}.sp").write_text(tran_deck(header, ports, devices, found, case, kit, cell, rb_gate))
    ngspice(folder, case.name)
    rows = read_data(folder / f"{case.name}.dat", len(SAVED))
    settle, final = settling(rows, case)
    return settle, final, rows


def rb_state(header, ports, devices, found, kit, cell, folder):
    """VREF after the RB state's release with the start-up device in
    place, against the running VREF, and the slow ramp where the state
    holds; 2 when a run failed."""
    state = rb_held()
    try:
        (folder / "running.sp").write_text(running_deck(header, ports, devices, found, kit, cell))
        log = ngspice(folder, "running")
        reference = running_vref(read_data(folder / "running.dat", len(SAVED)), log)
        check = f"{state.name}_check"
        (folder / f"{check}.sp").write_text(release_deck(header, ports, devices, found, state, kit, cell,
                                                         check=True))
        forced = not newton_solved(folder, check)
        deck = release_deck(header, ports, devices, found, state, kit, cell, forced=forced)
        (folder / f"{state.name}.sp").write_text(deck)
        ngspice(folder, state.name)
        rows = read_data(folder / f"{state.name}.dat", len(SAVED))
        _, final = settling(rows, state)
        shift = deviation_pct(final, reference)
    except (StartupError, measure.MeasureError) as error:
        print(f"startup {state.name}: {error}", file=sys.stderr, flush=True)
        return 2
    end = dict(zip(SAVED, rows[-1][1:]))
    how = "not an operating point under the 1 uS hold, so set by .ic" if forced else "an operating point"
    print(f"startup {state.name}: running vref {1000 * reference:.2f} mV; the RB state ({how}) at e1 = b = e8 = "
          f"{RB_HELD_V:g} V and gs = 0 V, vref {1000 * rows[0][1]:.2f} mV; released over {RB_RAMP_US:g} us, "
          f"vref at {state.window_us:g} us {1000 * final:.2f} mV, "
          f"e1 {end['e1']:.3f} V, g1 {end['g1']:.3f} V, gs {end['gs']:.3f} V")
    print(f"rb_vref_dev_pct = {shift:.3f}", flush=True)
    if abs(shift) <= 100 * BAND:
        return 0

    case = rb_ramp()
    try:
        _, final, _ = run_case(header, ports, devices, found, case, kit, cell, folder)
    except (StartupError, measure.MeasureError) as error:
        print(f"startup {case.name}: {error}", file=sys.stderr, flush=True)
        return 2
    print(f"startup {case.name}: the sample holds the RB state; {case.window_us:g} us after the "
          f"{RAMP_10MS / 1000:g} ms ramp vref is {1000 * final:.2f} mV, "
          f"{deviation_pct(final, reference):+.2f}% from the running vref", flush=True)
    return 0


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description="start-up bench")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--dc", action="store_true", help="the zero-state operating points in place of the cases")
    mode.add_argument("--rb", action="store_true", help="the RB state released with the start-up device in place")
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR"))
    parser.add_argument("--only", help="these cases or zero states alone, with commas between them")
    args = parser.parse_args(argv)
    for name in ("netlist", "header", "dir"):
        if not getattr(args, name):
            parser.error(f"--{name} (or SIGNOFF_{name.upper()}) is needed")
    header = Path(args.header).resolve()
    folder = Path(args.dir)
    only = set(args.only.split(",")) if args.only else None

    try:
        kit_rules(args.kit)
        ports, devices = flat.flatten(flat.read(Path(args.netlist).read_text()), args.cell)
        found = probes.find(devices, args.kit)
        removed = startup_device(devices, args.kit) if args.dc else None
    except (OSError, flat.NetlistError, probes.ProbeError, StartupError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 2

    if args.rb:
        return rb_state(header, ports, devices, found, args.kit, args.cell, folder)

    # gate line of the RB state
    try:
        (folder / "rb_gate.sp").write_text(gate_deck(header, ports, devices, args.kit, args.cell))
        ngspice(folder, "rb_gate")
        rb_gate = gate_voltage(read_data(folder / "rb_gate.dat", 2))
    except (StartupError, measure.MeasureError) as error:
        print(f"startup rb_gate: {error}", file=sys.stderr)
        return 2
    print(f"startup rb_gate: the core mirror carries {BELOW_VBE} V / RB at a source-gate voltage of "
          f"{rb_gate:.4f} V", flush=True)

    if args.dc:
        return zero_states(header, ports, devices, found, removed, args.kit, args.cell, folder, rb_gate, only)
    return transients(header, ports, devices, found, args.kit, args.cell, folder, rb_gate, only)


if __name__ == "__main__":
    sys.exit(main())

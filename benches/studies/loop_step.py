#!/usr/bin/env python3
# ------------------------------------------------------------------
# loop_step.py: one loop's Tian margin against two other runs
# ------------------------------------------------------------------
#
# The loop bench's Tian margin of one loop is set beside the margin of the
# same loop broken at the same probe by an inductor, closed for DC, and
# driven through a capacitor (loading of the amplifier by the gate line
# is lost there), and beside the margin of a second-order loop with the
# same overshoot of a 1 mV step applied through the OTA's input probe.
#
#   python benches/studies/loop_step.py [--loop g4] [--corner tt] [--run build/studies/loop_step]

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import loop                                          # noqa: E402
from arolay import flat, measure, probes, spice      # noqa: E402
from arolay.kits import sky130 as kit                # noqa: E402

NETLIST = Path("build/sky130A/spice/bandgap.spice")
CORNERS = {"tt": ("tt", "typ", 1.8, 50), "ss_cold_low": ("ss", "high", 1.62, 0), "ff_hot_high": ("ff", "low", 1.98, 100)}

# loop: its OTA's input net, the node watched
LOOPS = {"g1": ("b", "b"), "g4": ("w", "w"), "gs": ("v", "v")}

STEP_MV    = 1.0
STEP_AT_US = 20.0
WINDOW_US  = 200.0


# ---------------------------------------------------------------- second order
def damping(overshoot):
    """Damping factor of a second-order step with this fractional overshoot."""
    if not 0 < overshoot < 1:
        raise measure.MeasureError(f"overshoot {overshoot:.4g} is outside 0 to 1: no second-order damping")
    k = math.log(overshoot)
    return -k / math.sqrt(math.pi ** 2 + k * k)


def margin_of(zeta):
    """Phase margin (deg) of the unity-feedback loop of a second-order system."""
    if zeta <= 0:
        raise measure.MeasureError("damping must be positive")
    root = math.sqrt(math.sqrt(1 + 4 * zeta ** 4) - 2 * zeta ** 2)
    return math.degrees(math.atan(2 * zeta / root))


def overshoot_of(times, values, step_at):
    """Fractional overshoot of the response after step_at, either sense."""
    before = [v for t, v in zip(times, values) if t < step_at]
    after = [v for t, v in zip(times, values) if t >= step_at]
    if len(before) < 2 or len(after) < 10:
        raise measure.MeasureError("step response: too few points before or after the step")
    start, final = before[-1], after[-1]
    change = final - start
    if change == 0:
        raise measure.MeasureError("step response: the node did not move")
    peak = max(after, key=lambda v: (v - start) / change)
    return (peak - final) / change


# ---------------------------------------------------------------- runs
def header(corner):
    process, passive, vdd, temp = CORNERS[corner]
    return "\n".join([*kit.models(spice.pdk_root(), process, passive, passive), f".temp {temp}", f".param vdd={vdd}"])


def tian_margin(ports, devices, corner, folder):
    loops, _ = probes.find(devices, "sky130A")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner) + "\n")
    text = loop.deck("header.spice", ports, devices, loops, "bandgap")
    spice.run(kit, text, folder, "loop")
    margins = {}
    for _, top, _ in loops:
        run1, run2 = loop.read_data(folder / f"{top}_v.dat"), loop.read_data(folder / f"{top}_i.dat")
        gains = [measure.tian(v1, i1, v2, i2) for (_, v1, i1), (_, v2, i2) in zip(run1, run2)]
        margins[top] = measure.phase_margin([row[0] for row in run1], gains)[0]
    return margins


def swapped(devices, probe, replacement):
    """Device lines with one probe replaced by the given lines."""
    lines = []
    for device in devices:
        lines += replacement if device is probe else [device.line()]
    return lines


def lc_margin(ports, devices, corner, name, folder):
    loops, _ = probes.find(devices, "sky130A")
    chosen = [item for item in loops if item[1] == name]
    if len(chosen) != 1:
        raise measure.MeasureError(f"{len(chosen)} output probes on net {name}")
    probe, top, inner = chosen[0]
    lines = swapped(devices, probe, [f"lbreak {inner} {top} 1e12", f"cbreak {top} inject 1", "vinject inject 0 dc 0 ac 1"])
    deck = (f"* loop {name} broken by an inductor and a capacitor\n{header(corner)}\n" + "\n".join(lines) + "\n"
            + "vtop_vdd vdd 0 dc {vdd}\nvtop_vss vss 0 dc 0\ncload vref 0 1p\n" + loop.nodesets("bandgap")
            + f".control\nset wr_singlescale\nset wr_vecnames\nac {loop.SWEEP}\nlet gain = -v({inner}) / v({top})\nwrdata lc.dat gain\n.endc\n")
    spice.run(kit, deck, folder, "lc")
    rows = [line.split() for line in (folder / "lc.dat").read_text().splitlines()[1:]]
    freqs = [float(row[0]) for row in rows]
    gains = [complex(float(row[1]), float(row[2])) for row in rows]
    return measure.phase_margin(freqs, gains)[0]


def step_overshoot(ports, devices, corner, name, folder):
    net, watched = LOOPS[name]
    _, inputs = probes.find(devices, "sky130A")
    chosen = [item for item in inputs if item[1] == net]
    if len(chosen) != 1:
        raise measure.MeasureError(f"{len(chosen)} input probes on net {net}")
    probe, top, inner = chosen[0]
    lines = swapped(devices, probe, [f"vstep {inner} {top} pwl 0 0 {STEP_AT_US}u 0 {STEP_AT_US + 0.01}u {STEP_MV}m"])
    stop = STEP_AT_US + WINDOW_US
    deck = (f"* step through the {net} input probe\n{header(corner)}\n" + "\n".join(lines) + "\n"
            + "vtop_vdd vdd 0 dc {vdd}\nvtop_vss vss 0 dc 0\ncload vref 0 1p\n" + loop.nodesets("bandgap")
            + f".control\nset wr_singlescale\nset wr_vecnames\ntran 20n {stop}u 0 50n\nwrdata step.dat v({watched})\n.endc\n")
    spice.run(kit, deck, folder, "step")
    rows = [line.split() for line in (folder / "step.dat").read_text().splitlines()[1:]]
    times = [float(row[0]) * 1e6 for row in rows]
    values = [float(row[1]) for row in rows]
    return overshoot_of(times, values, STEP_AT_US)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--loop", default="g4", choices=sorted(LOOPS))
    parser.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    parser.add_argument("--run", default="build/studies/loop_step")
    args = parser.parse_args(argv)
    root = Path(args.run) / args.corner
    ports, devices = flat.flatten(flat.read(NETLIST.read_text()), "bandgap")
    margins = tian_margin(ports, devices, args.corner, root / "tian")
    broken = lc_margin(ports, devices, args.corner, args.loop, root / "lc")
    overshoot = step_overshoot(ports, devices, args.corner, args.loop, root / "step")
    print(f"loop {args.loop} at {args.corner}")
    print(f"tian_pm_deg = {margins[args.loop]:.2f}")
    print(f"lc_pm_deg = {broken:.2f}")
    print(f"step_overshoot_pct = {100 * overshoot:.3f}")

    # a loop without overshoot has no second-order damping to fit
    if overshoot > 0:
        print(f"step_pm_deg = {margin_of(damping(overshoot)):.2f}")
    else:
        print("step_pm_deg: no overshoot, so no second-order fit")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ------------------------------------------------------------------
# test_loop_bench.py: Tian loop gain, phase margin and the loop bench
# ------------------------------------------------------------------

import cmath
import math
import subprocess
import sys
from pathlib import Path

import pytest

from arolay import block, flat, measure

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "studies"))

import loop        # noqa: E402
import loop_step   # noqa: E402

CATALOGUE = "designs/primitives/sky130A.toml"
BANDGAP   = "designs/bandgap/sky130A/bandgap.toml"


# ---------------------------------------------------------------- Tian probe
def probe_runs(gp, gq, a, b):
    """Both runs of a Tian probe on a loop of two nodes, solved by hand.

    Node p drives (conductance gp, current -a vq into p), node q loads it
    (conductance gq, current -b vp into q); the probe's voltage source has
    its plus side on q and the current source drives into q.
    """
    def solve(v, i):
        # unknowns vp, vq, j (current p to q through the source)
        m = [[-gp, -a, -1], [-b, -gq, 1], [-1, 1, 0]]
        rhs = [0, -i, v]
        det = lambda x: (x[0][0] * (x[1][1] * x[2][2] - x[1][2] * x[2][1]) - x[0][1] * (x[1][0] * x[2][2] - x[1][2] * x[2][0])
                         + x[0][2] * (x[1][0] * x[2][1] - x[1][1] * x[2][0]))
        d = det(m)
        cols = []
        for k in range(3):
            mk = [row[:] for row in m]
            for r in range(3):
                mk[r][k] = rhs[r]
            cols.append(det(mk) / d)
        vp, vq, j = cols
        return vq, -j
    return solve(1, 0), solve(0, 1)


def test_tian_gives_the_loop_gain_of_a_one_way_loop():
    (v1, i1), (v2, i2) = probe_runs(1.0, 3.0, 40.0, 0.0)
    assert measure.tian(v1, i1, v2, i2) == pytest.approx(10.0)


def test_tian_refuses_an_open_probe():
    with pytest.raises(measure.MeasureError):
        measure.tian(0, 0, 0, 0)


# ---------------------------------------------------------------- phase margin
def two_poles(a0, p1, p2, freqs):
    return [a0 / ((1 + 1j * f / p1) * (1 + 1j * f / p2)) for f in freqs]


def sweep(start=0.1, stop=1e9, per_decade=50):
    n = int(round(math.log10(stop / start) * per_decade))
    return [start * 10 ** (k / per_decade) for k in range(n + 1)]


def exact_margin(a0, p1, p2):
    lo, hi = 1e-3, 1e12
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if abs(two_poles(a0, p1, p2, [mid])[0]) > 1 else (lo, mid)
    return 180 + math.degrees(cmath.phase(two_poles(a0, p1, p2, [lo])[0]))


@pytest.mark.parametrize("p2", [1e4, 1e5, 1e6])
def test_margin_of_two_poles(p2):
    freqs = sweep()
    margin, crossing = measure.phase_margin(freqs, two_poles(1e5, 1.0, p2, freqs))
    assert margin == pytest.approx(exact_margin(1e5, 1.0, p2), abs=0.2)
    assert 1e3 < crossing < 1e6


def second_pole_for(margin):
    lo, hi = 1e2, 1e8
    for _ in range(100):
        mid = math.sqrt(lo * hi)
        lo, hi = (mid, hi) if exact_margin(1e5, 1.0, mid) < margin else (lo, mid)
    return lo


def test_margin_just_inside_and_outside_55_degrees():
    freqs = sweep(per_decade=100)
    low = measure.phase_margin(freqs, two_poles(1e5, 1.0, second_pole_for(54.8), freqs))[0]
    high = measure.phase_margin(freqs, two_poles(1e5, 1.0, second_pole_for(55.2), freqs))[0]
    assert low < 55 < high


def shaped(freqs, crossings):
    """Gain of magnitude 10 at the ends' outside and dips below one at each (f1, f2, phase)."""
    gains = []
    for f in freqs:
        magnitude, phase = 10.0, -10.0
        for f1, f2, at in crossings:
            if f1 <= f <= f2:
                magnitude, phase = 0.1, at
        if f > crossings[-1][1]:
            magnitude = 0.1
        gains.append(cmath.rect(magnitude, math.radians(phase)))
    return gains


@pytest.mark.parametrize("first, second", [(-150.0, -100.0), (-100.0, -150.0)])
def test_least_margin_over_crossings_in_either_order(first, second):
    freqs = sweep(1.0, 1e6, 10)
    gains = shaped(freqs, [(1e2, 1e3, first), (1e4, 1e6, second)])
    # each crossing interpolates between -10 deg and its own phase
    margin, crossing = measure.phase_margin(freqs, gains)
    assert margin == pytest.approx(180 + (-10 + min(first, second)) / 2, abs=0.5)
    assert crossing < 1e2


@pytest.mark.parametrize("gains, message", [
    ([-1e5 / (1 + 1j * f) for f in sweep()], "not a negative-feedback loop"),
    ([0.5 / (1 + 1j * f) for f in sweep()], "not above one"),
    ([1e5 + 0j for f in sweep()], "stays above one"),
])
def test_margin_refuses(gains, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.phase_margin(sweep(), gains)


def test_margin_refuses_garbled_sweeps():
    with pytest.raises(measure.MeasureError, match="unequal"):
        measure.phase_margin([1, 2, 3], [10, 1])
    with pytest.raises(measure.MeasureError, match="not rising"):
        measure.phase_margin([1, 3, 2], [10, 5, 1])


# ---------------------------------------------------------------- loop bench
def bandgap_netlist(folder, drop=None):
    text = block.spice(block.read(BANDGAP), CATALOGUE)
    if drop is None:
        path = folder / "bandgap.spice"
        path.write_text(text)
        return path
    ports, devices = flat.flatten(flat.read(text), "bandgap")
    kept = [d for d in devices if d.name != drop]
    assert len(kept) == len(devices) - 1
    path = folder / "flat.spice"
    path.write_text(flat.subckt("bandgap", ports, kept))
    return path


def test_loop_bench_fails_without_one_output_probe(tmp_path, capsys):
    netlist = bandgap_netlist(tmp_path, drop="xoa3.xrout.xu")
    code = loop.main(["--kit", "sky130A", "--cell", "bandgap", "--netlist", str(netlist),
                      "--header", str(tmp_path / "none.spice"), "--dir", str(tmp_path)])
    assert code != 0
    assert "2 output probes found (g1 g4)" in capsys.readouterr().err


def test_loop_bench_fails_on_a_missing_netlist(tmp_path):
    assert loop.main(["--kit", "sky130A", "--cell", "bandgap", "--netlist", str(tmp_path / "none.spice"),
                      "--header", "h", "--dir", str(tmp_path)]) != 0


def test_loop_bench_fails_for_an_unknown_kit(tmp_path):
    netlist = bandgap_netlist(tmp_path)
    assert loop.main(["--kit", "nokit", "--cell", "bandgap", "--netlist", str(netlist),
                      "--header", "h", "--dir", str(tmp_path)]) != 0


def test_loop_bench_finds_the_three_loops_of_the_bandgap(tmp_path):
    netlist = bandgap_netlist(tmp_path)
    ports, devices = flat.flatten(flat.read(netlist.read_text()), "bandgap")
    from arolay import probes
    outputs, inputs = probes.find(devices, "sky130A")
    assert sorted(top for _, top, _ in outputs) == ["g1", "g4", "gs"]
    assert sorted(top for _, top, _ in inputs) == ["b", "v", "w"]


# ---------------------------------------------------------------- second simulation
def test_second_order_relations():
    # damping 0.5: 16.3% overshoot and 51.8 deg
    assert loop_step.damping(0.16303) == pytest.approx(0.5, abs=1e-3)
    assert loop_step.margin_of(0.5) == pytest.approx(51.83, abs=0.05)
    assert loop_step.margin_of(1 / math.sqrt(2)) == pytest.approx(65.53, abs=0.05)
    with pytest.raises(measure.MeasureError):
        loop_step.damping(0.0)
    with pytest.raises(measure.MeasureError):
        loop_step.damping(1.2)


@pytest.mark.parametrize("sense", [1, -1])
def test_overshoot_in_either_sense(sense):
    times = [k * 0.1 for k in range(400)]
    zeta, wn = 0.5, 1.0
    wd = wn * math.sqrt(1 - zeta ** 2)
    def response(t):
        if t < 5:
            return 0.0
        t -= 5
        return sense * (1 - math.exp(-zeta * wn * t) * (math.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * math.sin(wd * t)))
    values = [response(t) for t in times]
    assert loop_step.overshoot_of(times, values, 5) == pytest.approx(0.163, abs=0.003)


def test_lc_break_agrees_with_tian_on_the_vbe1_loop(tmp_path):
    """The VBE1 loop (g4), the least margin, at tt: the inductor-capacitor break within 5 deg of the Tian margin."""
    netlist = bandgap_netlist(tmp_path)
    ports, devices = flat.flatten(flat.read(netlist.read_text()), "bandgap")
    tian = loop_step.tian_margin(ports, devices, "tt", tmp_path / "tian")["g4"]
    broken = loop_step.lc_margin(ports, devices, "tt", "g4", tmp_path / "lc")
    assert abs(tian - broken) < 5
    assert 55 < tian < 90

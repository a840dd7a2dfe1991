# ------------------------------------------------------------------
# test_tc_bench.py: the tc bench's figures against the sweep by hand
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from arolay import spice
from arolay.kits import sky130
from standins import running_taps

# A stand-in for the bandgap whose VREF rises with temperature through one
# resistor's tc1; the nodes that the bench sets are resistive taps of it.
STAND_IN = running_taps()[0] + """
.subckt bandgap vdd vss vref
r1 vdd vref 3.5k
r2 vref vss 1k tc1=2e-3
rn vdd vss 1meg
""" + running_taps()[1] + """.ends bandgap
"""


def run_bench(tmp_path):
    deck = Path("benches/tc.sp").read_text()
    deck = deck.replace("\n", "\n.param vdd=1.8\n", 1)
    deck = deck.replace(".control", STAND_IN + "\n.control\n", 1)
    deck = deck.replace(".endc", "print v(vref)\n.endc")
    return spice.run(sky130, deck, tmp_path)


def test_tc_ppm_by_hand(tmp_path):
    out = run_bench(tmp_path)
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(vref_mv|tc_ppm|idd_ua) = (\S+)", out, re.M)}
    points = [float(v) for v in re.findall(r"^\d+\s+\S+\s+(\S+)\s*$", out, re.M)]
    assert len(points) == 51
    v50 = points[25]
    by_hand = (max(points) - min(points)) / (v50 * 100) * 1e6
    assert figures["vref_mv"] == pytest.approx(1000 * v50, rel=1e-6)
    assert figures["tc_ppm"] == pytest.approx(by_hand, rel=1e-6)

    # analytic: VREF = 1.8 R2 / (R1 + R2), R2 = 1k (1 + 2e-3 (T - 27))
    def vref(t):
        r2 = 1e3 * (1 + 2e-3 * (t - 27))
        return 1.8 * r2 / (3.5e3 + r2)
    analytic = (vref(100) - vref(0)) / (vref(50) * 100) * 1e6
    assert figures["tc_ppm"] == pytest.approx(analytic, rel=1e-4)
    assert figures["idd_ua"] == pytest.approx(1e6 * max(1.8 / (3.5e3 + 1e3 * (1 + 2e-3 * (t - 27))) + 1.8e-6
                                                       for t in range(0, 101, 2)), rel=1e-3)

# ------------------------------------------------------------------
# test_psrr_noise_bench.py: psrr and noise decks on a divider
# ------------------------------------------------------------------

import math
import re
from pathlib import Path

import pytest

from arolay import spice
from arolay.kits import sky130
from standins import running_taps

BOLTZMANN = 1.380649e-23
KELVIN    = 300.15
R2        = 1e3

# A stand-in for the bandgap: VREF is a divider of the supply, and the
# nodes that the benches set are resistive taps to vss.
TAP_CELL, TAPS = running_taps()


def stand_in(vref):
    r1 = R2 * (1.8 / vref - 1)
    return f"{TAP_CELL}.subckt bandgap vdd vss vref\nr1 vdd vref {r1:.9g}\nr2 vref vss {R2:g}\n{TAPS}.ends bandgap\n", r1


def run_bench(name, vref, folder):
    title, body = Path(f"benches/{name}.sp").read_text().split("\n", 1)
    cell, r1 = stand_in(vref)
    deck = "\n".join([title, ".param vdd=1.8", ".temp 27", cell, body])
    out = spice.run(sky130, deck, folder)
    figures = {m.group(1): float(m.group(2)) for m in re.finditer(r"^(\w+)\s+=\s+(\S+)", out, re.M)}
    return figures, r1


# ---------------------------------------------------------------- figures by hand
def test_psrr_of_a_divider(tmp_path):
    figures, _ = run_bench("psrr", 0.4, tmp_path)
    by_hand = 20 * math.log10(1.8 / 0.4)
    for name in ("psrr_dc_db", "psrr_1k_db", "psrr_100k_db"):
        assert figures[name] == pytest.approx(by_hand, abs=1e-3)
    assert figures["vref_op_mv"] == pytest.approx(400, abs=1e-3)


def test_noise_of_a_divider(tmp_path):
    figures, r1 = run_bench("noise", 0.4, tmp_path)
    density = math.sqrt(4 * BOLTZMANN * KELVIN * r1 * R2 / (r1 + R2))
    assert figures["noise_nv_rthz"] == pytest.approx(1e9 * density, rel=1e-3)
    assert figures["noise_uv"] == pytest.approx(1e6 * density * math.sqrt(10 - 0.1), rel=1e-3)


# ---------------------------------------------------------------- running state
@pytest.mark.parametrize("name", ["psrr", "noise"])
@pytest.mark.parametrize("vref", [0.3841, 0.4159])
def test_vref_inside_the_band_runs(name, vref, tmp_path):
    figures, _ = run_bench(name, vref, tmp_path)
    assert figures["vref_op_mv"] == pytest.approx(1000 * vref, abs=1e-3)


@pytest.mark.parametrize("name", ["psrr", "noise"])
@pytest.mark.parametrize("vref", [0.3839, 0.4161, 0.001])
def test_vref_outside_the_band_fails(name, vref, tmp_path):
    with pytest.raises(spice.SpiceError) as error:
        run_bench(name, vref, tmp_path)
    assert "outside 384 to 416 mV" in error.value.output

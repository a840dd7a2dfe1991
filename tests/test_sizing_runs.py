# ------------------------------------------------------------------
# test_sizing_runs.py: sizing against its own ngspice runs
# ------------------------------------------------------------------

import subprocess
import sys
import tomllib

import pytest

from arolay import kits, sizing, spice

COMMITTED = "designs/bandgap/{kit}/sizing.toml"


COEFFICIENTS = {"pairs": 1, "seed": 1, "resistor": {"ar": 6.9}, "ota": {"avt": 10.8},
                "mirror": {"avt": 8.3, "gm_id": 9.95}, "bjt": {"sigma_pair_mv": 0.1}}
SCALE = 2 * sizing.SCALE_TOLERANCE


@pytest.fixture(scope="module")
def sky130(tmp_path_factory):
    folder = tmp_path_factory.mktemp("sizing")
    return sizing.size("sky130A", 0.4, 1e-6, folder, COEFFICIENTS), folder


def load(kit):
    with open(COMMITTED.format(kit=kit), "rb") as handle:
        return tomllib.load(handle)


# ---------------------------------------------------------------- resistor temperature coefficients
@pytest.mark.parametrize("kit_name, model, low, high", [
    ("sky130A", "sky130_fd_pr__res_xhigh_po", -1e-5, 1e-5),
    ("sky130A", "sky130_fd_pr__res_high_po", 4.5e-4, 6.5e-4),
    ("ihp-sg13g2", "rppd", 1.2e-4, 2.4e-4),
])
def test_which_resistors_keep_their_tc(kit_name, model, low, high, tmp_path):
    """ngspice drops the tc of res_xhigh_po, whose body is an expression, and keeps the others'."""
    kit = kits.load(kit_name)
    lines = sizing.resistor_lines(sizing.resistor_runs(kit, kit.models(spice.pdk_root()), tmp_path))
    tcs = [line.tc for (name, _), line in lines.items() if name == model]
    assert tcs and all(low < tc < high for tc in tcs), tcs


# ---------------------------------------------------------------- design run
def test_residue_within_1ppm_of_separate_sweep(sky130, tmp_path):
    """The reported box TC against a 1 C sweep of the same design, not used by the sizing."""
    d, _ = sky130
    a1, a2, tc = d["minmax"]
    kit = d["kit"]
    rp_len, rb_len = d["rp"][1], d["rb"][1]
    gain = d["mirror"][1] / d["mirror"][0]
    temps = sizing.temperatures(1)
    sweep = sizing.run_core(kit, kit.models(spice.pdk_root()), tmp_path, rp_len, rb_len, gain, d["units"], temps)
    separate = sizing.box_tc_ppm(sizing.vref_curve(a1, a2, sweep.vbe1, sweep.vbe2), temps, 0.4)
    assert abs(separate - tc) < 1.0


def test_drawn_coefficients_tc_within_1ppm_of_separate_sweep(sky130, tmp_path):
    """The box TC of the drawn counts' a1 and a2 against a 1 C sweep of the same design."""
    d, _ = sky130
    figures = sizing.numbers(d, COEFFICIENTS)
    drawn = figures["drawn"]
    kit = d["kit"]
    gain = d["mirror"][1] / d["mirror"][0]
    temps = sizing.temperatures(1)
    sweep = sizing.run_core(kit, kit.models(spice.pdk_root()), tmp_path, d["rp"][1], d["rb"][1], gain, d["units"],
                            temps)
    curve = sizing.vref_curve(drawn["a1"], drawn["a2"], sweep.vbe1, sweep.vbe2)
    assert abs(sizing.box_tc_ppm(curve, temps, drawn["vref_v"]) - drawn["box_tc_ppm"]) < 1.0
    assert drawn["vref_v"] == pytest.approx(0.4, rel=SCALE)


def test_bias_exponents_of_the_schematic_sources(sky130):
    d, _ = sky130
    assert 0.7 < d["q1"].m < 0.95          # PTAT through res_high_po
    assert abs(d["q2"].m) < 0.05           # Banba branch made flat


def test_fit_meets_its_own_runs(sky130):
    d, _ = sky130
    for name in ("vbe1", "vbe2"):
        miss, _ = d["fit_miss"][name]
        assert abs(miss) < 100e-6


def test_core_gain_by_hand(sky130):
    """1 mV of OA1 offset moves IPTAT by 1/58 and VBE1 by VT of that; Q2 follows IB."""
    d, _ = sky130
    a1, a2, _ = d["minmax"]
    final, r = d["final"], d["final"].at(50.0)
    vt = sizing.K_Q * sizing.T_R
    dptat = 1e-3 / (final.iq1[r] * d["rp"][0])
    share = final.iq1[r] / final.ib[r]
    hand = (a1 * vt * dptat + a2 * vt * dptat * share) / 1e-3
    assert d["core_gain"] == pytest.approx(hand, rel=0.05)


def test_cascode_bias_branch_by_hand(sky130):
    """Ten res_xhigh_po units and the VSG of mgc across the supply: the chain current from the kit's own unit."""
    d, _ = sky130
    table = d["table"]
    model = d["kit"].RATIO_RESISTOR
    unit = sizing.unit_ohms(table, model, 0.35, 32.0, 50.0)
    current = d["branches"]["tt_50"]["cascode_bias"]
    vsg = 1.8 - 10 * unit * current
    assert 0.3 < vsg < 0.8


def test_ota_bias_follows_the_gate_line(sky130):
    """Three OTAs of three pfet_w2l2 units each on the core gate line, below the core's own copy of IB."""
    d, _ = sky130
    branches = d["branches"]["tt_50"]
    final = d["final"]
    ib = final.ib[final.at(50.0)]
    assert 0 < branches["otas"] < 9 * ib / 3 / 2
    assert 0.3 < 1.8 - branches["gate_v"] < 1.5


# ---------------------------------------------------------------- committed output
@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_committed_sizing_is_generated(kit_name):
    data = load(kit_name)
    with open(COMMITTED.format(kit=kit_name)) as handle:
        head = handle.read(600)
    assert f"Generated by `arolay size --kit {kit_name}" in head
    assert data["run"]["simulator"].startswith("ngspice-")
    assert data["solution"]["minmax"]["used"]
    assert sorted(data["resistors"]) == sorted(["R1", "R2", "ROUT", "RP", "RB"])
    for name in data["resistors"]:
        assert data["resistors"][name]["w_um"] > 0 and data["resistors"][name]["l_um"] > 0
    assert not any("i2_copy" in key or "R2p" in key for key in data["mismatch"])
    assert data["mismatch"]["total_mv"] == pytest.approx(sizing.TARGET_MV)


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_committed_sizing_equals_a_fresh_run(kit_name, tmp_path):
    done = subprocess.run([sys.executable, "-m", "arolay", "size", "--kit", kit_name, "--vref", "0.4",
                           "--current", "1u", "--out", str(tmp_path), "--run", str(tmp_path / "run")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    fresh = tomllib.loads((tmp_path / kit_name / "sizing.toml").read_text())
    committed = load(kit_name)
    fresh["run"].pop("folder")
    committed["run"].pop("folder")
    assert fresh == committed


def test_size_refuses_unknown_kit(tmp_path):
    done = subprocess.run([sys.executable, "-m", "arolay", "size", "--kit", "nokit", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 2
    assert "sky130A" in done.stderr and "ihp-sg13g2" in done.stderr
    assert not any(tmp_path.iterdir())

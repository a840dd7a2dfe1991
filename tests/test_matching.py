# ------------------------------------------------------------------
# test_matching.py: spread, coefficients, refusals and one sky130A run
# ------------------------------------------------------------------

import math

import pytest

from arolay import kits, matching
from arolay.matching import MatchingError, coefficient, readings, sigma

NAMES = ["ota_1_a", "ota_1_b"]


# ---------------------------------------------------------------- statistics
def test_sigma_by_hand():
    # mean 2.5, squares 2.25 + 0.25 + 0.25 + 2.25 = 5, over n - 1 = 3
    assert sigma([1.0, 2.0, 3.0, 4.0]) == pytest.approx(math.sqrt(5 / 3), rel=1e-12)


def test_sigma_one_value_refused_two_accepted():
    with pytest.raises(MatchingError):
        sigma([1.0])
    assert sigma([1.0, 2.0]) == pytest.approx(math.sqrt(0.5), rel=1e-12)


def test_coefficient_by_hand():
    assert coefficient(0.5, 2.0, 100.0) == pytest.approx(0.5 * math.sqrt(200), rel=1e-12)
    assert coefficient(2.5, 4.0, 4.0) == pytest.approx(10.0, rel=1e-12)


def test_zero_sigma_refused():
    with pytest.raises(MatchingError):
        coefficient(sigma([0.7, 0.7, 0.7]), 4.0, 4.0)


def test_solver_noise_refused_mismatch_accepted():
    with pytest.raises(MatchingError):
        matching.above_noise("mirror", 4.6e-8, matching.NOISE_MV)
    assert matching.above_noise("bjt", 0.09, matching.NOISE_MV) == 0.09


def test_flat_gm_step_refused():
    with pytest.raises(MatchingError):
        matching.gm_over_id({"gm_up": 0.6, "gm_down": 0.6}, "0")


# ---------------------------------------------------------------- printed values
def test_all_printed_values_read():
    row = readings("sample = 1\nota_1_a = 5.1e-01\nota_1_b = 5.2e-01\n", NAMES)
    assert row == {"ota_1_a": 0.51, "ota_1_b": 0.52}


@pytest.mark.parametrize("output", [
    "sample = 1\nota_1_a = 5.1e-01\n",
    "sample = 1\nota_1_a = 5.1e-01\nota_1_b = 5.2e-0x\n",
    "sample = 1\nota_1_a = 5.1e-01\nota_1_b = nan\n",
    "ota_1_a = 5.1e-01\nota_1_b = 5.2e-01\n",
])
def test_missing_or_garbled_value_refused(output):
    with pytest.raises(MatchingError):
        readings(output, NAMES)


# ---------------------------------------------------------------- refusals before a run
def test_one_pair_refused(tmp_path):
    with pytest.raises(MatchingError):
        matching.coefficients(kits.load("sky130A"), tmp_path, pairs=1)
    assert list(tmp_path.iterdir()) == []


def test_unknown_kit_refused(tmp_path):
    with pytest.raises(kits.KitError):
        matching.coefficients("nokit", tmp_path)


# ---------------------------------------------------------------- one sky130A run
def test_sky130_run_gives_every_figure(tmp_path):
    result = matching.coefficients(kits.load("sky130A"), tmp_path, pairs=20, seed=1)
    assert set(result) == {"resistor", "ota", "mirror", "bjt", "pairs", "seed"}
    assert (result["pairs"], result["seed"]) == (20, 1)

    figures = {
        "resistor": ("w_um", "l_um", "sigma_pct", "ar"),
        "ota":      ("w_um", "l_um", "sigma_mv", "avt"),
        "mirror":   ("w_um", "l_um", "sigma_mv", "avt", "gm_id"),
        "bjt":      ("sigma_pair_mv",),
    }
    for part, names in figures.items():
        assert set(result[part]) == {"model", *names}, part
        for name in names:
            value = result[part][name]
            assert math.isfinite(value) and value > 0, f"{part} {name} = {value}"

    assert result["resistor"]["model"] == "sky130_fd_pr__res_xhigh_po"
    assert result["ota"]["model"] == "sky130_fd_pr__pfet_01v8_lvt"
    assert result["mirror"]["model"] == "sky130_fd_pr__pfet_01v8"
    assert result["bjt"]["model"] == "sky130_fd_pr__pnp_05v5_W3p40L3p40"

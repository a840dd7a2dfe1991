# ------------------------------------------------------------------
# test_bandgap_budget.py: recorded supply current against the budget
# ------------------------------------------------------------------

import tomllib

import pytest

from arolay import sizing

# idd_ua of `signoff sim signoff/bandgap_sky130.toml tc --schematic`
# after `make views`, at commit 1c63b18 (the largest of the 0 to 100 C
# sweep at each corner)
RECORDED_UA = {"tt": 10.0844, "ff_hot_high": 11.8112}
BUDGET      = {"tt": "tt_50", "ff_hot_high": "corner_0"}
AGREEMENT   = 0.05


def budget(condition):
    with open("designs/bandgap/sky130A/sizing.toml", "rb") as handle:
        return tomllib.load(handle)["supply"][condition]


@pytest.mark.parametrize("condition", ["tt_50", "corner_0"])
def test_budget_total_is_its_branches(condition):
    table = budget(condition)
    parts = [v for k, v in table.items() if k.endswith("_ua") and k != "total_ua"]
    assert len(parts) == 7
    assert sum(parts) == pytest.approx(table["total_ua"], rel=1e-9)


@pytest.mark.parametrize("corner", ["tt", "ff_hot_high"])
def test_recorded_current_against_the_budget(corner):
    table = budget(BUDGET[corner])
    assert table["corner"] == corner
    assert RECORDED_UA[corner] == pytest.approx(table["total_ua"], rel=AGREEMENT)
    assert RECORDED_UA[corner] < 25


def test_budget_function_by_hand():
    # M4 = VBE1/R1 + (VBE1 - VBE2)/R2 with round numbers: 0.5 + 0.5 uA
    branches = sizing.supply_current(core=2e-6, q2_bias=0.5e-6, vbe1=0.6, vbe2=0.5, r1=1.2e6, r2=200e3, k=1,
                                     otas=1.8e-6, cascode_bias=0.5e-6, startup=0.3e-6)
    assert branches["m4"] == pytest.approx(1e-6)
    assert branches["total"] == pytest.approx(2e-6 + 0.5e-6 + 2e-6 + 1.8e-6 + 0.5e-6 + 0.3e-6)

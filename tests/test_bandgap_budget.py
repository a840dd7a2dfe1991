# ------------------------------------------------------------------
# test_bandgap_budget.py: recorded supply current against the budget
# ------------------------------------------------------------------

import tomllib

import pytest

from arolay import sizing

# idd_ua of `signoff sim signoff/bandgap_sky130.toml tc --schematic
# --samples 0` at ff_hot_high, the largest of the 0 to 100 C sweep
# (Bandgap on sky130A: schematic, section 2)
RECORDED_FF_HOT_HIGH_UA = 17.391


def budget():
    with open("designs/bandgap/sky130A/sizing.toml", "rb") as handle:
        return tomllib.load(handle)["supply"]["corner_0"]


def test_budget_total_is_its_branches():
    table = budget()
    parts = [v for k, v in table.items() if k.endswith("_ua") and k != "total_ua"]
    assert sum(parts) == pytest.approx(table["total_ua"], rel=1e-9)


def test_recorded_current_against_the_budget():
    # The budget books 4.5 uA for the OTAs and no cascode bias branch; the
    # schematic's OTAs run below their share and the cascode bias adds
    # about 1.2 uA, so the two agree to 10%, not better.
    table = budget()
    assert RECORDED_FF_HOT_HIGH_UA == pytest.approx(table["total_ua"], rel=0.10)
    assert RECORDED_FF_HOT_HIGH_UA < 25


def test_budget_function_by_hand():
    # M4 = a1 VBE1 / (k ROUT) - |a2| VBE2 / (k ROUT) with round numbers
    branches = sizing.supply_current(ib=1e-6, iq2=0.5e-6, vbe1=0.6, vbe2=0.5, vref=0.4, a1=2.0, a2=-1.5,
                                     rout=400e3, k=1, n=4, ota=4.5e-6, startup=0.2e-6)
    assert branches["m4"] == pytest.approx(0.6 * 2 / 400e3 - 0.5 * 1.5 / 400e3)
    assert branches["total"] == pytest.approx(2e-6 + 0.5e-6 + 1.875e-6 / 4 + 1.875e-6 + 2 * 1.125e-6 + 4.7e-6)

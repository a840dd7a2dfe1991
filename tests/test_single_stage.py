# ------------------------------------------------------------------
# test_single_stage.py: the single-stage study's variant netlist
# ------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "studies"))

import single_stage   # noqa: E402

DRAWN = """.subckt unit a b
r1 a b 1k
.ends unit
.subckt ota vdd vss inp inn out pbias
r1 inp inn 1k
.ends ota
.subckt bandgap vdd vss vref
xoa vdd vss a b c d ota
.ends bandgap
"""

STUDY = """.subckt ota vdd vss inp inn out pbias pcasc
r1 inp inn 1k
.ends ota
.subckt bandgap vdd vss vref
c1 vdd a {c_a}
r1 a b {r_b}
.ends bandgap
"""


# ---------------------------------------------------------------- variant
def test_variant_replaces_subcircuits_and_writes_values():
    text = single_stage.variant(DRAWN, STUDY, {"c_a": 8e-12, "r_b": 530e3})
    assert text.count(".subckt ota ") == 1 and "pcasc" in text
    assert text.count(".subckt bandgap ") == 1 and "xoa vdd vss a b c d ota" not in text
    assert ".subckt unit a b" in text
    assert "c1 vdd a 8e-12" in text and "r1 a b 530000" in text


def test_variant_refuses_a_missing_drawn_subcircuit():
    with pytest.raises(SystemExit, match="0 subcircuits named ota"):
        single_stage.variant(DRAWN.replace("ota", "amp"), STUDY, {"c_a": 1e-12, "r_b": 1e3})


def test_variant_refuses_a_value_used_twice_or_never():
    with pytest.raises(SystemExit, match=r"\{c_a\} 2 times"):
        single_stage.variant(DRAWN, STUDY + "c2 vdd b {c_a}\n", {"c_a": 1e-12, "r_b": 1e3})
    with pytest.raises(SystemExit, match=r"\{c_x\} 0 times"):
        single_stage.variant(DRAWN, STUDY, {"c_a": 1e-12, "r_b": 1e3, "c_x": 1e-12})


def test_variant_refuses_an_unset_value():
    with pytest.raises(SystemExit, match=r"leaves \{r_b\} unset"):
        single_stage.variant(DRAWN, STUDY, {"c_a": 1e-12})


def test_study_sets_every_value_of_its_netlist():
    study = single_stage.VARIANT.read_text()
    for values in single_stage.COMPENSATIONS.values():
        text = single_stage.variant(DRAWN, study, values)
        assert "{" not in text.split(".subckt bandgap")[-1]

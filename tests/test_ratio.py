# ------------------------------------------------------------------
# test_ratio.py: stand-in check of the extracted 1:8 ratio
# ------------------------------------------------------------------

import shutil

import pytest

from arolay.checks import ratio
from arolay.netlister import subcircuit
from arolay.placement import load_catalogue, place

LIMITS = "signoff/prims_sky130.limits.toml"


def limits_file(tmp_path, text):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    return str(path)


# ---------------------------------------------------------------- limits
def test_locked_limits_read():
    kit, corners, low, high = ratio.read_limits(LIMITS)
    assert kit == "sky130"
    assert [c["name"] for c in corners] == ["tt", "ss_cold_low", "ff_hot_high"]
    assert (low, high) == (7.92, 8.08)


def test_missing_limits_fail(tmp_path):
    with pytest.raises(ratio.CannotJudge):
        ratio.read_limits(str(tmp_path / "none.toml"))


def test_garbled_limits_fail(tmp_path):
    with pytest.raises(ratio.CannotJudge):
        ratio.read_limits(limits_file(tmp_path, "kit = [sky130\n"))


def test_unknown_kit_fails(tmp_path):
    text = open(LIMITS).read().replace('kit  = "sky130"', 'kit  = "nokit"')
    with pytest.raises(ratio.CannotJudge, match="nokit"):
        ratio.read_limits(limits_file(tmp_path, text))


def test_limits_without_row_fail(tmp_path):
    text = open(LIMITS).read().replace('name   = "pnp_ratio"', 'name   = "other"')
    with pytest.raises(ratio.CannotJudge, match="pnp_ratio"):
        ratio.read_limits(limits_file(tmp_path, text))


# ---------------------------------------------------------------- output
def test_parse_value():
    assert ratio.parse("x\ncurrent_ratio = 7.99\nie1_ua = 1.7\n") == 7.99


@pytest.mark.parametrize("text", ["", "ie1_ua = 1.7\n", "current_ratio = abc\n", "current_ratio = nan\n",
                                  "current_ratio = 8\ncurrent_ratio = 8\n"])
def test_missing_or_garbled_output_fails(text):
    with pytest.raises(ratio.CannotJudge):
        ratio.parse(text)


# ---------------------------------------------------------------- judging
def test_just_inside_limits_pass():
    assert ratio.judge({"tt": 7.92, "ff": 8.08}, 7.92, 8.08)[0] == []


@pytest.mark.parametrize("value", [7.9199, 8.0801])
def test_just_past_limits_fail(value):
    assert ratio.judge({"tt": 8.0, "ff": value}, 7.92, 8.08)[0] == ["ff"]


def test_worst_corner_in_both_orders():
    assert ratio.judge({"a": 7.95, "b": 8.07}, 7.92, 8.08)[1] == "b"
    assert ratio.judge({"a": 8.07, "b": 7.95}, 7.92, 8.08)[1] == "a"
    assert ratio.judge({"a": 8.00, "b": 7.93}, 7.92, 8.08)[1] == "b"
    assert ratio.judge({"a": 7.93, "b": 8.00}, 7.92, 8.08)[1] == "a"


def test_no_corner_fails():
    with pytest.raises(ratio.CannotJudge):
        ratio.judge({}, 7.92, 8.08)


# ---------------------------------------------------------------- runs
def test_missing_netlist_cannot_judge(tmp_path):
    assert ratio.main([LIMITS, str(tmp_path / "none.spice"), "--run", str(tmp_path)]) == 2


def test_schematic_netlist_at_every_corner(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is missing"
    (recipe,) = load_catalogue("designs/primitives/sky130A.toml", "sky130A")
    netlist = tmp_path / "pnp_1x8.spice"
    netlist.write_text(subcircuit(place(recipe, 7420)))
    assert ratio.main([LIMITS, str(netlist), "--run", str(tmp_path / "run")]) == 0
    assert capsys.readouterr().out.count("current_ratio = 8.00000") == 3


def test_deck_without_ratio_cannot_judge(tmp_path):
    (recipe,) = load_catalogue("designs/primitives/sky130A.toml", "sky130A")
    netlist = tmp_path / "pnp_1x8.spice"
    netlist.write_text(subcircuit(place(recipe, 7420)))
    deck = tmp_path / "deck.sp"
    deck.write_text(open("benches/ratio.sp").read().replace('echo "current_ratio', 'echo "other'))
    assert ratio.main([LIMITS, str(netlist), "--deck", str(deck), "--run", str(tmp_path / "run")]) == 2

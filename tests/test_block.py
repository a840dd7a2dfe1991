# ------------------------------------------------------------------
# test_block.py: block descriptions and the SPICE files written from them
# ------------------------------------------------------------------

import pytest

from arolay import block

CASES     = "tests/cases/block"
CATALOGUE = "designs/primitives/sky130A.toml"

REFUSED = {
    "missing_pin":  "pins missing ['VDD']",
    "unknown_pin":  "pins unknown ['X']",
    "unknown_cell": "no cell 'mirrror'",
    "unknown_key":  "unknown key 'm'",
    "unused_port":  "ports ['spare'] reach no instance",
    "twice":        "instance m1 is given twice",
    "loop":         "names itself",
    "garbled":      "garbled.toml",
    "bad_count":    "count must be a whole number",
}


def test_good_block_holds_every_cell_once():
    text = block.spice(block.read(f"{CASES}/good.toml"), CATALOGUE)
    assert [line.split()[1] for line in text.splitlines() if line.startswith(".subckt")] == [
        "mirror", "rhigh_w0p35_l20", "sub", "top"]
    assert "Xm1 out n1 out vdd mirror" in text
    assert "Xs1 n1 vss sub" in text
    assert "* s1: load" in text
    assert " m=" not in text


def test_count_repeats_the_instance():
    text = block.spice(block.read(f"{CASES}/count.toml"), CATALOGUE)
    lines = [line for line in text.splitlines() if line.startswith("Xr_")]
    assert lines == [f"Xr_{k} out vss vss rhigh_w0p35_l20" for k in (1, 2, 3)]
    assert " m=" not in text


@pytest.mark.parametrize("case", sorted(REFUSED))
def test_bad_block_refused(case):
    with pytest.raises(block.BlockError, match=REFUSED[case].replace("[", r"\[").replace("]", r"\]")):
        block.spice(block.read(f"{CASES}/{case}.toml"), CATALOGUE)


def test_missing_file_refused(tmp_path):
    with pytest.raises(block.BlockError, match="none.toml"):
        block.read(tmp_path / "none.toml")


def test_bandgap_ports_and_no_multiplier():
    text = block.spice(block.read("designs/bandgap/sky130A/bandgap.toml"), CATALOGUE)
    assert ".subckt bandgap vdd vss vref" in text
    assert " m=" not in text and " M=" not in text

# ------------------------------------------------------------------
# test_spice.py: ngspice output tables and temperature method
# ------------------------------------------------------------------

import pytest

from arolay import kits, spice
from arolay.spice import SpiceError

GOOD = "temp = 0\nvbe = 0.7\nib = 1e-6\ntemp = 50\nvbe = 0.6\nib = 1.1e-6\n"


# ---------------------------------------------------------------- tables
def test_table_reads_rows():
    rows = spice.table(GOOD, ("vbe", "ib"))
    assert rows == {0.0: {"vbe": 0.7, "ib": 1e-6}, 50.0: {"vbe": 0.6, "ib": 1.1e-6}}


@pytest.mark.parametrize("text, words", [
    ("", "no temp rows"),
    ("temp = 0\nvbe = 0.7\n", "ib missing"),
    ("temp = 0\nvbe = 0.7\nib = abc\n", "not a number"),
    ("temp = 0\nvbe = nan\nib = 1e-6\n", "not finite"),
    ("temp = 0\nvbe = 0.7\nvbe = 0.7\nib = 1e-6\n", "printed twice"),
    ("vbe = 0.7\ntemp = 0\nvbe = 0.7\nib = 1e-6\n", "before any temp"),
    (GOOD + "temp = 50\nvbe = 0.6\nib = 1e-6\n", "printed twice"),
])
def test_table_refuses_missing_or_garbled(text, words):
    with pytest.raises(SpiceError, match=words):
        spice.table(text, ("vbe", "ib"))


# ---------------------------------------------------------------- runs
def test_failed_run_raises(tmp_path):
    kit = kits.load("sky130A")
    with pytest.raises(SpiceError, match="failed"):
        spice.run(kit, "* broken\nv1 a 0 1\n.control\nop\nprint v(b)\n.endc\n.end\n", tmp_path)


def test_temperature_loop_equals_fresh_deck(tmp_path):
    """An op at 50 C after one at 0 C gives the VBE of a deck run at 50 C alone."""
    kit = kits.load("sky130A")
    header = "\n".join(kit.models(spice.pdk_root()))
    body = f"{kit.bjt_diode('Q', 'e')}\nie 0 e dc 1u\n"
    loop = (f"* loop\n{header}\n{body}.control\nforeach t 0 50\n  option temp=$t\n  op\n"
            "  echo \"temp = $t\"\n  let vbe = v(e)\n  print vbe\nend\n.endc\n.end\n")
    fresh = (f"* fresh\n{header}\n.temp 50\n{body}.control\nop\necho \"temp = 50\"\nlet vbe = v(e)\n"
             "print vbe\n.endc\n.end\n")
    looped = spice.table(spice.run(kit, loop, tmp_path / "loop"), ("vbe",))
    alone = spice.table(spice.run(kit, fresh, tmp_path / "fresh"), ("vbe",))
    assert looped[50.0]["vbe"] == pytest.approx(alone[50.0]["vbe"], abs=1e-9)
    assert looped[0.0]["vbe"] - looped[50.0]["vbe"] > 0.05


@pytest.mark.parametrize("line", ["r1 a 0", "x1 a 0 nokit_device", "q1 a 0 0 nomodel"])
def test_ignored_or_unknown_element_fails(line, tmp_path):
    kit = kits.load("sky130A")
    deck = f"* broken\nv1 a 0 1\nr2 a 0 1k\n{line}\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(SpiceError):
        spice.run(kit, deck, tmp_path)

# ------------------------------------------------------------------
# test_running.py: running-state nodesets read from the tc deck
# ------------------------------------------------------------------

import pytest

from arolay import running


def test_tc_deck_sets_the_gate_lines_and_the_ota_nets():
    state = running.state()
    assert {"g1", "g4", "gs", "gc", "vref", "xoa1.x1", "xoa3.o2"} <= set(state)
    assert all(not net.startswith("xdut.") for net in state)


def test_values_and_expressions(tmp_path):
    deck = tmp_path / "tc.sp"
    deck.write_text("* t\n.nodeset v(xdut.g1)={-1.1+1.0*vdd} v(vref)=0.4\n.NODESET v(xdut.xoa1.x1)=5e-1\n")
    assert running.state(deck) == {"g1": "{-1.1+1.0*vdd}", "vref": "0.4", "xoa1.x1": "5e-1"}


@pytest.mark.parametrize("line", [".nodeset v(xdut.g1)", ".nodeset v(xdut.g1)=high", ".nodeset",
                                  ".nodeset v(xdut.g1)=0.7 i(vdd)=1"])
def test_garbled_nodeset_fails(tmp_path, line):
    deck = tmp_path / "tc.sp"
    deck.write_text(f"* t\n{line}\n")
    with pytest.raises(running.RunningError):
        running.state(deck)


def test_net_set_twice_fails(tmp_path):
    deck = tmp_path / "tc.sp"
    deck.write_text("* t\n.nodeset v(xdut.g1)=0.7\n.nodeset v(xdut.g1)=0.8\n")
    with pytest.raises(running.RunningError, match="twice"):
        running.state(deck)


def test_missing_deck_or_no_nodeset_fails(tmp_path):
    with pytest.raises(running.RunningError):
        running.state(tmp_path / "none.sp")
    deck = tmp_path / "tc.sp"
    deck.write_text("* t\nr1 a 0 1\n")
    with pytest.raises(running.RunningError, match="no nodeset"):
        running.state(deck)

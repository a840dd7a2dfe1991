# ------------------------------------------------------------------
# test_flat.py: flattened netlists and the probes found in them
# ------------------------------------------------------------------

import pytest

from arolay import flat, probes

CASES = "tests/cases/flat"


def read(name):
    with open(f"{CASES}/{name}") as handle:
        return flat.read(handle.read())


# ---------------------------------------------------------------- flatten
def test_nested_cells_keep_top_nets_and_prefix_inner_ones():
    ports, devices = flat.flatten(read("nested.spice"), "top")
    assert ports == ["in", "out"]
    assert [d.name for d in devices] == ["xm.xl1.xu", "xm.xl2.xu", "xm.c1"]
    assert devices[0].nets == ["in", "xm.inner", "xm.xl1.vss"]
    assert devices[1].nets == ["xm.inner", "out", "xm.xl2.vss"]
    assert devices[2].nets == ["xm.inner", "0"]
    assert devices[0].params == {"l": "2"}


def test_flat_subcircuit_reads_back_the_same():
    ports, devices = flat.flatten(read("nested.spice"), "top")
    again = flat.flatten(flat.read(flat.subckt("top", ports, devices)), "top")[1]
    assert [d.line() for d in again] == [d.line() for d in devices]


@pytest.mark.parametrize("text, message", [
    (".subckt a x\nR1 x 0 1k\n", "has no .ends"),
    (".ends a\n", "no subcircuit open"),
    (".subckt a x\n.subckt b y\n.ends b\n.ends a\n", "inside"),
    (".subckt a x\nZ1 x 0 1k\n.ends a\n", "letter 'z'"),
    ("+ x\n", "continuation"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(flat.NetlistError, match=message):
        flat.flatten(flat.read(text), "a")


def test_wrong_port_count_fails():
    cells = flat.read(".subckt leaf a b\nR1 a b 1k\n.ends leaf\n.subckt top x\nX1 x leaf\n.ends top\n")
    with pytest.raises(flat.NetlistError, match="2 ports, the call gives 1"):
        flat.flatten(cells, "top")


def test_missing_top_fails():
    with pytest.raises(flat.NetlistError, match="no subcircuit nocell"):
        flat.flatten(read("nested.spice"), "nocell")


@pytest.mark.parametrize("text, value", [("2", 2.0), ("1.5k", 1500.0), ("3meg", 3e6), ("10u", 1e-5), ("1e-3", 1e-3)])
def test_numbers(text, value):
    assert flat.number(text) == pytest.approx(value)


def test_garbled_number_fails():
    with pytest.raises(flat.NetlistError):
        flat.number("two")


# ---------------------------------------------------------------- probes
def test_output_and_input_probes_of_three_amplifiers():
    _, devices = flat.flatten(read("amplifier.spice"), "block")
    outputs, inputs = probes.find(devices, "sky130A")
    assert sorted(top for _, top, _ in outputs) == ["g1", "g2", "g3"]
    assert sorted(inner for _, _, inner in outputs) == ["xa1.o2", "xa2.o2", "xa3.o2"]
    assert [top for _, top, _ in inputs] == ["x", "x", "x"]
    assert all(inner.endswith(".inp_g") for _, _, inner in inputs)


def test_probe_between_two_top_nets_fails():
    _, devices = flat.flatten(flat.read(".subckt t a b vss\nXr a b vss sky130_fd_pr__res_high_po_0p35 l=2\n.ends t\n"), "t")
    with pytest.raises(probes.ProbeError, match="exactly one must be a net of the top cell"):
        probes.find(devices, "sky130A")


def test_unknown_kit_fails():
    with pytest.raises(probes.ProbeError, match="nokit"):
        probes.find([], "nokit")

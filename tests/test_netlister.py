# ------------------------------------------------------------------
# test_netlister.py: subcircuits and the ratio bench by hand
# ------------------------------------------------------------------

import os
import re
import shutil
import subprocess
from collections import Counter
from pathlib import Path

import pytest

from arolay import kits, leaves
from arolay.netlister import NetlistError, leaf_subcircuit, subcircuit
from arolay.placement import by_name, load_catalogue, place

CATALOGUE = "designs/primitives/sky130A.toml"
MODEL     = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


@pytest.fixture
def pnp():
    recipe = by_name(load_catalogue(CATALOGUE, "sky130A"), "pnp_1x8")
    return place(recipe, 6700)


def test_one_line_per_slot(pnp):
    lines = subcircuit(pnp).splitlines()
    devices = [l for l in lines if l.startswith("X")]
    assert lines[2] == ".subckt pnp_1x8 E1 E8 B C"
    assert len(devices) == 25
    assert not any(re.search(r"\bm\s*=", l) for l in lines)
    assert sum(l.endswith(f"C B E8 {MODEL}") for l in devices) == 8
    assert sum(l.endswith(f"C B E1 {MODEL}") for l in devices) == 1
    assert sum(l.endswith(f"C C C {MODEL}") for l in devices) == 16


def test_leaf_pins_in_model_order():
    text = leaf_subcircuit("sky130A", "pnp_w3p40")
    assert ".subckt pnp_w3p40 C B E" in text
    assert f"XU C B E {MODEL}" in text


def test_unknown_unit_refused(pnp):
    pnp.recipe.unit = "pnp_w9"
    with pytest.raises(NetlistError, match="no unit 'pnp_w9'"):
        subcircuit(pnp)


def test_ports_must_match_nets(pnp):
    pnp.recipe.ports = ["E1", "E8", "C"]
    with pytest.raises(NetlistError, match="differ from the nets"):
        subcircuit(pnp)


# ---------------------------------------------------------------- ratio bench
# The schematic ratio must equal the unit counts exactly; a factor of two
# or a swapped pair of emitters shows here before extraction.
def test_ratio_bench_equals_unit_count(pnp, tmp_path):
    assert shutil.which("ngspice"), "ngspice is missing"
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    assert library.exists(), f"{library} is missing"
    bench = Path("benches/ratio.sp").read_text().splitlines()
    deck = tmp_path / "ratio.sp"
    deck.write_text("\n".join([bench[0], f".lib {library} tt", subcircuit(pnp)] + bench[1:]) + "\n")
    run = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=300)
    found = re.search(r"^current_ratio = (\S+)", run.stdout, re.M)
    assert found, run.stdout + run.stderr
    counts = pnp.counts()
    hand = counts["B"] / counts["A"]
    assert hand == 8
    assert float(found.group(1)) == pytest.approx(hand, rel=1e-6)


# ---------------------------------------------------------------- CDL view
# The SG13G2 KLayout deck purges devices shorted on one net from the layout
# only, so the CDL view leaves them out and the SPICE view keeps them.
SG13G2 = "designs/primitives/ihp-sg13g2.toml"


def sg13g2(name):
    return place(by_name(load_catalogue(SG13G2, "ihp-sg13g2"), name), 7000)


def device_nodes(text):
    return [line.split()[1:5] for line in text.splitlines() if line[:1] in "QXMRC" and not line.startswith("*")]


def test_cdl_leaves_out_shorted_dummies():
    placed = sg13g2("npn_1x8")
    spice, cdl = subcircuit(placed), subcircuit(placed, cdl=True)
    assert len(device_nodes(spice)) == 25
    nodes = device_nodes(cdl)
    assert len(nodes) == 9
    assert all(len(set(n)) > 1 for n in nodes)
    assert sum(n[2] == "E8" for n in nodes) == 8 and sum(n[2] == "E1" for n in nodes) == 1


def test_cdl_leaves_out_capacitors_shorted_to_the_plate():
    placed = sg13g2("mim_array")
    cdl = subcircuit(placed, cdl=True)
    lines = [line for line in cdl.splitlines() if line.startswith("C")]
    assert len(lines) == 8
    assert all(line.split()[1] in ("CA", "CB") for line in lines)


def test_cdl_keeps_a_device_with_one_terminal_apart():
    placed = sg13g2("npn_1x8")
    slots = list(placed.slot_nets())
    dummy = next(k for k, slot in enumerate(slots) if slot[2] == "D")
    r, c, label, name, nets = slots[dummy]
    slots[dummy] = (r, c, label, name, dict(nets, e="E8"))
    placed.slot_nets = lambda: iter(slots)
    nodes = device_nodes(subcircuit(placed, cdl=True))
    assert len(nodes) == 10
    assert sum(n[2] == "E8" for n in nodes) == 9


# ---------------------------------------------------------------- gates in series
STACKED = "pfetlvtcasc_w3p5_l2x20"
LVT     = "sky130_fd_pr__pfet_01v8_lvt"


@pytest.fixture
def long_mirror():
    recipe = by_name(load_catalogue(CATALOGUE, "sky130A"), "mirror_long")
    return place(recipe, leaves.pitch_nm(kits.load("sky130A"), recipe.unit))


def test_stacked_unit_one_line_per_gate():
    text = leaf_subcircuit("sky130A", STACKED)
    assert f".subckt {STACKED} D GC M G S B" in text
    assert [line for line in text.splitlines() if line.startswith("X")] == [
        f"XU_0 N G S B {LVT} w=3.5 l=20",
        f"XU_1 M G N B {LVT} w=3.5 l=20",
        f"XU_2 D GC M B {LVT} w=3.5 l=1"]


def test_stacked_array_lines(long_mirror):
    lines = subcircuit(long_mirror).splitlines()
    assert lines[2] == ".subckt mirror_long DA DB MA MB GC G VDD"
    devices = [line for line in lines if line.startswith("X")]
    assert len(devices) == 3 * 16
    assert not any(re.search(r"\bm\s*=", line) for line in lines)
    assert [line for line in devices if line.startswith("XMA_1_")] == [
        f"XMA_1_0 MA_1_n G VDD VDD {LVT} w=3.5 l=20",
        f"XMA_1_1 MA G MA_1_n VDD {LVT} w=3.5 l=20",
        f"XMA_1_2 DA GC MA VDD {LVT} w=3.5 l=1"]


def test_internal_nets_one_per_slot(long_mirror):
    nodes = [node for line in subcircuit(long_mirror).splitlines() if line.startswith("X")
             for node in line.split()[1:5]]
    internal = Counter(node for node in nodes if node.endswith("_n"))
    names = [name for _, _, _, name, _ in long_mirror.slot_nets()]
    assert sorted(internal) == sorted(f"{name}_n" for name in names)
    assert set(internal.values()) == {2}
    assert not set(internal) & set(long_mirror.recipe.ports)


def test_net_named_like_an_internal_net_refused(long_mirror):
    recipe = long_mirror.recipe
    recipe.devices["A"].pins["d"] = "MB_0_n"
    recipe.ports = ["MB_0_n" if port == "DA" else port for port in recipe.ports]
    with pytest.raises(NetlistError, match="net MB_0_n is also the internal net of a slot"):
        subcircuit(long_mirror)

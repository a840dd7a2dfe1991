# ------------------------------------------------------------------
# test_views.py: LEF, symbols and the command line
# ------------------------------------------------------------------

import subprocess
import sys

import pytest

from arolay import kits, leaves
from arolay.placement import by_name, load_catalogue, place
from arolay.tiler import tile
from arolay.views import lef, symbol
from arolay.views.lef import ViewError


@pytest.fixture(scope="module")
def array():
    kit = kits.load("sky130A")
    recipe = by_name(load_catalogue("designs/primitives/sky130A.toml", "sky130A"), "pnp_1x8")
    layout, cell, pins = tile(place(recipe, leaves.pitch_nm(kit, recipe.unit)))
    return kit, recipe, layout, cell, pins


# ---------------------------------------------------------------- LEF
def test_lef_pins_in_port_order(array):
    kit, recipe, layout, cell, pins = array
    text = lef.write(layout, cell, pins, recipe.ports, kit)
    order = [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")]
    assert order == recipe.ports
    assert "SIZE 42.125 BY 38.350 ;" in text
    for layer in ("li1", "met1", "met2", "met3"):
        assert f"    LAYER {layer} ;" in text.split("  OBS")[1]


def test_lef_pin_on_its_own_layer(array):
    kit, recipe, layout, cell, pins = array
    text = lef.write(layout, cell, pins, recipe.ports, kit)
    e1 = text.split("PIN E1")[1].split("END E1")[0]
    assert "LAYER met2 ;" in e1


def test_lef_refuses_missing_pin(array):
    kit, recipe, layout, cell, pins = array
    with pytest.raises(ViewError, match="differ from ports"):
        lef.write(layout, cell, pins[:-1], recipe.ports, kit)


def test_lef_refuses_pin_off_metal(array):
    kit, recipe, layout, cell, pins = array
    moved = [dict(pin, layer="li1") if pin["name"] == "C" else pin for pin in pins]
    with pytest.raises(ViewError, match="not a routing metal"):
        lef.write(layout, cell, moved, recipe.ports, kit)


# ---------------------------------------------------------------- symbol
def test_symbol_pin_numbers():
    text = symbol.write("pnp_1x8", ["E1", "E8", "B", "C"])
    assert "name=E1 dir=inout sim_pinnumber=1" in text
    assert "name=C dir=inout sim_pinnumber=4" in text


@pytest.mark.parametrize("ports", [[], ["A", "A"]])
def test_symbol_refuses_bad_ports(ports):
    with pytest.raises(ViewError):
        symbol.write("x", ports)


# ---------------------------------------------------------------- command line
def test_build_refuses_unknown_kit(tmp_path):
    done = subprocess.run([sys.executable, "-m", "arolay", "build", "--kit", "nokit", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode != 0
    assert "sky130A" in done.stderr and "ihp-sg13g2" in done.stderr
    assert not any(tmp_path.iterdir())


def test_build_refuses_a_missing_catalogue(tmp_path):
    missing = tmp_path / "none.toml"
    done = subprocess.run([sys.executable, "-m", "arolay", "build", "--kit", "ihp-sg13g2", "--catalogue", str(missing),
                           "--out", str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode == 2
    assert "none.toml" in done.stderr
    assert not (tmp_path / "out").exists()


def test_build_writes_every_view(tmp_path):
    done = subprocess.run([sys.executable, "-m", "arolay", "build", "--kit", "sky130A", "--out", str(tmp_path)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    for view, suffix in (("gds", "gds"), ("spice", "spice"), ("lef", "lef"), ("sym", "sym")):
        for cell in ("pnp_w3p40", "pnp_1x8"):
            assert (tmp_path / "sky130A" / view / f"{cell}.{suffix}").is_file()

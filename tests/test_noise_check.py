# ------------------------------------------------------------------
# test_noise_check.py: noise bench against its second computation
# ------------------------------------------------------------------

import importlib.util
import math
import subprocess
import sys

import pytest

from arolay import flat


def load():
    spec = importlib.util.spec_from_file_location("noise_check", "benches/studies/noise_check.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


check = load()


def netlist(folder):
    subprocess.run([sys.executable, "-m", "arolay", "block", "designs/bandgap/sky130A/bandgap.toml", "--out",
                    str(folder)], check=True, capture_output=True, timeout=120)
    return (folder / "sky130A" / "spice" / "bandgap.spice").read_text()


def device(name, nets, ref="sky130_fd_pr__pfet_01v8"):
    return flat.Device(name, nets, ref, {"w": "4", "l": "2"})


# ---------------------------------------------------------------- the block at tt
def test_density_at_tt(tmp_path):
    text = netlist(tmp_path / "views")
    where = check.corner("tt")
    bench = check.bench_density(text, where, tmp_path / "bench") * 1e-9
    second, found, share = check.second_density(text, where, tmp_path)
    assert share >= check.COVERAGE
    assert len(found) < 40
    assert second == pytest.approx(bench, rel=check.TOLERANCE)
    assert check.agree(bench, second)


# ---------------------------------------------------------------- agreement
@pytest.mark.parametrize("second, held", [(1.1 - 1e-9, True), (1.1 + 1e-9, False),
                                          (0.9 + 1e-9, True), (0.9 - 1e-9, False),
                                          (2.0, False), (0.5, False)])
def test_tolerance_either_side(second, held):
    assert check.agree(1.0, second, tolerance=0.1) is held


@pytest.mark.parametrize("bench, second", [(math.nan, 1.0), (1.0, math.nan), (0.0, 1.0), (1.0, -1.0),
                                           (math.inf, 1.0)])
def test_no_density_fails(bench, second):
    with pytest.raises(check.CheckError):
        check.agree(bench, second)


# ---------------------------------------------------------------- printed figures
def test_figures_read():
    assert check.figures("x = 1\nnoise_nv_rthz = 2383.5\n", ["noise_nv_rthz"]) == {"noise_nv_rthz": 2383.5}


@pytest.mark.parametrize("output", ["", "noise_nv_rthz = \n", "noise_nv_rthz = 1.2.3\n",
                                    "noise_nv_rthz = 1\nnoise_nv_rthz = 1\n", "noise_nv_rthz = nan\n",
                                    "noise_nv_rthz = inf\n"])
def test_missing_or_garbled_figure_fails(output):
    with pytest.raises(check.CheckError):
        check.figures(output, ["noise_nv_rthz"])


# ---------------------------------------------------------------- largest devices
def two_sets():
    small = device("xs_0", ["a", "g", "vdd", "vdd"])
    large = device("xl_0", ["b", "g", "vdd", "vdd"])
    return check.entries([small, large]), {"xs_0": 1.0, "xl_0": 3.0}


@pytest.mark.parametrize("reverse", [False, True])
def test_largest_first_in_either_order(reverse):
    found, power = two_sets()
    if reverse:
        found.reverse()
    chosen, share = check.largest(found, power, coverage=0.7)
    assert [entry["device"].name for entry in chosen] == ["xl_0"]
    assert share == pytest.approx(0.75)
    chosen, share = check.largest(found, power, coverage=0.76)
    assert [entry["device"].name for entry in chosen] == ["xl_0", "xs_0"]
    assert share == pytest.approx(1.0)


def test_parallel_devices_are_one_entry():
    found = check.entries([device("xm_0", ["d", "g", "s", "vdd"]), device("xm_1", ["d", "g", "s", "vdd"]),
                           device("xm_2", ["d", "g", "vdd", "vdd"])])
    assert [(entry["count"], entry["names"]) for entry in found] == [(2, ["xm_0", "xm_1"]), (1, ["xm_2"])]


def test_ports_by_device():
    pnp = "sky130_fd_pr__pnp_05v5_w3p40l3p40"
    assert check.ports(device("xq", ["vss", "vss", "e"], pnp)) == [(2, 0)]
    assert check.ports(device("xq", ["vss", "b", "e"], pnp)) == [(0, 2), (1, 2)]
    assert check.ports(device("xc", ["a", "b"], "sky130_fd_pr__cap_mim_m3_1")) == []
    assert check.entries([device("xd", ["vdd", "vdd", "vdd", "vdd"])]) == []
    with pytest.raises(check.CheckError):
        check.ports(device("xu", ["a", "b"], "sky130_fd_pr__ind_01"))


# ---------------------------------------------------------------- noise summary
def test_summary_adds_elements_and_skips_parts():
    output = ("onoise_spectrum = 9\n"
              "onoise.m.xa_0.msky130_fd_pr__pfet_01v8 = 2\n"
              "onoise.m.xa_0.msky130_fd_pr__pfet_01v8.1overf = 1.9\n"
              "onoise_r.xr.x0.rbody = 1\n"
              "onoise_r.xr.x0.rbody_thermal = 1\n"
              "onoise_r.xr.x0.rhead = 2\n")
    devices = [device("xa_0", ["d", "g", "s", "b"]), device("xr.x0", ["a", "b", "vss"], "sky130_fd_pr__res_high_po")]
    assert check.summary_power(output, devices) == {"xa_0": 4.0, "xr.x0": 5.0}


@pytest.mark.parametrize("output", ["", "onoise_spectrum = 1\n", "onoise.m.xgone.msky130 = 1\n"])
def test_summary_missing_or_foreign_fails(output):
    with pytest.raises(check.CheckError):
        check.summary_power(output, [device("xa_0", ["d", "g", "s", "b"])])


# ---------------------------------------------------------------- corners
def test_corner_from_the_locked_limits():
    assert check.corner("ss_cold_low") == {"process": "ss", "vdd": 1.62, "temp": 0.0, "res": "high", "cap": "high"}
    with pytest.raises(check.CheckError):
        check.corner("sf_hot")

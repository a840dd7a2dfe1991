# ------------------------------------------------------------------
# test_startup_bench.py: start-up bench cases, settling and finders
# ------------------------------------------------------------------

import importlib.util
import math
from pathlib import Path

import pytest

from arolay import flat, measure, probes

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("startup_bench", ROOT / "benches" / "startup.py")
bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(bench)

# A stand-in bandgap with the nets of the block description: two OTAs
# with their probes, core mirror units, the sink MS, the start-up path
# and one dummy.
STAND_IN = """
.subckt ota vdd vss inp inn out pbias
xrin inp inp_g vss sky130_fd_pr__res_high_po_0p35 l=2
xpa x1 inp_g tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=16
xpb x2 inn tail tail sky130_fd_pr__pfet_01v8_lvt w=4 l=16
xma x1 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20
xmb x2 x2 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20
xmc o2 x1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=20
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xload o2 pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2
xdummy vss vss vss vss sky130_fd_pr__nfet_01v8 w=4 l=20
xrout o2 out vss sky130_fd_pr__res_high_po_0p35 l=2
.ends ota
.subckt bandgap vdd vss vref
xoa1 vdd vss b e1 g1 g1 ota
xoa3 vdd vss v e2 gs g1 ota
xma e1 g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xmb b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2
xms v gs vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
xrout vref vss vss sky130_fd_pr__res_xhigh_po_5p73 l=30
xmup su vss vdd vdd sky130_fd_pr__pfet_01v8 w=1.14 l=20
xmsense su e1 vss vss sky130_fd_pr__nfet_01v8_lvt w=4 l=1
xmkick g1 su vss vss sky130_fd_pr__nfet_01v8 w=2 l=2
.ends bandgap
"""


def stand_in(text=STAND_IN):
    ports, devices = flat.flatten(flat.read(text), "bandgap")
    return ports, devices, probes.find(devices, "sky130A")


def by_name(name):
    return next(case for case in bench.cases() + bench.dc_states() if case.name == name)


# ---------------------------------------------------------------- cases
def test_cases_in_order_with_their_ramps():
    names = [case.name for case in bench.cases()]
    assert names == ["ramp_1us", "ramp_1ms", "core_zero", "core_rb_plus", "core_rb_minus",
                     "vbe2_zero_plus", "vbe2_zero_minus"]
    assert [case.ramp_us for case in bench.cases()] == [1, 1000, 0, 0, 0, 0, 0]
    assert [case.uic for case in bench.cases()] == [True, True, False, False, False, False, False]


def test_offset_is_three_sigma_of_both_signs():
    assert bench.OFFSET_MV == pytest.approx(1.359)
    assert by_name("core_rb_plus").offset == ("b", pytest.approx(0.001359))
    assert by_name("core_rb_minus").offset == ("b", pytest.approx(-0.001359))
    assert by_name("vbe2_zero_plus").offset == ("v", pytest.approx(0.001359))
    assert by_name("vbe2_zero_minus").offset == ("v", pytest.approx(-0.001359))


def test_zero_states_are_held_without_uic():
    assert by_name("core_zero").hold == {"g1": "{vdd}"}
    assert by_name("core_rb_plus").hold == {"e1": "0.3", "b": "0.3", "e8": "0.3", "g1": bench.RB_GATE}
    vbe2 = by_name("vbe2_zero_plus")
    assert vbe2.hold == {"gs": "0"}
    assert "gs" not in vbe2.guess and vbe2.guess["g1"] == bench.RUNNING["g1"]


def test_ramp_deck():
    ports, devices, found = stand_in()
    deck = bench.tran_deck("/h.spice", ports, devices, found, by_name("ramp_1us"), "sky130A", "bandgap")
    assert "vtop_vdd vdd 0 pwl(0 0 1u {vdd})" in deck
    assert "\ntran 200n 101u 0 200n uic\n" in deck
    assert ".ic" not in deck and "voffset" not in deck
    deck = bench.tran_deck("/h.spice", ports, devices, found, by_name("ramp_1ms"), "sky130A", "bandgap")
    assert "pwl(0 0 1000u {vdd})" in deck and "\ntran 500n 1100u 0 500n uic\n" in deck


def test_held_gate_line_covers_both_probe_ends():
    ports, devices, found = stand_in()
    deck = bench.tran_deck("/h.spice", ports, devices, found, by_name("core_zero"), "sky130A", "bandgap")
    assert "vtop_vdd vdd 0 dc {vdd}" in deck
    assert "\ntran 200n 100u 0 200n\n" in deck
    assert ".ic v(g1)={vdd} v(xoa1.o2)={vdd}\n" in deck


def test_rb_state_takes_the_servoed_gate_line():
    ports, devices, found = stand_in()
    deck = bench.tran_deck("/h.spice", ports, devices, found, by_name("core_rb_plus"), "sky130A", "bandgap",
                           rb_gate=0.8934)
    assert ".ic v(e1)=0.3 v(b)=0.3 v(e8)=0.3 v(g1)={vdd-0.8934} v(xoa1.o2)={vdd-0.8934}\n" in deck
    with pytest.raises(bench.StartupError):
        bench.tran_deck("/h.spice", ports, devices, found, by_name("core_rb_plus"), "sky130A", "bandgap")


def test_dummies_are_left_out():
    ports, devices, found = stand_in()
    lines = bench.device_lines(devices, found[1], by_name("ramp_1us"), "sky130A")
    assert not any(line.startswith("xoa1.xdummy") for line in lines)
    assert len(lines) == len(devices) - 2


def test_unknown_port_fails():
    with pytest.raises(bench.StartupError):
        bench.supplies(["vdd", "vss", "vref", "ibias"])


# ---------------------------------------------------------------- offset source
def test_offset_source_replaces_the_probe_on_b():
    ports, devices, found = stand_in()
    deck = bench.tran_deck("/h.spice", ports, devices, found, by_name("core_rb_plus"), "sky130A", "bandgap",
                           rb_gate=0.9)
    assert "\nvoffset_b xoa1.inp_g b dc 0.001359\n" in deck
    assert "\nxoa1.xrin " not in deck and "\nxoa3.xrin " in deck


def test_offset_source_replaces_the_probe_on_v():
    ports, devices, found = stand_in()
    deck = bench.tran_deck("/h.spice", ports, devices, found, by_name("vbe2_zero_minus"), "sky130A", "bandgap")
    assert "\nvoffset_v xoa3.inp_g v dc -0.001359\n" in deck
    assert "\nxoa3.xrin " not in deck and "\nxoa1.xrin " in deck


def test_offset_on_a_net_without_probe_fails():
    _, _, (_, inputs) = stand_in()
    with pytest.raises(bench.StartupError):
        bench.offset_source(inputs, "w", 1e-3)


# ---------------------------------------------------------------- start-up device
def test_finder_takes_the_kick_device():
    _, devices, _ = stand_in()
    assert bench.startup_device(devices, "sky130A").name == "xmkick"


def test_finder_skips_an_nmos_on_a_mirror_gate():
    text = STAND_IN.replace(".ends bandgap", "xmbias g1 nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2\n"
                                             "xmnb nb nb vss vss sky130_fd_pr__nfet_01v8 w=2 l=2\n.ends bandgap")
    _, devices, _ = stand_in(text)
    assert bench.startup_device(devices, "sky130A").name == "xmkick"


def test_finder_fails_on_none():
    _, devices, _ = stand_in(STAND_IN.replace("xmkick g1 su vss vss sky130_fd_pr__nfet_01v8 w=2 l=2\n", ""))
    with pytest.raises(bench.StartupError, match="0 start-up devices"):
        bench.startup_device(devices, "sky130A")


def test_finder_fails_on_two():
    text = STAND_IN.replace(".ends bandgap", "xmkick2 g1 su2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=2\n.ends bandgap")
    _, devices, _ = stand_in(text)
    with pytest.raises(bench.StartupError, match="2 start-up devices"):
        bench.startup_device(devices, "sky130A")


def test_dc_deck_leaves_the_kick_out_and_probes_ib():
    ports, devices, found = stand_in()
    removed = bench.startup_device(devices, "sky130A")
    deck = bench.op_deck("/h.spice", ports, devices, found, by_name("zero_core"), removed, "sky130A", "bandgap",
                         0.9)
    assert "\nxmkick " not in deck
    assert "\nxma e1_ib g1 vdd vdd " in deck and "\nvib e1_ib e1 dc 0\n" in deck


def test_dc_deck_holds_both_probe_ends_and_releases_them():
    ports, devices, found = stand_in()
    removed = bench.startup_device(devices, "sky130A")
    deck = bench.op_deck("/h.spice", ports, devices, found, by_name("zero_core"), removed, "sky130A", "bandgap",
                         0.9)
    assert "\nvhold_log hold_log 0 dc 0\n" in deck
    assert "\nbhold_0 g1 0 i = pow(10, v(hold_log)) * (v(g1) - {vdd})\n" in deck
    assert "\nbhold_1 xoa1.o2 0 i = pow(10, v(hold_log)) * (v(xoa1.o2) - {vdd})\n" in deck
    assert "\ndc vhold_log -3 -15 -0.5\n" in deck
    assert ".nodeset" not in deck and ".ic" not in deck


def test_dc_deck_of_the_rb_state_holds_the_servoed_gate_line():
    ports, devices, found = stand_in()
    removed = bench.startup_device(devices, "sky130A")
    deck = bench.op_deck("/h.spice", ports, devices, found, by_name("zero_rb_minus"), removed, "sky130A",
                         "bandgap", 0.8934)
    for net, value in (("e1", "0.3"), ("b", "0.3"), ("e8", "0.3"), ("g1", "{vdd-0.8934}")):
        assert f" {net} 0 i = pow(10, v(hold_log)) * (v({net}) - {value})\n" in deck
    assert "\nvoffset_b xoa1.inp_g b dc -0.001359\n" in deck
    with pytest.raises(bench.StartupError, match="gate line is not known"):
        bench.op_deck("/h.spice", ports, devices, found, by_name("zero_rb_minus"), removed, "sky130A", "bandgap",
                      None)


def test_dc_deck_of_the_vbe2_state_holds_gs_and_guesses_the_rest():
    ports, devices, found = stand_in()
    removed = bench.startup_device(devices, "sky130A")
    deck = bench.op_deck("/h.spice", ports, devices, found, by_name("zero_vbe2_plus"), removed, "sky130A",
                         "bandgap", 0.9)
    assert " gs 0 i = pow(10, v(hold_log)) * (v(gs) - 0)\n" in deck
    nodesets = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert "v(g1)=" in nodesets and "v(gs)=" not in nodesets and "v(xoa3.o2)=" not in nodesets


def test_a_zero_state_without_held_nets_fails():
    with pytest.raises(bench.StartupError, match="holds no net"):
        bench.release(bench.Case("zero_none"), [])


# ---------------------------------------------------------------- release sweep
def sweep(vrefs):
    """Release-sweep rows: hold exponent, then VREF and the other saved nets."""
    others = [0.0] * len(bench.SAVED)
    return [[bench.HOLD_FROM - k * bench.HOLD_STEP, vref, *others] for k, vref in enumerate(vrefs)]


POINTS = round((bench.HOLD_FROM - bench.HOLD_TO) / bench.HOLD_STEP) + 1


def test_departure_where_vref_first_enters_the_running_range():
    vrefs = [1.5] * 15 + [0.401] * (POINTS - 15)
    assert bench.departure(sweep(vrefs)) == pytest.approx(bench.HOLD_FROM - 15 * bench.HOLD_STEP)


def test_departure_just_inside_and_just_outside_the_range():
    assert bench.departure(sweep([1.5] * (POINTS - 1) + [0.3841])) == pytest.approx(bench.HOLD_TO)
    assert bench.departure(sweep([1.5] * (POINTS - 1) + [0.3839])) is None
    assert bench.departure(sweep([0.0] * (POINTS - 1) + [0.4159])) == pytest.approx(bench.HOLD_TO)
    assert bench.departure(sweep([0.0] * (POINTS - 1) + [0.4161])) is None


def test_a_state_kept_to_the_last_point_has_no_departure():
    assert bench.departure(sweep([0.233] * POINTS)) is None


def test_a_short_or_misplaced_sweep_fails():
    with pytest.raises(measure.MeasureError, match="points, not"):
        bench.departure(sweep([1.5] * (POINTS - 1)))
    rows = sweep([1.5] * POINTS)
    rows[5][0] += 0.1
    with pytest.raises(measure.MeasureError, match="point 5"):
        bench.departure(rows)


# ---------------------------------------------------------------- settling
def step(t_entry, final=0.400, ramp=1.0, window=100.0, dt=0.1):
    """VREF at 0 V until t_entry, then at final; times in us."""
    times = [k * dt for k in range(int(round((ramp + window) / dt)) + 1)]
    return times, [final if t >= t_entry else 0.0 for t in times]


def settle(times, values, ramp=1.0):
    return measure.settle(times, values, ramp, bench.WINDOW_US, bench.VREF_LOW, bench.VREF_HIGH, bench.BAND)


def test_settle_just_inside_and_just_past_50_us():
    inside = settle(*step(1.0 + 49.9))
    past = settle(*step(1.0 + 50.1))
    assert 49.8 < inside < 50 < past < 50.2


def test_settle_before_the_ramp_ends_is_zero():
    times, values = step(0.5, ramp=1000.0)
    assert settle(times, values, ramp=1000.0) == 0


def test_final_vref_just_inside_and_outside_the_limits():
    assert settle(*step(10.0, final=0.3841)) < 10
    assert settle(*step(10.0, final=0.4159)) < 10
    assert settle(*step(10.0, final=0.3839)) == bench.WINDOW_US
    assert settle(*step(10.0, final=0.4161)) == bench.WINDOW_US


def test_dead_and_still_moving_vref_fail():
    times, _ = step(0)
    assert settle(times, [0.0] * len(times)) == bench.WINDOW_US
    rising = [0.400 * t / times[-1] for t in times]
    assert settle(times, rising) == pytest.approx(0.99 * times[-1] - 1)


def test_ringing_takes_the_last_exit():
    # decaying ring around 400 mV; the last time outside +-4 mV is at
    # a zero of the cosine where the envelope still exceeds the band
    times = [k * 0.01 for k in range(10101)]
    values = [0.4 + (0.05 * math.exp(-(t - 1) / 25) * math.cos(2 * math.pi * (t - 1) / 8) if t > 1 else -0.4)
              for t in times]
    outside = [t for t, v in zip(times, values) if abs(v - values[-1]) > 0.01 * values[-1]]
    figure = settle(times, values)
    assert figure == pytest.approx(outside[-1] - 1, abs=0.02)
    assert 50 < figure < 70


def test_ringing_in_both_orders_of_its_exits():
    early = [0.4 if t < 20 or t > 30 else 0.45 for t in [k * 0.1 for k in range(1011)]]
    late = [0.4 if t < 70 or t > 80 else 0.45 for t in [k * 0.1 for k in range(1011)]]
    times = [k * 0.1 for k in range(1011)]
    assert settle(times, early) == pytest.approx(29.0, abs=0.11)
    assert settle(times, late) == pytest.approx(79.0, abs=0.11)


def test_run_ending_before_the_window_fails():
    times, values = step(10.0, window=60.0)
    with pytest.raises(measure.MeasureError):
        settle(times, values)


# ---------------------------------------------------------------- data files
def write(tmp_path, text):
    path = tmp_path / "case.dat"
    path.write_text(text)
    return path


def test_data_file_reads(tmp_path):
    path = write(tmp_path, " time v(vref) v(g1)\n 0.0 0.0 1.8\n 1e-6 0.4 0.8\n")
    assert bench.read_data(path, 2) == [[0.0, 0.0, 1.8], [1e-6, 0.4, 0.8]]


@pytest.mark.parametrize("text", [
    "",
    " time v(vref) v(g1)\n",
    " time v(vref)\n 0.0 0.0\n",
    " time v(vref) v(g1)\n 0.0 0.0 1.8\n 1e-6 0.4\n",
    " time v(vref) v(g1)\n 0.0 0.0 1.8\n 1e-6 0.4 x\n",
    " time v(vref) v(g1)\n 0.0 0.0 1.8\n 1e-6 nan 0.8\n",
])
def test_garbled_data_file_fails(tmp_path, text):
    with pytest.raises(measure.MeasureError):
        bench.read_data(write(tmp_path, text), 2)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        bench.read_data(tmp_path / "none.dat", 2)


def test_case_figure_from_rows():
    rows = [[t * 1e-6, 0.4 if t >= 30 else 0.0] + [0.0] * 5 for t in [k * 0.5 for k in range(203)]]
    figure, final = bench.settling(rows, by_name("ramp_1us"))
    assert figure == pytest.approx(29.0, abs=0.5) and final == 0.4


# ---------------------------------------------------------------- operating points
def test_gate_servo_result():
    assert bench.gate_voltage([[0.0, 0.8934, 6e-11]]) == 0.8934
    with pytest.raises(measure.MeasureError):
        bench.gate_voltage([[0.0, 1.6, 0.0]])
    with pytest.raises(measure.MeasureError):
        bench.gate_voltage([[0.0, 0.9, 0.0], [1.0, 0.9, 0.0]])


def test_zero_state_holds_outside_the_vref_limits():
    assert bench.holds(0.401) == 0
    assert bench.holds(0.3841) == 0 and bench.holds(0.4159) == 0
    assert bench.holds(0.3839) == 1 and bench.holds(0.4161) == 1
    assert bench.holds(0.0) == 1


def test_ngspice_failures_are_recognised():
    assert bench.FAILED.search("doAnalyses: TRAN:  Timestep too small; time = 1e-06")
    assert bench.FAILED.search("Error: no such vector v(x)")
    assert bench.FAILED.search("tran simulation(s) aborted")
    assert not bench.FAILED.search("Warning: singular matrix:  check nodes a and b")
    assert not bench.FAILED.search("Note: True gmin stepping completed")


def test_dc_check_fails_without_a_start_up_device(tmp_path, capsys):
    netlist = tmp_path / "bandgap.spice"
    netlist.write_text(STAND_IN.replace("xmkick g1 su vss vss sky130_fd_pr__nfet_01v8 w=2 l=2\n", ""))
    code = bench.main(["--kit", "sky130A", "--cell", "bandgap", "--dc", "--netlist", str(netlist),
                       "--header", str(tmp_path / "header.spice"), "--dir", str(tmp_path)])
    assert code == 2
    assert "0 start-up devices" in capsys.readouterr().err
    assert not (tmp_path / "rb_gate.sp").exists()


# ---------------------------------------------------------------- settle at the window's end
def test_points_after_the_window_are_not_read():
    times = [k * 0.5 for k in range(0, 241)]              # 0 to 120 us, ramp ends at 1 us
    values = [0.4 if t < 110 else 0.0 for t in times]       # dies after the window
    assert measure.settle(times, values, 1.0, 100.0, 0.384, 0.416) == 0


def test_final_value_is_taken_at_the_window_end_between_points():
    times = [0.0, 1.0, 50.0, 100.0, 102.0]
    values = [0.0, 0.0, 0.4, 0.4, 0.0]
    assert measure.settle(times, values, 1.0, 99.0, 0.384, 0.416) < 50


def test_settle_never_exceeds_the_window():
    times = [k * 1.0 for k in range(0, 102)]
    values = [0.4 + (0.02 if k % 2 else -0.02) for k in range(102)]
    assert measure.settle(times, values, 1.0, 100.0, 0.3, 0.5) <= 100.0


def test_not_a_number_fails():
    with pytest.raises(measure.MeasureError, match="not a number"):
        measure.settle([0.0, 1.0, 101.0], [0.0, float("nan"), 0.4], 1.0, 100.0, 0.384, 0.416)


def test_a_diverged_transient_fails():
    case = bench.cases()[0]
    rows = [[k * 1e-6] + [0.4] * len(bench.SAVED) for k in range(0, 102)]
    rows[50][1] = -8.4e6
    with pytest.raises(measure.MeasureError, match="diverged"):
        bench.settling(rows, case)
    rows[50][1] = 9.9
    bench.settling(rows, case)


def test_run_ending_just_inside_the_end_tolerance_is_read():
    times = [0.0, 1.0, 50.0, 100.99995]
    values = [0.0, 0.0, 0.4, 0.4]
    assert measure.settle(times, values, 1.0, 100.0, 0.384, 0.416) < 50


# ---------------------------------------------------------------- RB state with the start-up device
def test_rb_deck_keeps_the_kick_and_ramps_the_hold_down():
    ports, devices, found = stand_in()
    deck = bench.release_deck("/h.spice", ports, devices, found, bench.rb_held(), "sky130A", "bandgap")
    assert "\nxmkick g1 su vss vss " in deck
    for net, value in (("e1", "0.56"), ("b", "0.56"), ("e8", "0.56"), ("gs", "0"), ("xoa3.o2", "0")):
        assert f" {net} 0 i = pow(10, v(hold_log)) * (v({net}) - {value})\n" in deck
    assert "v(g1) -" not in deck and ".ic" not in deck and "uic" not in deck
    assert "\nvhold_log hold_log 0 pwl(0 -6 1000u -14)\n" in deck
    assert "\ntran 5u 2000u 0 5u\n" in deck
    assert "with its start-up device" in deck


def test_rb_deck_starts_from_the_rb_state():
    ports, devices, found = stand_in()
    deck = bench.release_deck("/h.spice", ports, devices, found, bench.rb_held(), "sky130A", "bandgap")
    nodesets = " ".join(line for line in deck.splitlines() if line.startswith(".nodeset")) + " "
    for net, value in (("e1", "0.56"), ("b", "0.56"), ("e8", "0.56"), ("v", "0.56"), ("gs", "0"),
                       ("xoa3.o2", "0"), ("g1", "{vdd-1.05}"), ("xoa1.o2", "{vdd-1.05}")):
        assert f"v({net})={value} " in nodesets
    assert f"v(su)={bench.RUNNING['su']} " in nodesets


def test_forced_rb_deck_sets_the_held_nets_by_ic():
    ports, devices, found = stand_in()
    deck = bench.release_deck("/h.spice", ports, devices, found, bench.rb_held(), "sky130A", "bandgap",
                              forced=True)
    ic = next(line for line in deck.splitlines() if line.startswith(".ic"))
    assert ic == ".ic v(e1)=0.56 v(b)=0.56 v(e8)=0.56 v(gs)=0 v(xoa3.o2)=0"
    nodesets = " ".join(line for line in deck.splitlines() if line.startswith(".nodeset")) + " "
    assert "v(g1)={vdd-1.05} " in nodesets and "v(e1)=" not in nodesets
    assert "set by .ic" in deck and "\ntran 5u 2000u 0 5u\n" in deck


def test_check_deck_solves_the_operating_point_alone():
    ports, devices, found = stand_in()
    deck = bench.release_deck("/h.spice", ports, devices, found, bench.rb_held(), "sky130A", "bandgap",
                              check=True)
    assert "\nop\nwrdata rb_held_check.dat v(vref)\n" in deck
    assert "tran " not in deck and ".ic" not in deck


DIVIDER = """* divider
v1 a 0 dc 1
r1 a b 1k
r2 b 0 1k
.control
set wr_singlescale
set wr_vecnames
op
wrdata {name}.dat v(b)
.endc
.end
"""


def test_newton_solved_on_a_clean_operating_point(tmp_path):
    (tmp_path / "ok.sp").write_text(DIVIDER.format(name="ok"))
    assert bench.newton_solved(tmp_path, "ok")


def test_newton_solved_refuses_a_failed_or_empty_run(tmp_path):
    (tmp_path / "bad.sp").write_text(DIVIDER.format(name="bad").replace("v(b)", "v(b) v(nosuchnode)"))
    assert not bench.newton_solved(tmp_path, "bad")
    (tmp_path / "none.sp").write_text(DIVIDER.format(name="other"))
    assert not bench.newton_solved(tmp_path, "none")
    assert not bench.newton_solved(tmp_path, "missing")


def test_stepping_notes_are_not_a_direct_solution():
    for line in ("Note: Starting dynamic gmin stepping", "Note: Starting source stepping",
                 "Note: Transient op started"):
        assert bench.STEPPED.search(line)
    assert not bench.STEPPED.search("Note: Simulation executed from .control section")


def test_rb_release_reads_vref_at_the_window_end():
    case = bench.rb_held()
    rows = [[k * 5e-6, 0.2 if k < 300 else 0.401] + [0.0] * (len(bench.SAVED) - 1) for k in range(401)]
    assert bench.settling(rows, case)[1] == 0.401
    with pytest.raises(measure.MeasureError, match="before the window ends"):
        bench.settling(rows[:-2], case)


def test_running_deck_starts_from_every_running_nodeset():
    ports, devices, found = stand_in()
    deck = bench.running_deck("/h.spice", ports, devices, found, "sky130A", "bandgap")
    nodesets = next(line for line in deck.splitlines() if line.startswith(".nodeset"))
    assert "v(g1)=" in nodesets and "v(gs)=" in nodesets and "v(xoa3.o2)=" in nodesets
    assert "\nop\n" in deck and ".ic" not in deck


def test_running_vref_must_be_solved_from_the_nodesets():
    rows = [[0.0, 0.4017, *[0.0] * (len(bench.SAVED) - 1)]]
    assert bench.running_vref(rows, "Note: Simulation executed from .control section") == 0.4017
    for line in ("Note: Starting dynamic gmin stepping", "Note: Starting source stepping",
                 "Note: Transient op started"):
        with pytest.raises(measure.MeasureError, match="not solved from its nodesets"):
            bench.running_vref(rows, line)
    with pytest.raises(measure.MeasureError, match="rows, not one"):
        bench.running_vref(rows * 2, "")
    with pytest.raises(measure.MeasureError, match="VREF at"):
        bench.running_vref([[0.0, -0.1, *[0.0] * (len(bench.SAVED) - 1)]], "")


def test_deviation_just_inside_and_past_one_percent_both_ways():
    assert bench.deviation_pct(0.40399, 0.4) == pytest.approx(0.9975)
    assert bench.deviation_pct(0.40401, 0.4) == pytest.approx(1.0025)
    assert bench.deviation_pct(0.39601, 0.4) == pytest.approx(-0.9975)
    assert bench.deviation_pct(0.39599, 0.4) == pytest.approx(-1.0025)
    assert bench.deviation_pct(0.2, 0.4) == pytest.approx(-50)
    with pytest.raises(measure.MeasureError):
        bench.deviation_pct(0.4, 0.0)


def test_rb_ramp_runs_ten_ms_and_a_window_of_two():
    case = bench.rb_ramp()
    assert case.uic and case.ramp_us == 10000 and case.window_us == 2000
    ports, devices, found = stand_in()
    deck = bench.tran_deck("/h.spice", ports, devices, found, case, "sky130A", "bandgap")
    assert "\nvtop_vdd vdd 0 pwl(0 0 10000u {vdd})\n" in deck
    assert f"\ntran {case.max_step} 12000u 0 {case.max_step} uic\n" in deck


def test_rb_modes_exclude_each_other(tmp_path):
    with pytest.raises(SystemExit):
        bench.main(["--kit", "sky130A", "--cell", "bandgap", "--dc", "--rb", "--netlist", "x", "--header", "y",
                    "--dir", str(tmp_path)])

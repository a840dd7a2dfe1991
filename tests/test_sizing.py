# ------------------------------------------------------------------
# test_sizing.py: worked case, closed form, fit and box TC
# ------------------------------------------------------------------

import math

import pytest
from scipy.optimize import fsolve

from arolay import sizing
from arolay.sizing import (K_Q, T_MAX, T_MIN, T_R, SizingError, box_tc_ppm, check_fit, closed_form, exponent,
                           fit, lam, minmax_a1, vbe_exact, vbe_hat)

GATE = 1.5e-7

# printed in the section "Theoretical design using the approximation"
PRINTED = {"eta": 4.6993044, "vg0": 1.1342006, "a1": 0.8286549, "a2": -0.6523192, "vbe1_r": 0.7136765}


def worked_case():
    vbe2 = [vbe_exact(t, 0.600, 2.5, 0) for t in (T_MIN, T_R, T_MAX)]
    found = fit(*vbe2, m=0)
    solution = closed_form(0.200, found.eta, found.vg0, 1, 0, 0.600)
    return found, solution


# ---------------------------------------------------------------- regression
def test_worked_case_to_printed_digits():
    found, solution = worked_case()
    got = {"eta": found.eta, "vg0": found.vg0, "a1": solution.a1, "a2": solution.a2, "vbe1_r": solution.vbe1_r}
    for name, printed in PRINTED.items():
        assert abs(got[name] - printed) <= GATE, f"{name} = {got[name]:.9f}, printed {printed}"


def test_gate_is_tight_enough_to_fail():
    found, _ = worked_case()
    assert abs(found.eta + 2 * GATE - PRINTED["eta"]) > GATE


# ---------------------------------------------------------------- closed form against a numeric solve
def numeric_solution(vref, eta, vg0, m1, m2, vbe2_r):
    """Equations (5) to (7): VREF-hat meets VREF at three temperatures, so slope and curvature vanish."""
    temps = (T_MIN, 300.0, T_MAX)

    def residuals(x):
        a1, a2, vbe1_r = x
        return [a1 * vbe_hat(t, vbe1_r, vg0, eta, m1) + a2 * vbe_hat(t, vbe2_r, vg0, eta, m2) - vref for t in temps]

    x, info, flag, message = fsolve(residuals, [2.0, -1.5, 0.7], full_output=True, xtol=1e-13)
    assert flag == 1, message
    return x


@pytest.mark.parametrize("point", [
    (0.400, 6.24, 1.0955, 0.82, 0.05, 0.62),
    (0.400, 4.21, 0.979, 1.0, 0.0, 0.70),
])
def test_closed_form_meets_numeric_solve(point):
    vref, eta, vg0, m1, m2, vbe2_r = point
    solution = closed_form(vref, eta, vg0, m1, m2, vbe2_r)
    a1, a2, vbe1_r = numeric_solution(*point)
    assert solution.a1 == pytest.approx(a1, rel=1e-9)
    assert solution.a2 == pytest.approx(a2, rel=1e-9)
    assert solution.vbe1_r == pytest.approx(vbe1_r, rel=1e-9)

    # both conditions of the method hold
    assert solution.a1 * (eta - m1) + solution.a2 * (eta - m2) == pytest.approx(0, abs=1e-12)
    slope = solution.a1 * lam(solution.vbe1_r, vg0, eta, m1) + solution.a2 * lam(vbe2_r, vg0, eta, m2)
    assert slope == pytest.approx(0, abs=1e-12)


def test_paper_ratio_for_ptat_and_constant_bias():
    solution = closed_form(0.2, 4.7, 1.13, 1, 0, 0.6)
    assert solution.a1 / solution.a2 == pytest.approx(-4.7 / 3.7)


@pytest.mark.parametrize("m1, m2, eta", [(1, 1, 5), (1, 0, 0)])
def test_closed_form_refuses_degenerate(m1, m2, eta):
    with pytest.raises(SizingError):
        closed_form(0.4, eta, 1.1, m1, m2, 0.6)


# ---------------------------------------------------------------- fit
def test_fit_recovers_its_own_curve():
    points = [vbe_hat(t, 0.65, 1.10, 6.0, 0.8) for t in (T_MIN, T_R, T_MAX)]
    found = fit(*points, m=0.8)
    assert found.eta == pytest.approx(6.0, rel=1e-9)
    assert found.vg0 == pytest.approx(1.10, rel=1e-9)


def test_fit_just_inside_and_outside_tolerance():
    found = fit(0.75, 0.65, 0.55, m=1)
    points = [(t, vbe_hat(t, found.vbe_r, found.vg0, found.eta, found.m)) for t in (T_MIN, T_R, T_MAX)]
    inside = [(t, v + 0.99 * sizing.FIT_TOLERANCE) if t == T_MAX else (t, v) for t, v in points]
    outside = [(t, v + 1.01 * sizing.FIT_TOLERANCE) if t == T_MAX else (t, v) for t, v in points]
    check_fit(found, inside)
    with pytest.raises(SizingError, match="misses VBE at 373.15 K"):
        check_fit(found, outside)


@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "0.6", True])
def test_fit_refuses_garbled_input(bad):
    with pytest.raises(SizingError):
        fit(0.75, bad, 0.55, m=1)


# ---------------------------------------------------------------- box TC and min-max
def test_box_tc_by_hand():
    # 400 mV with 1 mV between its extremes over 100 K is 25 ppm/K
    assert box_tc_ppm([0.4000, 0.4010, 0.4005], [0, 50, 100], 0.4) == pytest.approx(25.0)


def test_box_tc_picks_extremes_in_either_order():
    temps = [0, 50, 100]
    assert box_tc_ppm([0.401, 0.400, 0.402], temps, 0.4) == box_tc_ppm([0.402, 0.400, 0.401], temps, 0.4)


@pytest.mark.parametrize("values, temps, reference", [([0.4], [0], 0.4), ([0.4, 0.4], [0, 50, 100], 0.4),
                                                      ([0.4, 0.4], [0, 100], 0.0)])
def test_box_tc_refuses_bad_input(values, temps, reference):
    with pytest.raises(SizingError):
        box_tc_ppm(values, temps, reference)


def test_minmax_no_worse_than_closed_form():
    temps = [T_MIN + 2 * k for k in range(51)]
    vbe1 = [vbe_exact(t, 0.70, 4.0, 0.8) for t in temps]
    vbe2 = [vbe_exact(t, 0.62, 4.0, 0.0) for t in temps]
    index = temps.index(T_R)
    found = fit(vbe2[0], vbe2[index], vbe2[-1], m=0)
    solution = closed_form(0.4, found.eta, found.vg0, 0.8, 0, vbe2[index])
    a2 = (0.4 - solution.a1 * vbe1[index]) / vbe2[index]
    closed_tc = box_tc_ppm([solution.a1 * x + a2 * y for x, y in zip(vbe1, vbe2)], temps, 0.4)
    a1, a2, tc = minmax_a1(vbe1, vbe2, temps, 0.4, index)
    assert tc <= closed_tc + 1e-9
    assert a1 * vbe1[index] + a2 * vbe2[index] == pytest.approx(0.4)
    for step in (-1e-3, 1e-3):
        moved = a1 + step
        other = (0.4 - moved * vbe1[index]) / vbe2[index]
        assert box_tc_ppm([moved * x + other * y for x, y in zip(vbe1, vbe2)], temps, 0.4) >= tc


# ---------------------------------------------------------------- bias exponent
def test_exponent_of_ptat_and_flat():
    assert exponent(T_MIN * 1e-9, T_MAX * 1e-9) == pytest.approx(1.0)
    assert exponent(1e-6, 1e-6) == 0.0


@pytest.mark.parametrize("low, high", [(0.0, 1e-6), (1e-6, -1e-6), (float("nan"), 1e-6)])
def test_exponent_refuses_bad_current(low, high):
    with pytest.raises(SizingError):
        exponent(low, high)


def test_thermal_voltage_constant():
    assert K_Q * T_R == pytest.approx(0.027846, abs=1e-6)
    assert math.isclose(T_R - T_MIN, T_MAX - T_R)


# ---------------------------------------------------------------- supply current
SUPPLY = dict(ib=2e-6, iq2=1e-6, vbe1=0.6, vbe2=0.55, vref=0.4, a1=2.5, a2=-2.0, rout=400e3, k=1, n=4,
              ota=4.5e-6, startup=0.2e-6)


def test_supply_current_by_hand():
    # IR1 = 2.5 x 0.6 / 400k = 3.75 uA, I2 = 2 x 0.55 / 400k = 2.75 uA, M4 = M7 = 1 uA
    branches = sizing.supply_current(**SUPPLY)
    assert branches["m6"] == pytest.approx(2.75e-6)
    assert branches["m5"] == pytest.approx(2.75e-6 / 4)
    assert branches["m4"] == pytest.approx(1.0e-6)
    hand = 4e-6 + 1e-6 + 0.6875e-6 + 2.75e-6 + 1e-6 + 1e-6 + 4.5e-6 + 0.2e-6
    assert branches["total"] == pytest.approx(hand)


def test_supply_current_m4_off_refused():
    # I2 just above VBE1/R1 leaves M4 with nothing
    with pytest.raises(SizingError, match="M4"):
        sizing.supply_current(**dict(SUPPLY, a2=-2.7273))


@pytest.mark.parametrize("name, bad", [("ib", -1e-6), ("rout", 0.0), ("vbe1", float("nan")), ("a2", 0.5),
                                       ("n", None)])
def test_supply_current_refuses_bad_input(name, bad):
    with pytest.raises(SizingError):
        sizing.supply_current(**dict(SUPPLY, **{name: bad}))


def test_supply_total_of_committed_sizing_by_hand():
    """The cold-end total of the supply corner, from the file's own bias and coefficients."""
    import tomllib
    with open("designs/bandgap/sky130A/sizing.toml", "rb") as handle:
        data = tomllib.load(handle)
    corner = data["supply"]["corner_0"]
    branches = ("core_ua", "q2_bias_ua", "m5_ua", "m6_ua", "m4_ua", "m7_ua", "otas_ua", "startup_ua")
    assert corner["total_ua"] == pytest.approx(sum(corner[key] for key in branches))
    assert corner["m5_ua"] == pytest.approx(corner["m6_ua"] / data["mirrors"]["n"])
    assert corner["m7_ua"] == pytest.approx(data["mirrors"]["k"] * corner["m4_ua"])
    assert corner["total_ua"] < 25


# ---------------------------------------------------------------- mismatch allocation
def test_allocation_meets_target_with_areas_in_proportion():
    areas, shares = sizing.allocate({"a": 2.0, "b": 6.0}, 3.0, fixed=1.0)
    assert areas["b"] / areas["a"] == pytest.approx(3.0)
    assert math.sqrt(1.0 + sum(s * s for s in shares.values())) == pytest.approx(3.0)


def test_allocation_same_in_either_order():
    one, _ = sizing.allocate({"a": 2.0, "b": 6.0}, 3.0)
    two, _ = sizing.allocate({"b": 6.0, "a": 2.0}, 3.0)
    assert one == pytest.approx(two)


@pytest.mark.parametrize("terms, fixed", [({"a": 1.0}, 3.0), ({"a": 1.0}, 3.0001), ({"a": 0.0}, 0.0),
                                          ({"a": float("nan")}, 0.0)])
def test_allocation_refuses(terms, fixed):
    with pytest.raises(SizingError):
        sizing.allocate(terms, 3.0, fixed)


def test_pair_spread_by_hand():
    # equal halves of 8 um2 each: A / sqrt(8)
    assert sizing.pair_spread(4.0, 16.0) == pytest.approx(4.0 / math.sqrt(8.0))
    # 1:4 with 10 um2: sides of 2 and 8 um2, A sqrt(1/2 + 1/8) / sqrt(2)
    assert sizing.pair_spread(1.0, 10.0, 1, 4) == pytest.approx(math.sqrt(0.5 + 0.125) / math.sqrt(2))


def test_bjt_term_by_hand():
    # (a1 + g)^2 / 1 + g^2 / 8 + a2^2 / 16 with a1 = 2, g = 1, a2 = -2: 9 + 0.125 + 0.25
    assert sizing.bjt_term(0.1, 2.0, -2.0, 1.0, (1, 8, 16)) == pytest.approx(0.1 * math.sqrt(9.375))


# ---------------------------------------------------------------- small pieces
@pytest.mark.parametrize("gain, units", [(2 / 3, (3, 2)), (0.25, (4, 1)), (1.0, (1, 1)), (0.3, (7, 2)),
                                         (3.4, (2, 7))])
def test_mirror_units_nearest(gain, units):
    assert sizing.mirror_units(gain) == units


def test_resistor_size_nearest_area_either_order():
    line = {w: sizing.Line("r", w, 0.0, 1000.0 / w, 0.0) for w in (1.0, 2.0, 4.0)}
    # 100 kOhm: lengths 100, 200, 400 um give 100, 400, 1600 um2
    assert sizing.resistor_size(line, 1e5, 450.0, (1.0, 2.0, 4.0)) == (2.0, 200.0)
    assert sizing.resistor_size(line, 1e5, 450.0, (4.0, 2.0, 1.0)) == (2.0, 200.0)
    assert sizing.resistor_size(line, 1e5, 1e5, (1.0, 2.0, 4.0))[0] == 4.0


def test_resistor_line_refuses_impossible_value():
    with pytest.raises(SizingError):
        sizing.Line("r", 1.0, 500.0, 100.0, 0.0).length(400.0)


@pytest.mark.parametrize("text, value", [("1u", 1e-6), ("0.4", 0.4), ("2meg", 2e6), ("10n", 1e-8)])
def test_spice_number(text, value):
    assert sizing.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "u1", "1x", "one"])
def test_spice_number_refuses_garbled(text):
    with pytest.raises(SizingError):
        sizing.spice_number(text)


def test_toml_refuses_nan():
    with pytest.raises(SizingError):
        sizing.toml_value(float("nan"))


# ---------------------------------------------------------------- input guards
MARGIN = sizing.ETA_MARGIN


@pytest.mark.parametrize("eta", [1e-12, MARGIN * 0.999, 1.0, 1.0 - MARGIN * 0.999, 1.0 + MARGIN * 0.999])
def test_closed_form_refuses_eta_next_to_an_exponent(eta):
    with pytest.raises(SizingError, match="within"):
        closed_form(0.4, eta, 1.1, 1.0, 0.0, 0.6)


def test_closed_form_accepts_eta_just_past_the_margin():
    solution = closed_form(0.4, 1.0 + MARGIN * 1.001, 1.1, 1.0, 0.0, 0.6)
    assert solution.a1 > 0 > solution.a2


@pytest.mark.parametrize("eta, m1, m2", [(0.5, 1.0, 0.0), (0.3, 0.8, -0.1), (0.5, 0.0, 1.0)])
def test_closed_form_refuses_coefficients_of_one_sign(eta, m1, m2):
    with pytest.raises(SizingError, match="opposite sign"):
        closed_form(0.4, eta, 1.1, m1, m2, 0.6)


@pytest.mark.parametrize("vref", [-0.4, 0.0, float("nan"), float("inf"), None])
def test_closed_form_refuses_bad_vref(vref):
    with pytest.raises(SizingError):
        closed_form(vref, 5.0, 1.1, 1.0, 0.0, 0.6)


@pytest.mark.parametrize("vg0", [0.0, -1.1, float("nan")])
def test_closed_form_refuses_bad_vg0(vg0):
    with pytest.raises(SizingError):
        closed_form(0.4, 5.0, vg0, 1.0, 0.0, 0.6)


def test_closed_form_accepts_smallest_positive_inputs():
    solution = closed_form(1e-6, 5.0, 1e-6, 1.0, 0.0, 0.6)
    assert solution.a1 > 0 > solution.a2


@pytest.mark.parametrize("vbe_max", [0.65, 0.65 + 1e-6, 0.75])
def test_fit_refuses_vbe_that_does_not_fall(vbe_max):
    with pytest.raises(SizingError, match="does not fall"):
        fit(0.75, 0.65, vbe_max, m=0)


def test_fit_refuses_vbe_rising_at_the_cold_end():
    with pytest.raises(SizingError, match="does not fall"):
        fit(0.65, 0.65, 0.55, m=0)


def test_fit_accepts_vbe_just_falling():
    found = fit(0.65 + 1e-6, 0.65, 0.65 - 1e-6, m=0)
    assert math.isfinite(found.eta)


def test_locked_corner_of_unknown_kit():
    with pytest.raises(SizingError, match="nokit"):
        sizing.locked_corner("nokit", "tt")


def test_locked_corner_read_from_the_project_root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert sizing.locked_corner("sky130A", sizing.SUPPLY_CORNER)["process"] == "ff"


def test_size_refuses_missing_limits_before_the_first_run(tmp_path, monkeypatch):
    def no_run(*args, **kwargs):
        raise AssertionError("a simulation was started")

    monkeypatch.setattr(sizing, "ROOT", tmp_path)
    monkeypatch.setattr(sizing.spice, "version", no_run)
    monkeypatch.setattr(sizing.spice, "run", no_run)
    with pytest.raises(SizingError, match="limits"):
        sizing.sizing_text("sky130A", 0.4, 1e-6, tmp_path / "run", "arolay size")


@pytest.mark.parametrize("refusal", [
    lambda: closed_form(0.4, 5.0, 0.0, 1.0, 0.0, 0.6),
    lambda: closed_form(-0.4, 5.0, 1.1, 1.0, 0.0, 0.6),
    lambda: sizing.locked_corner("nokit", "tt"),
    lambda: fit(0.55, 0.65, 0.75, m=0),
], ids=["vg0_zero", "vref_negative", "corner_nokit", "vbe_rising"])
def test_command_line_prints_one_line_and_exits_2(refusal, monkeypatch, capsys, tmp_path):
    from arolay import cli
    monkeypatch.setattr(sizing, "sizing_text", lambda *args: refusal())
    code = cli.main(["size", "--kit", "sky130A", "--out", str(tmp_path), "--run", str(tmp_path / "run")])
    err = capsys.readouterr().err
    assert code == 2
    assert len(err.splitlines()) == 1 and err.startswith("arolay: ")

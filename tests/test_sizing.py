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
SUPPLY = dict(core=3.5e-6, q2_bias=1.2e-6, vbe1=0.6, vbe2=0.55, r1=1.2e6, r2=200e3, k=1, otas=1.8e-6,
              cascode_bias=0.5e-6, startup=0.3e-6)


def test_supply_current_by_hand():
    # IR1 = 0.6 / 1.2M = 0.5 uA, IR2 = 0.05 / 200k = 0.25 uA, M4 = M7 = 0.75 uA
    branches = sizing.supply_current(**SUPPLY)
    assert branches["m4"] == pytest.approx(0.75e-6)
    assert branches["m7"] == pytest.approx(0.75e-6)
    hand = 3.5e-6 + 1.2e-6 + 2 * 0.75e-6 + 1.8e-6 + 0.5e-6 + 0.3e-6
    assert branches["total"] == pytest.approx(hand)
    assert sizing.supply_current(**dict(SUPPLY, k=2))["m7"] == pytest.approx(1.5e-6)


def test_supply_current_ms_sourcing_refused_just_past():
    sizing.supply_current(**dict(SUPPLY, vbe2=0.6 - 1e-6))
    with pytest.raises(SizingError, match="MS would have to source"):
        sizing.supply_current(**dict(SUPPLY, vbe2=0.6))


@pytest.mark.parametrize("name, bad", [("core", -1e-6), ("r1", 0.0), ("vbe1", float("nan")), ("k", 0),
                                       ("otas", None), ("startup", "0.3u")])
def test_supply_current_refuses_bad_input(name, bad):
    with pytest.raises(SizingError):
        sizing.supply_current(**dict(SUPPLY, **{name: bad}))


def committed_sizing():
    import tomllib
    with open("designs/bandgap/sky130A/sizing.toml", "rb") as handle:
        return tomllib.load(handle)


BRANCH_KEYS = ("core_ua", "q2_bias_ua", "m4_ua", "m7_ua", "otas_ua", "cascode_bias_ua", "startup_ua")


@pytest.mark.parametrize("condition", ["tt_50", "corner_0"])
def test_supply_total_of_committed_sizing_by_hand(condition):
    """Every branch booked, M4 from the drawn resistors at the condition's unit resistance."""
    data = committed_sizing()
    table, bias = data["supply"][condition], data["ratio_resistors"]
    assert table["total_ua"] == pytest.approx(sum(table[key] for key in BRANCH_KEYS))
    assert all(table[key] > 0 for key in BRANCH_KEYS)
    assert not any(key.startswith(("m5", "m6")) for key in table)
    assert table["m7_ua"] == pytest.approx(data["mirrors"]["k"] * table["m4_ua"])
    assert table["total_ua"] < 25
    if condition == "tt_50":
        final = data["solution"]["minmax"]
        vbe1 = data["fit"]["q1"]["vbe_r_v"]
        vbe2 = data["fit"]["q2"]["vbe_r_v"]
        unit = table["unit_ohms"]
        m4 = vbe1 / (bias["r1_units"] * unit) + (vbe1 - vbe2) / (bias["r2_units"] * unit)
        assert table["m4_ua"] == pytest.approx(m4 * 1e6, rel=1e-9)
        assert final["a1"] > 0


# ---------------------------------------------------------------- ratio resistors
A1, A2 = 2.634678983, -2.269820751


def test_unit_counts_of_the_committed_coefficients():
    n1, n2, no, ratio_miss, scale_miss = sizing.unit_counts(A1, A2, 1)
    assert (n1, n2, no) == (112, 18, 41)
    assert ratio_miss == pytest.approx(18 / 112 / ((A1 + A2) / -A2) - 1)
    assert scale_miss == pytest.approx(41 / 18 / -A2 - 1)


def test_unit_counts_smallest_total_by_brute_force():
    ratio, scale = (A1 + A2) / -A2, -A2
    totals = [n1 + n2 + no for n1 in range(1, 120) for n2 in range(1, 30) for no in range(1, 80)
              if abs(n2 / n1 / ratio - 1) <= sizing.RATIO_TOLERANCE and abs(no / n2 / scale - 1) <= sizing.SCALE_TOLERANCE]
    assert min(totals) == 171


def test_unit_counts_largest_total_just_past():
    assert sizing.unit_counts(A1, A2, 1, largest=171)[:3] == (112, 18, 41)
    with pytest.raises(SizingError, match="no counts of 170 units or fewer") as error:
        sizing.unit_counts(A1, A2, 1, largest=170)
    assert len(str(error.value).splitlines()) == 1


def test_unit_counts_ratio_tolerance_just_past():
    miss = abs(18 / 112 / ((A1 + A2) / -A2) - 1)
    assert sizing.unit_counts(A1, A2, 1, ratio_tolerance=miss * 1.001)[:3] == (112, 18, 41)
    assert sizing.unit_counts(A1, A2, 1, ratio_tolerance=miss * 0.999)[:3] != (112, 18, 41)


def test_unit_counts_scale_follows_k():
    n1, n2, no, _, _ = sizing.unit_counts(A1, A2, 2)
    assert abs(no / n2 / (-A2 / 2) - 1) <= sizing.SCALE_TOLERANCE


@pytest.mark.parametrize("a1, a2, k", [(2.0, -2.0, 1), (1.0, -2.0, 1), (2.0, 0.0, 1), (2.0, -1.0, 0),
                                       (float("nan"), -1.0, 1), (2.0, None, 1)])
def test_unit_counts_refuses(a1, a2, k):
    with pytest.raises(SizingError):
        sizing.unit_counts(a1, a2, k)


def test_realised_coefficients_by_hand():
    a1, a2 = sizing.realised(112, 18, 41, 1)
    assert a1 == pytest.approx(41 / 112 + 41 / 18)
    assert a2 == pytest.approx(-41 / 18)


def flat_lines(widths):
    # 1 kOhm a square and no heads: a 10 kOhm unit is 10 w long, 10 w^2 in area
    return {w: sizing.Line("r", w, 0.0, 1000.0 / w, 0.0) for w in widths}


def test_ratio_unit_least_width_that_meets():
    # 40 units of 10 w^2: 400, 1600 and 6400 um2
    lines = flat_lines((1.0, 2.0, 4.0))
    need = sizing.resistor_spread(2.0, 1600.0)
    assert sizing.ratio_unit(lines, (1.0, 2.0, 4.0), 1e4, 40, 2.0, need * 1.001)[:2] == (2.0, 20.0)
    assert sizing.ratio_unit(lines, (4.0, 1.0, 2.0), 1e4, 40, 2.0, need * 1.001)[:2] == (2.0, 20.0)
    assert sizing.ratio_unit(lines, (1.0, 2.0, 4.0), 1e4, 40, 2.0, need * 0.999)[0] == 4.0


def test_ratio_unit_nearest_where_none_meets():
    lines = flat_lines((1.0, 2.0, 4.0))
    for order in ((1.0, 2.0, 4.0), (4.0, 2.0, 1.0)):
        assert sizing.ratio_unit(lines, order, 1e4, 40, 2.0, 1e-9)[0] == 4.0


def test_ratio_unit_length_on_the_step():
    lines = {1.0: sizing.Line("r", 1.0, 100.0, 700.0, 0.0)}
    width, length, area = sizing.ratio_unit(lines, (1.0,), 9757.0, 41, 2.0, 1.0)
    assert length == pytest.approx(13.80)
    assert area == pytest.approx(41 * 13.80)


def test_ratio_unit_budget_just_past():
    lines = {w: sizing.Line("r", w, 0.0, 1e3 / w, 0.0) for w in (1.0, 2.0, 4.0)}
    # a 1e4 Ohm unit is 10 um long at w = 1, 20 um at w = 2 and 40 um at w = 4
    need = 1e-9
    assert sizing.ratio_unit(lines, (1.0, 2.0, 4.0), 1e4, 40, 2.0, need, total=100, budget=16000)[0] == 4.0
    assert sizing.ratio_unit(lines, (1.0, 2.0, 4.0), 1e4, 40, 2.0, need, total=100, budget=15999)[0] == 2.0
    with pytest.raises(SizingError, match="within 999 um2"):
        sizing.ratio_unit(lines, (1.0, 2.0, 4.0), 1e4, 40, 2.0, need, total=100, budget=999)


def test_ratio_unit_refuses_a_unit_no_width_makes():
    with pytest.raises(SizingError):
        sizing.ratio_unit({1.0: sizing.Line("r", 1.0, 500.0, 100.0, 0.0)}, (1.0,), 400.0, 10, 2.0, 1e-3)


def test_committed_resistors_are_counts_of_one_unit():
    data = committed_sizing()
    bias, resistors = data["ratio_resistors"], data["resistors"]
    assert "R2p" not in resistors
    for name, key in (("R1", "r1_units"), ("R2", "r2_units"), ("ROUT", "rout_units")):
        table = resistors[name]
        assert (table["w_um"], table["unit_l_um"], table["units"]) == (bias["unit_w_um"], bias["unit_l_um"], bias[key])
        assert table["l_um"] == pytest.approx(table["units"] * table["unit_l_um"])
        assert table["area_um2"] == pytest.approx(table["w_um"] * table["l_um"])
        assert table["ohms"] == pytest.approx(table["units"] * bias["unit_ohms"])
    # the widest unit within the area budget; ROUT's sigma is recorded against its allowance
    assert bias["area_um2"] == pytest.approx(sum(resistors[name]["area_um2"] for name in ("R1", "R2", "ROUT")))
    assert bias["area_um2"] <= bias["area_budget_um2"]
    assert all(resistors[name]["sigma_pct"] <= resistors[name]["allowance_pct"] for name in ("R1", "R2"))
    drawn = data["solution"]["drawn"]
    assert drawn["a1"] == pytest.approx(sizing.realised(bias["r1_units"], bias["r2_units"], bias["rout_units"], 1)[0])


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
    lambda: sizing.unit_counts(2.634678983, -2.269820751, 1, largest=170),
], ids=["vg0_zero", "vref_negative", "corner_nokit", "vbe_rising", "counts"])
def test_command_line_prints_one_line_and_exits_2(refusal, monkeypatch, capsys, tmp_path):
    from arolay import cli
    monkeypatch.setattr(sizing, "sizing_text", lambda *args: refusal())
    code = cli.main(["size", "--kit", "sky130A", "--out", str(tmp_path), "--run", str(tmp_path / "run")])
    err = capsys.readouterr().err
    assert code == 2
    assert len(err.splitlines()) == 1 and err.startswith("arolay: ")


# ---------------------------------------------------------------- supply branches
BANDGAP = "designs/bandgap/sky130A/bandgap.toml"


def block_copy(tmp_path, extra="", drop=None):
    import shutil
    shutil.copy("designs/bandgap/sky130A/ota.toml", tmp_path / "ota.toml")
    text = open(BANDGAP).read()
    if drop:
        entries = text.split("[[instance]]")
        text = "[[instance]]".join(entry for entry in entries if f'name = "{drop}' not in entry)
    (tmp_path / "bandgap.toml").write_text(text + extra)
    from arolay import block
    return block.read(tmp_path / "bandgap.toml")


def test_booked_branches_of_the_block():
    from arolay import block
    groups = sizing.booked(block.read(BANDGAP))
    names = {branch: sorted(i.name for i in members) for branch, members in groups.items()}
    assert names["core"] == ["mcore"]
    assert names["otas"] == ["oa1", "oa2", "oa3"]
    assert names["startup"] == [f"mup_{i}" for i in range(4)]
    assert len(names["cascode_bias"]) == 11 and "mgc" in names["cascode_bias"]


EXTRA = '''
[[instance]]
name = "mextra"
cell = "pfet_w2l2"
pins = {{ D = "g1", G = "g1", S = "{source}", B = "{source}" }}
'''


def test_booked_refuses_an_unbooked_device_on_vdd(tmp_path):
    with pytest.raises(SizingError, match="mextra draws from vdd"):
        sizing.booked(block_copy(tmp_path, EXTRA.format(source="vdd")))


def test_booked_accepts_a_device_off_vdd(tmp_path):
    assert len(sizing.booked(block_copy(tmp_path, EXTRA.format(source="vss")))["core"]) == 1


def test_booked_refuses_a_missing_branch(tmp_path):
    with pytest.raises(SizingError, match="startup"):
        sizing.booked(block_copy(tmp_path, drop="mup_"))


ROW = {"core": 3.0e-6, "q2_bias": 1.0e-6, "db": 1.0e-6, "otas": 1.8e-6, "cascode_bias": 0.5e-6, "startup": 0.3e-6,
       "loop": 0.0, "gate": 0.8}


def test_branch_figures_split_the_core():
    found = sizing.branch_figures(ROW, 1.0e-6)
    assert found["core"] == pytest.approx(2.0e-6)
    assert found["q2_bias"] == pytest.approx(1.0e-6)


@pytest.mark.parametrize("key, inside, outside", [
    ("loop", 0.999 * sizing.LOOP_MISS, 1.001 * sizing.LOOP_MISS),
    ("loop", -0.999 * sizing.LOOP_MISS, -1.001 * sizing.LOOP_MISS),
    ("core", 3.0e-6 * (1 + 0.999 * sizing.CORE_SUM_MISS), 3.0e-6 * (1 + 1.001 * sizing.CORE_SUM_MISS)),
    ("core", 3.0e-6 * (1 - 0.999 * sizing.CORE_SUM_MISS), 3.0e-6 * (1 - 1.001 * sizing.CORE_SUM_MISS)),
    ("startup", 0.0, -1e-12),
])
def test_branch_figures_just_past(key, inside, outside):
    sizing.branch_figures(dict(ROW, **{key: inside}), 1.0e-6)
    with pytest.raises(SizingError):
        sizing.branch_figures(dict(ROW, **{key: outside}), 1.0e-6)


def test_branch_figures_refuse_a_missing_figure():
    row = dict(ROW)
    del row["otas"]
    with pytest.raises(KeyError):
        sizing.branch_figures(row, 1.0e-6)

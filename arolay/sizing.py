# ------------------------------------------------------------------
# sizing.py: sum-of-VBE coefficients and bandgap design numbers
# ------------------------------------------------------------------
#
# The method is that of "Design methods of low-voltage curvature-corrected
# bipolar bandgap references based on the sum of base-emitter voltages",
# section "Design methods": VREF = a1 VBE1 + a2 VBE2, with each VBE
# approximated by equation (4) and fitted at Tmin, Tr and Tmax.

import math
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from arolay import kits, matching, spice

K_Q   = 8.617e-5        # k/q in V/K
T_MIN = 273.15
T_R   = 323.15
T_MAX = 373.15

# Varshni band gap of silicon: VG(0), alpha, beta
VARSHNI = (1.1557, 7.021e-4, 1108.0)

# largest miss of the fit at its own three points
FIT_TOLERANCE = 1e-9

# Closer than this to a bias exponent, eta-hat drives a2 to zero or VBE1(Tr)
# without bound, and 0.3 mV of VBE already moves the fit by 0.5.
ETA_MARGIN = 0.1

# the project root, which holds signoff/
ROOT = Path(__file__).resolve().parents[1]


class SizingError(ValueError):
    pass


# ---------------------------------------------------------------- band gap and VBE
def varshni(temp):
    vg0, alpha, beta = VARSHNI
    return vg0 - alpha * temp * temp / (temp + beta)


def vbe_exact(temp, vbe_r, eta, m, t_r=T_R):
    """Equation (2), with the Varshni band gap."""
    return (varshni(temp) - varshni(t_r) * temp / t_r + vbe_r * temp / t_r
            - K_Q * temp * (eta - m) * math.log(temp / t_r))


def vbe_hat(temp, vbe_r, vg0, eta, m, t_r=T_R):
    """Equation (4); the constant and linear terms collapse to VBE(Tr) T/Tr + VG0 (1 - T/Tr)."""
    return vbe_r * temp / t_r + vg0 * (1 - temp / t_r) - (eta - m) * K_Q * temp * math.log(temp / t_r)


def lam(vbe_r, vg0, eta, m, t_r=T_R):
    """The first-order coefficient lambda-hat of equation (4)."""
    return (vg0 + (eta - m) * K_Q * t_r - vbe_r) / t_r


# ---------------------------------------------------------------- fit
@dataclass
class Fit:
    eta:   float
    vg0:   float
    m:     float
    vbe_r: float


def finite(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise SizingError(f"{name} = {value!r} is not a finite number")
    return float(value)


def fit(vbe_min, vbe_r, vbe_max, m, temps=(T_MIN, T_R, T_MAX)):
    """eta-hat and VG0-hat so that equation (4) meets VBE at the three temperatures."""
    vbe_min, vbe_r, vbe_max, m = (finite(n, v) for n, v in
                                  (("VBE(Tmin)", vbe_min), ("VBE(Tr)", vbe_r), ("VBE(Tmax)", vbe_max), ("m", m)))
    t_min, t_r, t_max = temps
    if not t_min < t_r < t_max:
        raise SizingError(f"temperatures {temps} are not in rising order")
    if not vbe_min > vbe_r > vbe_max:
        raise SizingError(f"VBE {vbe_min:.6f}, {vbe_r:.6f}, {vbe_max:.6f} V does not fall with temperature")

    # two linear equations in VG0 and (eta - m)
    rows = [(1 - t / t_r, -K_Q * t * math.log(t / t_r), v - vbe_r * t / t_r)
            for t, v in ((t_min, vbe_min), (t_max, vbe_max))]
    (a, b, e), (c, d, f) = rows
    det = a * d - b * c
    if abs(det) < 1e-12:
        raise SizingError("the fit is singular")
    vg0 = (e * d - b * f) / det
    excess = (a * f - e * c) / det
    result = Fit(eta=excess + m, vg0=vg0, m=m, vbe_r=vbe_r)
    check_fit(result, ((t_min, vbe_min), (t_r, vbe_r), (t_max, vbe_max)), t_r)
    return result


def check_fit(result, points, t_r=T_R, tolerance=FIT_TOLERANCE):
    """Refuse a fit that misses any of its own points by more than the tolerance."""
    for temp, vbe in points:
        miss = vbe_hat(temp, result.vbe_r, result.vg0, result.eta, result.m, t_r) - vbe
        if not math.isfinite(miss) or abs(miss) > tolerance:
            raise SizingError(f"the fit misses VBE at {temp:.2f} K by {miss:.3e} V (tolerance {tolerance:.0e} V)")


# ---------------------------------------------------------------- closed form
@dataclass
class Solution:
    a1:     float
    a2:     float
    vbe1_r: float


def closed_form(vref, eta, vg0, m1, m2, vbe2_r):
    """Curvature, first order and scale conditions solved for a1, a2 and VBE1(Tr)."""
    vref, eta, vg0, m1, m2, vbe2_r = (finite(n, v) for n, v in
                                      (("VREF", vref), ("eta-hat", eta), ("VG0-hat", vg0), ("m1", m1), ("m2", m2),
                                       ("VBE2(Tr)", vbe2_r)))
    if vref <= 0 or vg0 <= 0:
        raise SizingError(f"VREF {vref} V and VG0-hat {vg0} V must be positive")
    if m1 == m2:
        raise SizingError(f"m1 = m2 = {m1}: the two bias exponents must differ")
    for name, m in (("m1", m1), ("m2", m2)):
        if abs(eta - m) < ETA_MARGIN:
            raise SizingError(f"eta-hat {eta} lies within {ETA_MARGIN} of {name} ({m})")
    a1 = vref * (eta - m2) / (vg0 * (m1 - m2))
    a2 = -a1 * (eta - m1) / (eta - m2)
    if not a1 > 0 > a2:
        raise SizingError(f"eta-hat {eta} with m1 = {m1}, m2 = {m2} gives a1 = {a1:.4g} and a2 = {a2:.4g}, "
                          "not of opposite sign with a1 positive")
    vbe1_r = vg0 * (m1 - m2) / (eta - m2) + vbe2_r * (eta - m1) / (eta - m2)
    return Solution(a1, a2, vbe1_r)


# ---------------------------------------------------------------- box TC
def box_tc_ppm(values, temps, reference):
    """(max - min) / (reference x span), in ppm per kelvin."""
    if len(values) != len(temps) or len(values) < 2:
        raise SizingError(f"{len(values)} values for {len(temps)} temperatures")
    span = max(temps) - min(temps)
    if reference <= 0 or span <= 0:
        raise SizingError(f"reference {reference} V or span {span} K is not positive")
    return (max(values) - min(values)) / (reference * span) * 1e6


def vref_curve(a1, a2, vbe1, vbe2):
    return [a1 * x + a2 * y for x, y in zip(vbe1, vbe2)]


def minmax_a1(vbe1, vbe2, temps, vref, index_r, steps=200):
    """a1 of least box TC with VREF(Tr) held: a2 follows from the scale condition.

    The box width is convex in a1 (the greatest of affine functions less the
    least), so a golden-section search on a bracket finds its minimum."""
    v1, v2 = vbe1[index_r], vbe2[index_r]

    def width(a1):
        a2 = (vref - a1 * v1) / v2
        curve = vref_curve(a1, a2, vbe1, vbe2)
        return max(curve) - min(curve)

    low, high = 0.0, 4 * vref / (v1 - v2) if v1 > v2 else 0.0
    if high <= low:
        raise SizingError(f"VBE1(Tr) {v1:.4f} V is not above VBE2(Tr) {v2:.4f} V")
    ratio = (math.sqrt(5) - 1) / 2
    x1, x2 = high - ratio * (high - low), low + ratio * (high - low)
    w1, w2 = width(x1), width(x2)
    for _ in range(steps):
        if w1 <= w2:
            high, x2, w2 = x2, x1, w1
            x1 = high - ratio * (high - low)
            w1 = width(x1)
        else:
            low, x1, w1 = x1, x2, w2
            x2 = low + ratio * (high - low)
            w2 = width(x2)
    a1 = (low + high) / 2
    a2 = (vref - a1 * v1) / v2
    return a1, a2, box_tc_ppm(vref_curve(a1, a2, vbe1, vbe2), temps, vref)


# ---------------------------------------------------------------- bias exponent
def exponent(current_min, current_max, t_min=T_MIN, t_max=T_MAX):
    """m of a current that follows T^m between two temperatures."""
    for name, value in (("I(Tmin)", current_min), ("I(Tmax)", current_max)):
        if finite(name, value) <= 0:
            raise SizingError(f"{name} = {value} is not a positive current")
    return math.log(current_max / current_min) / math.log(t_max / t_min)


# ---------------------------------------------------------------- plan choices
# Output mirror ratio k, the ROUT aimed at, and the multiple of the
# 1:8:16 BJT array (Q1 at the centre, Q8 around it, Q2 on the outer ring).
CHOICES = {
    "sky130A":    {"rout": 400e3, "k": 1},
    "ihp-sg13g2": {"rout": 320e3, "k": 1},
}

# R1, R2 and ROUT are whole counts of one unit. 0.1% of N2/N1 moves the
# slope of VREF by about 1.5 ppm/C; NO/N2 only scales VREF.
RATIO_TOLERANCE = 2e-4
SCALE_TOLERANCE = 5e-3
LARGEST_TOTAL   = 1000          # units of R1, R2 and ROUT together
LENGTH_STEP     = 0.01          # um, the unit names carry two decimals

# sigma of each drawn resistor against its own value
ALLOWANCE = {"R1": 1e-3, "R2": 2e-3, "ROUT": 1e-3}

# Body area for R1, R2 and ROUT together. One unit geometry ties R1's area
# to 2.7 times ROUT's, and the kit widths double, so ROUT's 0.1% at the
# measured coefficient would take 5.73 um units and 27,000 um2 for a
# quarter of a mV of VREF sigma; the widest unit within the budget is used.
AREA_BUDGET_UM2 = 10000.0

Q8_UNITS     = 8
Q2_UNITS     = 16
START_RATIO  = 20.0         # density ratio held when the iteration does not settle
ITERATIONS   = 8
SETTLED      = 1e-3         # relative change of the density ratio
MIRROR_UNITS = 8            # largest unit count on either side of the Q2 bias copy
TARGET_MV    = 3.0          # design target of the mismatch sigma of VREF
STEP_K       = 2            # temperature step of the sweeps


# VBE to well under a microvolt, because the fit turns 0.3 mV into 0.5 of
# eta-hat. The npn13G2 operating point fails to converge at some of these
# settings and not at others, with no pattern, so they are tried in order;
# the results of any two differ by less than 0.1 uV.
SOLVERS = (
    ".options reltol=1e-6 vntol=1e-8 abstol=1e-14",
    ".options reltol=1e-6 vntol=1e-8 abstol=1e-14 gmin=1e-14",
    ".options reltol=1e-5 vntol=1e-9 abstol=1e-15",
    ".options reltol=1e-6 vntol=1e-8 abstol=1e-14 gmin=1e-13",
)


def temperatures(step=STEP_K):
    return [float(t) for t in range(0, 101, step)]


# ---------------------------------------------------------------- decks
def core_deck(kit, header, rp_len, rb_len, q2_gain, units, temps, vos=0.0, solver=SOLVERS[0]):
    """The core with an ideal OA1 and ideal mirrors, solved at each temperature.

    Q1 and Q8 carry equal currents, and the current is set again to
    (VBE1 - VBE8 + vos) / RP until it settles: the solution of the
    amplifier loop, with no zero-current state to fall into. IB adds
    VBE1/RB of a Banba resistor (none where rb_len = 0), and Q2 carries
    q2_gain times IB. Each group of units in parallel is one unit at its
    share of the current, which is the same solution without mismatch."""
    n1, n8, n2 = units
    width = kit.BIAS_WIDTH
    lines = [f"* sizing core: {kit.NAME}, ideal OA1 and mirrors", *header, solver, "",
             "* ---------------------------------------------------------------- units",
             "iq1 0 e1 dc 1u", kit.bjt_diode("Q1", "e1"),
             "iq8 0 e8 dc 1u", kit.bjt_diode("Q8", "e8"),
             "iq2 0 e2 dc 50n", kit.bjt_diode("Q2", "e2"), "",
             "* ---------------------------------------------------------------- resistor probes",
             "vrp rp 0 1", kit.resistor("RP", "rp", "0", kit.BIAS_RESISTOR, width, rp_len)]
    if rb_len:
        lines += ["vrb rb 0 1", kit.resistor("RB", "rb", "0", kit.BIAS_RESISTOR, width, rb_len)]
    rb = "-i(vrb)" if rb_len else "0"
    step = f"(v(e1) - v(e8) + {vos:.6e}) / (-1 / i(vrp))"
    lines += ["", ".control",
              f"foreach t {' '.join(f'{t:g}' for t in temps)}",
              "  option temp=$t",
              "  let group = 1e-6",
              f"  repeat {CORE_STEPS}",
              f"    let unit1 = group / {n1}", f"    let unit8 = group / {n8}",
              "    alter iq1 = unit1", "    alter iq8 = unit8", "    op",
              f"    let group = {step}",
              "  end",
              f"  let unit1 = group / {n1}", f"  let unit8 = group / {n8}",
              "  alter iq1 = unit1", "  alter iq8 = unit8", "  op",
              f"  let unit2 = {q2_gain:.12e} * ({n1} * @iq1[dc] + v(e1) * {rb}) / {n2}",
              "  alter iq2 = unit2",
              "  op",
              "  echo \"temp = $t\"",
              "  let vbe1 = v(e1)", "  let vbe2 = v(e2)", f"  let iq1 = {n1} * @iq1[dc]",
              f"  let ib = {n1} * @iq1[dc] + v(e1) * {rb}", f"  let iq2 = {n2} * @iq2[dc]",
              f"  let settle = abs({step} - {n1} * @iq1[dc]) / ({n1} * @iq1[dc])", "  let rprobe = -1 / i(vrp)",
              "  print vbe1 vbe2 iq1 ib iq2 settle rprobe",
              "end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


CORE_FIGURES = ("vbe1", "vbe2", "iq1", "ib", "iq2", "settle", "rprobe")
CORE_STEPS   = 6


def resistor_deck(kit, header, widths, lengths, temps):
    """Each resistor type and width at two lengths, 1 V across."""
    lines = [f"* sizing resistors: {kit.NAME}", *header, ""]
    names = []
    for index, model in enumerate(sorted(widths)):
        for width in widths[model]:
            for length in lengths:
                tag = f"m{index}_{width:g}_{length:g}".replace(".", "p")
                names.append((model, width, length, tag))
                lines += [f"v{tag} a{tag} 0 1", kit.resistor(tag, f"a{tag}", "0", model, width, length)]
    lines += ["", ".control", f"foreach t {' '.join(f'{t:g}' for t in temps)}", "  option temp=$t", "  op",
              "  echo \"temp = $t\""]
    lines += [f"  let r_{tag} = -1 / i(v{tag})" for _, _, _, tag in names]
    lines += ["  print " + " ".join(f"r_{tag}" for _, _, _, tag in names), "end", ".endc", ".end"]
    return "\n".join(lines) + "\n", names


# ---------------------------------------------------------------- resistors
@dataclass
class Line:
    """R(L) = head + per_um L of one resistor type and width at Tr."""
    model:  str
    width:  float
    head:   float
    per_um: float
    tc:     float           # (R(Tmax) - R(Tmin)) / (R(Tr) (Tmax - Tmin))

    def length(self, ohms):
        length = (ohms - self.head) / self.per_um
        if length <= 0:
            raise SizingError(f"{self.model} w = {self.width} um cannot make {ohms:.0f} Ohm")
        return length


RESISTOR_LENGTHS = (20.0, 120.0)


def resistor_widths(kit):
    widths = {kit.BIAS_RESISTOR: {kit.BIAS_WIDTH}}
    widths.setdefault(kit.RATIO_RESISTOR, set()).update(kit.RESISTOR_WIDTHS)
    return {model: tuple(sorted(values)) for model, values in widths.items()}


def resistor_runs(kit, header, folder):
    """Resistance of every type and width at both lengths, at 0, 50 and 100 C: {(model, width, length): {temp: ohms}}."""
    deck, names = resistor_deck(kit, header, resistor_widths(kit), RESISTOR_LENGTHS, (0.0, 50.0, 100.0))
    rows = spice.table(spice.run(kit, deck, folder), [f"r_{tag}" for *_, tag in names])
    if sorted(rows) != [0.0, 50.0, 100.0]:
        raise SizingError(f"resistor run in {folder} printed temperatures {sorted(rows)}")
    table = {}
    for model, width, length, tag in names:
        values = {temp: row[f"r_{tag}"] for temp, row in rows.items()}
        if min(values.values()) <= 0:
            raise SizingError(f"{model} w = {width} l = {length}: resistance is not positive")
        table[(model, width, length)] = values
    return table


def resistor_lines(table):
    """R(L) at Tr and the linear tc of the long piece, for each type and width."""
    short, long_ = RESISTOR_LENGTHS
    lines = {}
    for (model, width, length), values in table.items():
        if length != long_:
            continue
        r_short, r_long = table[(model, width, short)][50.0], values[50.0]
        per_um = (r_long - r_short) / (long_ - short)
        if per_um <= 0:
            raise SizingError(f"{model} w = {width}: resistance does not grow with length")
        tc = (values[100.0] - values[0.0]) / (r_long * 100.0)
        lines[(model, width)] = Line(model, width, r_short - per_um * short, per_um, tc)
    return lines


# ---------------------------------------------------------------- core runs
@dataclass
class Core:
    temps: list
    vbe1:  list
    vbe2:  list
    iq1:   list
    ib:    list
    iq2:   list
    rp:    list

    def at(self, temp):
        return self.temps.index(temp)


def solved(kit, folder, deck_for):
    """Output of the first solver setting under which every operating point of the deck converges."""
    for solver in SOLVERS:
        try:
            return spice.run(kit, deck_for(solver), folder)
        except spice.SpiceError as error:
            if not spice.unconverged(error):
                raise
    raise SizingError(f"run in {folder} did not converge with any of {len(SOLVERS)} solver settings")


def run_core(kit, header, folder, rp_len, rb_len, q2_gain, units, temps, vos=0.0):
    output = solved(kit, folder, lambda solver: core_deck(kit, header, rp_len, rb_len, q2_gain, units, temps, vos, solver))
    rows = spice.table(output, CORE_FIGURES)
    if sorted(rows) != sorted(temps):
        raise SizingError(f"core run in {folder} printed {len(rows)} temperatures, not {len(temps)}")
    for temp, row in rows.items():
        if row["settle"] > 1e-6:
            raise SizingError(f"core run in {folder}: the current did not settle at {temp:g} C ({row['settle']:.1e})")
        if min(row["iq1"], row["ib"], row["vbe1"]) <= 0 or (q2_gain and min(row["iq2"], row["vbe2"]) <= 0):
            raise SizingError(f"core run in {folder}: a current or VBE is not positive at {temp:g} C")
    order = sorted(rows)
    return Core(order, *([rows[t][name] for t in order] for name in ("vbe1", "vbe2", "iq1", "ib", "iq2", "rprobe")))


def run_constant(kit, header, folder, current, temps):
    """VBE of one unit at a constant diode current."""
    def deck(solver):
        lines = [f"* sizing unit: {kit.NAME}, constant current", *header, solver, "",
                 f"iq 0 e dc {current:.6e}", kit.bjt_diode("Q", "e"), "",
                 ".control", f"foreach t {' '.join(f'{t:g}' for t in temps)}", "  option temp=$t", "  op",
                 "  echo \"temp = $t\"", "  let vbe = v(e)", "  print vbe", "end", ".endc", ".end"]
        return "\n".join(lines) + "\n"

    rows = spice.table(solved(kit, folder, deck), ("vbe",))
    if sorted(rows) != sorted(temps):
        raise SizingError(f"unit run in {folder} printed {len(rows)} temperatures, not {len(temps)}")
    return [rows[t]["vbe"] for t in temps]


def kelvin(celsius):
    return celsius + 273.15


def fit_core(core, which, current):
    """Fit of one transistor's VBE, with m of its own bias current."""
    ends = (core.at(0.0), core.at(50.0), core.at(100.0))
    vbe = getattr(core, which)
    amps = getattr(core, current)
    m = exponent(amps[ends[0]], amps[ends[2]])
    return fit(*(vbe[i] for i in ends), m=m)


# ---------------------------------------------------------------- ratio resistors
def unit_counts(a1, a2, k, ratio_tolerance=RATIO_TOLERANCE, scale_tolerance=SCALE_TOLERANCE, largest=LARGEST_TOTAL):
    """Fewest units N1, N2, NO of one resistor unit for R1 = k ROUT/(a1 + a2) and R2 = k ROUT/|a2|.

    N2/N1 must meet (a1 + a2)/|a2| to the ratio tolerance and NO/N2 must
    meet |a2|/k to the scale tolerance. Equal totals go to the smaller
    ratio miss, then the smaller scale miss."""
    a1, a2, k = finite("a1", a1), finite("a2", a2), finite("k", k)
    if not a1 > -a2 > 0 or k <= 0:
        raise SizingError(f"a1 = {a1:.6g}, a2 = {a2:.6g}, k = {k:g}: R1 and R2 need a1 > |a2| > 0 and k > 0")
    ratio, scale = (a1 + a2) / -a2, -a2 / k
    best = None
    for n1 in range(1, largest):
        for n2 in {max(1, math.floor(n1 * ratio)), math.ceil(n1 * ratio)}:
            ratio_miss = n2 / n1 / ratio - 1
            if abs(ratio_miss) > ratio_tolerance:
                continue
            for no in {max(1, math.floor(n2 * scale)), math.ceil(n2 * scale)}:
                scale_miss = no / n2 / scale - 1
                total = n1 + n2 + no
                if abs(scale_miss) > scale_tolerance or total > largest:
                    continue
                key = (total, abs(ratio_miss), abs(scale_miss))
                if best is None or key < best[0]:
                    best = (key, (n1, n2, no, ratio_miss, scale_miss))
    if best is None:
        raise SizingError(f"no counts of {largest} units or fewer meet N2/N1 = {ratio:.6f} to {ratio_tolerance:.1e} "
                          f"and NO/N2 = {scale:.6f} to {scale_tolerance:.1e}")
    return best[1]


def resistor_spread(coefficient, area):
    """Sigma of one resistor, as a fraction, from the pair coefficient in %.um."""
    return coefficient / 100 / math.sqrt(2) / math.sqrt(finite("area", area))


def ratio_unit(lines, widths, ohms, count, coefficient, allowance, total=None, budget=None):
    """(width, length, area of the count) of the least kit width whose count of units meets the allowance.

    Where a budget is given, only widths whose total units fit in it are
    taken. Where no width meets the allowance, the width of least spread.
    The unit length is rounded to the length step."""
    sizes = []
    for width in sorted(widths):
        length = round(lines[width].length(ohms) / LENGTH_STEP) * LENGTH_STEP
        if length <= 0:
            continue
        if budget is not None and (total or count) * width * length > budget:
            continue
        area = count * width * length
        sizes.append((width, round(length, 6), area, resistor_spread(coefficient, area)))
    if not sizes:
        within = f" within {budget:g} um2" if budget is not None else ""
        raise SizingError(f"no kit width makes a unit of {ohms:.0f} Ohm{within}")
    meets = [size for size in sizes if size[3] <= allowance]
    width, length, area, _ = meets[0] if meets else min(sizes, key=lambda size: (size[3], size[0]))
    return width, length, area


def realised(n1, n2, no, k):
    """a1 and a2 of the drawn counts."""
    return k * no * (1 / n1 + 1 / n2), -k * no / n2


# ---------------------------------------------------------------- supply current
def supply_current(core, q2_bias, vbe1, vbe2, r1, r2, k, otas, cascode_bias, startup):
    """Branch currents in amperes from VDD, for one temperature and corner.

    M4 carries VBE1/R1 + (VBE1 - VBE2)/R2 and M7 k times that. MS sinks the
    R2 part of M4's current, so it is no branch of its own."""
    values = {"core": core, "q2_bias": q2_bias, "vbe1": vbe1, "vbe2": vbe2, "r1": r1, "r2": r2, "k": k,
              "otas": otas, "cascode_bias": cascode_bias, "startup": startup}
    for name, value in values.items():
        if finite(name, value) < 0 or (name in ("r1", "r2", "k", "vbe1", "vbe2") and value == 0):
            raise SizingError(f"{name} = {value} is out of range")
    if vbe1 <= vbe2:
        raise SizingError(f"VBE1 {vbe1:.6f} V is not above VBE2 {vbe2:.6f} V: MS would have to source R2's current")
    m4 = vbe1 / r1 + (vbe1 - vbe2) / r2
    branches = {"core": core, "q2_bias": q2_bias, "m4": m4, "m7": k * m4, "otas": otas,
                "cascode_bias": cascode_bias, "startup": startup}
    branches["total"] = sum(branches.values())
    return branches


# ---------------------------------------------------------------- supply branches
# Block descriptions whose branches the sizing simulates; a kit without
# one books its amplifiers and start-up from the allowances below.
BLOCKS = {"sky130A": "designs/bandgap/sky130A/bandgap.toml"}

# the SG13G2 current budget: three OTAs and the regulated-drain amplifier, start-up
ALLOWANCES = {"ihp-sg13g2": {"otas": 5.0e-6, "cascode_bias": 0.0, "startup": 0.6e-6}}

# instances of each simulated branch, by name; M4 and M7 are booked from
# the resistors, every other instance on vdd must fall in a branch
BRANCHES = {
    "core":         r"mcore",
    "cascode_bias": r"rgc_top_\d+|mgc|rgc_\d+",
    "startup":      r"mup_\d+",
}
FROM_RESISTORS = r"m47"
OTA_CELL       = "ota"
STARTUP_NODE   = "su"           # the sensors hold it near vss while the core runs
LOOP_GAIN      = 1000.0
LOOP_MISS      = 1e-4           # V, ideal OA1 input left over
CORE_SUM_MISS  = 1e-3           # the core mirror's supply against its three drains

# The OTA bias devices' drains are held at half the supply. Their current
# moves by 0.15% per 100 mV of drain voltage (pfet_01v8 at L = 2 um), and
# holding them keeps the deck free of the OTA's input pair and load.
BRANCH_FIGURES = ("core", "q2_bias", "db", "otas", "cascode_bias", "startup", "loop", "gate")


def booked(described):
    """Instances of the block per supply branch, the OTAs' bias devices under otas."""
    groups = {name: [] for name in (*BRANCHES, "otas")}
    for instance in described.instances:
        on_vdd = "vdd" in instance.pins.values()
        if instance.cell == OTA_CELL and instance.cell in described.blocks:
            groups["otas"].append(instance)
            continue
        found = [name for name, pattern in BRANCHES.items() if re.fullmatch(pattern, instance.name)]
        if found:
            groups[found[0]].append(instance)
        elif on_vdd and not re.fullmatch(FROM_RESISTORS, instance.name):
            raise SizingError(f"block {described.name}: instance {instance.name} draws from vdd and is booked in no branch")
    empty = [name for name, members in groups.items() if not members]
    if empty:
        raise SizingError(f"block {described.name} has no instance of the {', '.join(empty)} branch")
    if len(groups["core"]) != 1:
        raise SizingError(f"block {described.name}: {len(groups['core'])} core mirrors, not one")
    return groups


def instance_line(name, cell, pins, ports, nets):
    return f"X{name} {' '.join(nets(pins[port]) for port in ports)} {cell}"


def branch_deck(kit, header, described, catalogue, vdd, temp, ib, vbe1, vbe2, solver=SOLVERS[0]):
    """The core mirror under an ideal OA1, the OTA bias devices on its gate line, and the
    cascode bias and start-up pull-up chains, each branch on a supply of its own."""
    from arolay import block

    cells = block.Cells(described, catalogue)
    groups = booked(described)
    core = groups["core"][0]
    gate, loop, held1, held2 = (core.pins[p] for p in ("G", "DA", "DB", "D3"))
    used, body = [], []

    def use(cell):
        if cell not in used:
            used.append(cell)

    def rails(branch):
        return lambda net: {"vdd": f"sz_{branch}", "vss": "0"}.get(net, net)

    # core mirror, cascode bias and pull-up as drawn
    for branch in ("core", "cascode_bias", "startup"):
        for instance in groups[branch]:
            use(instance.cell)
            body.append(instance_line(instance.name, instance.cell, instance.pins, cells.ports(instance.cell),
                                      rails(branch)))
    if not any(STARTUP_NODE in i.pins.values() for i in groups["startup"]):
        raise SizingError(f"block {described.name}: the start-up pull-up does not reach {STARTUP_NODE}")

    # every OTA's devices on vdd, gate line as in the block, other nets held
    for ota in groups["otas"]:
        sub = described.blocks[ota.cell]
        outer = dict(zip(sub.ports, (ota.pins[p] for p in sub.ports)))
        for instance in sub.instances:
            if "vdd" not in instance.pins.values():
                continue

            def nets(net):
                if net == "vdd":
                    return "sz_otas"
                if net == "vss":
                    return "0"
                return gate if outer.get(net) == gate else "sz_mid"

            use(instance.cell)
            body.append(instance_line(f"{ota.name}_{instance.name}", instance.cell, instance.pins,
                                      cells.ports(instance.cell), nets))

    lines = [f"* sizing branches: {kit.NAME}, {vdd:g} V, {temp:g} C", *header, solver, "",
             *(cells.text(cell) for cell in used), "",
             "* ---------------------------------------------------------------- supplies",
             f"vdd vdd 0 dc {vdd:.6g}", f"vmid sz_mid 0 dc {vdd / 2:.6g}",
             *(f"vsup_{branch} vdd sz_{branch} 0" for branch in (*BRANCHES, "otas")), "",
             "* ---------------------------------------------------------------- ideal OA1 and held nodes",
             f"iloop {loop} 0 dc {ib:.9e}",
             f"bgate {gate} 0 v = {vdd - 1.0:.6g} + {LOOP_GAIN:g} * (v({loop}) - {vbe1:.9f})",
             f"vdb {held1} 0 dc {vbe1:.9f}", f"vd3 {held2} 0 dc {vbe2:.9f}", f"vsu {STARTUP_NODE} 0 dc 0",
             f".nodeset v({gate})={vdd - 1.0:.6g} v({loop})={vbe1:.6f}", "",
             "* ---------------------------------------------------------------- branches", *body, "",
             ".control", f"option temp={temp:g}", "op", f"echo \"temp = {temp:g}\"",
             "let core = i(vsup_core)", "let q2_bias = i(vd3)", "let db = i(vdb)", "let otas = i(vsup_otas)",
             "let cascode_bias = i(vsup_cascode_bias)", "let startup = i(vsup_startup)",
             f"let loop = v({loop}) - {vbe1:.9f}", f"let gate = v({gate})",
             "print " + " ".join(BRANCH_FIGURES), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def branch_figures(row, ib):
    """Branch currents of one deck's output row, refused where the ideal loop or the core sum is off."""
    if abs(row["loop"]) > LOOP_MISS:
        raise SizingError(f"the ideal OA1 left {row['loop'] * 1e3:.3f} mV at its input (limit {LOOP_MISS * 1e3:g} mV)")
    drains = ib + row["db"] + row["q2_bias"]
    if abs(row["core"] - drains) > CORE_SUM_MISS * drains:
        raise SizingError(f"the core mirror draws {row['core']:.4e} A against {drains:.4e} A into its drains")
    for name in ("q2_bias", "db", "otas", "cascode_bias", "startup"):
        if row[name] < 0:
            raise SizingError(f"branch {name} carries {row[name]:.3e} A, not a supply current")
    return {"core": row["core"] - row["q2_bias"], "q2_bias": row["q2_bias"], "otas": row["otas"],
            "cascode_bias": row["cascode_bias"], "startup": row["startup"], "gate_v": row["gate"]}


def run_branches(kit, header, folder, vdd, temp, ib, iq2, vbe1, vbe2):
    """Supply branches of the kit's block at one corner and temperature, or its allowances."""
    if kit.NAME not in BLOCKS:
        if kit.NAME not in ALLOWANCES:
            raise SizingError(f"kit '{kit.NAME}' has neither a block description nor supply allowances")
        return dict(ALLOWANCES[kit.NAME], core=2 * ib, q2_bias=iq2)
    from arolay import block

    try:
        described = block.read(ROOT / BLOCKS[kit.NAME])
    except ValueError as error:
        raise SizingError(str(error)) from None
    catalogue = str(ROOT / f"designs/primitives/{kit.NAME}.toml")
    output = solved(kit, folder, lambda solver: branch_deck(kit, header, described, catalogue, vdd, temp, ib, vbe1,
                                                              vbe2, solver))
    rows = spice.table(output, BRANCH_FIGURES)
    if list(rows) != [float(temp)]:
        raise SizingError(f"branch run in {folder} printed temperatures {sorted(rows)}, not {temp:g}")
    return branch_figures(rows[float(temp)], ib)


# ---------------------------------------------------------------- mismatch
def pair_spread(coefficient, area, left=1, right=1):
    """Sigma of the ratio of two sides that share an area in proportion to their units."""
    return coefficient / math.sqrt(2 * area) * (left + right) / math.sqrt(left * right)


def allocate(terms, target, fixed=0.0):
    """Areas in proportion to gain times coefficient, so that the root sum of squares meets the target.

    terms maps a name to c, the contribution times the square root of its area."""
    budget = target * target - fixed * fixed
    if budget <= 0:
        raise SizingError(f"the fixed terms ({fixed:.3f}) leave nothing of the {target} target")
    for name, c in terms.items():
        if finite(name, c) <= 0:
            raise SizingError(f"term {name} has no positive coefficient ({c})")
    total = sum(terms.values())
    areas = {name: c * total / budget for name, c in terms.items()}
    shares = {name: c / math.sqrt(areas[name]) for name, c in terms.items()}
    return areas, shares


# ---------------------------------------------------------------- the flow
def mirror_units(gain, largest=MIRROR_UNITS):
    """Whole unit counts (reference, copy) whose ratio is nearest the gain, fewest units first."""
    best = None
    for total in range(2, 2 * largest + 1):
        for ref in range(1, total):
            copy = total - ref
            if ref > largest or copy > largest or math.gcd(ref, copy) != 1:
                continue
            miss = abs(math.log(copy / ref / gain))
            if best is None or miss < best[0] - 1e-12:
                best = (miss, ref, copy)
    return best[1], best[2]


LIMITS = {"sky130A": "signoff/bandgap_sky130.limits.toml", "ihp-sg13g2": "signoff/bandgap_sg13g2.limits.toml"}
SUPPLY_CORNER = "ff_hot_high"


def locked_corner(kit_name, name):
    if kit_name not in LIMITS:
        raise SizingError(f"kit '{kit_name}' has no bandgap limits; the kits are {', '.join(LIMITS)}")
    path = ROOT / LIMITS[kit_name]
    try:
        with open(path, "rb") as handle:
            corners = tomllib.load(handle).get("corner", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise SizingError(f"limits {path}: {error}") from None
    found = [corner for corner in corners if corner.get("name") == name]
    if len(found) != 1 or "process" not in found[0]:
        raise SizingError(f"limits {path} has no single corner {name} with a process")
    return found[0]


def design(kit_name, vref, current, folder, multiple):
    """Every figure of the sizing run, for one multiple of the 1:8:16 BJT array."""
    kit = kits.load(kit_name)
    choice = dict(CHOICES[kit_name], multiple=multiple)
    folder = Path(folder)
    root = spice.pdk_root()
    typical = kit.models(root)
    temps = temperatures()
    units = tuple(choice["multiple"] * n for n in (1, Q8_UNITS, Q2_UNITS))
    n1, _, n2 = units
    vt = K_Q * T_R

    # resistor lines at Tr
    table = resistor_runs(kit, typical, folder / "resistors")
    lines = resistor_lines(table)
    bias = lines[(kit.BIAS_RESISTOR, kit.BIAS_WIDTH)]

    # RP for the PTAT current at Tr
    rp = vt * math.log(Q8_UNITS) / current
    probe = run_core(kit, typical, folder / "rp", bias.length(rp), 0, 1.0, units, [50.0])
    rp *= probe.iq1[0] / current
    rp_len = bias.length(rp)

    # RB for equal branch current at both ends; it scales with temperature as RP does
    plain = run_core(kit, typical, folder / "ptat", rp_len, 0, 1.0, units, temps)
    ends = (plain.at(0.0), plain.at(100.0))
    scale = [plain.rp[i] / plain.rp[plain.at(50.0)] for i in ends]
    v_cold, v_hot = (plain.vbe1[i] for i in ends)
    i_cold, i_hot = (plain.iq1[i] for i in ends)
    rb = (v_cold / scale[0] - v_hot / scale[1]) / (i_hot - i_cold)
    rb_len = bias.length(rb)

    # density ratio: closed form iterated, else held
    ratio, history, settled = START_RATIO, [], False
    for step in range(ITERATIONS):
        run = folder / f"ratio_{step}"
        core = run_core(kit, typical, run, rp_len, rb_len, 1.0, units, [50.0])
        gain = core.iq1[0] * n2 / (n1 * ratio * core.ib[0])
        core = run_core(kit, typical, run, rp_len, rb_len, gain, units, temps)
        q1, q2 = fit_core(core, "vbe1", "iq1"), fit_core(core, "vbe2", "iq2")
        r = core.at(50.0)
        needed = (core.vbe1[r] - q2.vg0 * (q1.m - q2.m) / (q2.eta - q2.m)) * (q2.eta - q2.m) / (q2.eta - q1.m)
        new = ratio * math.exp((core.vbe2[r] - needed) / vt)
        history.append(new)
        if not 2 < new < 500:
            break
        if abs(new / ratio - 1) < SETTLED:
            ratio, settled = new, True
            break
        ratio = new
    if not settled:
        ratio = START_RATIO

    # whole units for the Q2 bias copy, and the final run
    probe = run_core(kit, typical, folder / "final", rp_len, rb_len, 1.0, units, [50.0])
    ref_units, copy_units = mirror_units(probe.iq1[0] * n2 / (n1 * ratio * probe.ib[0]))
    q2_gain = copy_units / ref_units
    final = run_core(kit, typical, folder / "final", rp_len, rb_len, q2_gain, units, temps)
    q1, q2 = fit_core(final, "vbe1", "iq1"), fit_core(final, "vbe2", "iq2")
    r = final.at(50.0)
    closed = closed_form(vref, q2.eta, q2.vg0, q1.m, q2.m, final.vbe2[r])
    paper = closed_form(vref, q2.eta, q2.vg0, 1.0, 0.0, final.vbe2[r])
    closed_vref = closed.a1 * final.vbe1[r] + closed.a2 * final.vbe2[r]
    closed_tc = box_tc_ppm(vref_curve(closed.a1, closed.a2, final.vbe1, final.vbe2), temps, closed_vref)
    a1, a2, minmax_tc = minmax_a1(final.vbe1, final.vbe2, temps, vref, r)

    # the unit alone at constant current, as in the plan's starting table
    constant = fit(*run_constant(kit, typical, folder / "constant", current, [0.0, 50.0, 100.0]), m=0.0)

    # second simulation of the fit: a sweep in 5 C steps against equation (4)
    check = run_core(kit, typical, folder / "fit_check", rp_len, rb_len, q2_gain, units, temperatures(5))
    fit_miss = {}
    for name, found in (("vbe1", q1), ("vbe2", q2)):
        misses = [vbe_hat(kelvin(t), found.vbe_r, found.vg0, found.eta, found.m) - v
                  for t, v in zip(check.temps, getattr(check, name))]
        worst = max(range(len(misses)), key=lambda i: abs(misses[i]))
        fit_miss[name] = (misses[worst], check.temps[worst])

    # DC sensitivity of the core at Tr: 1 mV on OA1, 1% on the Q2 copy
    shifted = run_core(kit, typical, folder / "oa1_offset", rp_len, rb_len, q2_gain, units, [50.0], vos=1e-3)
    core_gain = (a1 * (shifted.vbe1[0] - final.vbe1[r]) + a2 * (shifted.vbe2[0] - final.vbe2[r])) / 1e-3
    shifted = run_core(kit, typical, folder / "q2_copy", rp_len, rb_len, q2_gain * 1.01, units, [50.0])
    q2_copy_gain = a2 * (shifted.vbe2[0] - final.vbe2[r]) / 0.01

    # cold end of the supply corner
    corner = locked_corner(kit_name, SUPPLY_CORNER)
    passives = {part: corner.get(part, "typ") for part in ("res", "cap", "hbt")}
    hot = kit.models(root, corner["process"], **passives)
    cold = run_core(kit, hot, folder / "supply", rp_len, rb_len, q2_gain, units, [0.0])
    corner_table = resistor_runs(kit, hot, folder / "supply_resistors")

    # supply branches at Tr and at the cold end of the supply corner
    typical_vdd = finite("vdd of tt", locked_corner(kit_name, "tt").get("vdd"))
    corner_vdd = finite(f"vdd of {SUPPLY_CORNER}", corner.get("vdd"))
    branches = {
        "tt_50":    run_branches(kit, typical, folder / "branches_tt", typical_vdd, 50.0, final.ib[r], final.iq2[r],
                                 final.vbe1[r], final.vbe2[r]),
        "corner_0": run_branches(kit, hot, folder / "branches_corner", corner_vdd, 0.0, cold.ib[0], cold.iq2[0],
                                 cold.vbe1[0], cold.vbe2[0]),
    }

    return {
        "kit": kit, "choice": choice, "table": table, "lines": lines, "rp": (rp, rp_len), "rb": (rb, rb_len),
        "plain": plain, "final": final, "q1": q1, "q2": q2, "closed": closed, "paper": paper,
        "closed_tc": closed_tc, "minmax": (a1, a2, minmax_tc), "history": history, "settled": settled,
        "ratio": ratio, "mirror": (ref_units, copy_units), "vref": vref, "current": current, "temps": temps,
        "core_gain": core_gain, "q2_copy_gain": q2_copy_gain, "corner": corner, "cold": cold,
        "corner_table": corner_table, "units": units, "fit_miss": fit_miss, "constant": constant,
        "branches": branches, "vdd": {"tt_50": typical_vdd, "corner_0": corner_vdd},
    }


# ---------------------------------------------------------------- design numbers
def unit_ohms(table, model, width, length, temp):
    """One unit's resistance at a temperature, on the line through the two measured lengths."""
    short, long_ = RESISTOR_LENGTHS
    r_short, r_long = table[(model, width, short)][temp], table[(model, width, long_)][temp]
    return r_short + (r_long - r_short) * (length - short) / (long_ - short)


def numbers(d, coefficients):
    """Resistors, mismatch allocation and supply current from a design run."""
    kit, choice = d["kit"], d["choice"]
    final, r = d["final"], d["final"].at(50.0)
    a1, a2, _ = d["minmax"]
    vref, k, rout = d["vref"], choice["k"], choice["rout"]
    vbe1, vbe2 = final.vbe1[r], final.vbe2[r]
    ref_units, copy_units = d["mirror"]

    # mismatch terms: contribution in mV times the square root of the area
    ota, mirror, ar = coefficients["ota"], coefficients["mirror"], coefficients["resistor"]["ar"]
    # spread of each part at 1 um2, in mV or as a fraction
    offset = pair_spread(ota["avt"], 1.0)
    current = mirror["gm_id"] * mirror["avt"] * 1e-3
    spread = resistor_spread(ar, 1.0)
    gains = {
        "oa1_offset":  (abs(d["core_gain"]), "mV/mV", offset),
        "oa2_offset":  (a1, "mV/mV", offset),
        "oa3_offset":  (-a2, "mV/mV", offset),
        "k_mirror":    (vref * 1e3, "mV/1", pair_spread(current, 1.0, 1, k)),
        "q2_copy":     (abs(d["q2_copy_gain"]) * 1e3, "mV/1", pair_spread(current, 1.0, ref_units, copy_units)),
        "R1":          ((a1 + a2) * vbe1 * 1e3, "mV/1", spread),
        "R2":          (-a2 * (vbe1 - vbe2) * 1e3, "mV/1", spread),
        "ROUT":        (vref * 1e3, "mV/1", spread),
    }
    fixed = bjt_term(coefficients["bjt"]["sigma_pair_mv"] / math.sqrt(2), a1, a2, d["core_gain"], d["units"])
    weights = {name: g * c for name, (g, _, c) in gains.items()}

    # R1, R2 and ROUT: whole counts of one unit, ROUT's count setting its width
    n1, n2, no, ratio_miss, scale_miss = unit_counts(a1, a2, k)
    model = kit.RATIO_RESISTOR
    line = {w: d["lines"][(model, w)] for w in kit.RESISTOR_WIDTHS}
    width, length, _ = ratio_unit(line, kit.RESISTOR_WIDTHS, rout / no, no, ar, ALLOWANCE["ROUT"],
                                  total=n1 + n2 + no, budget=AREA_BUDGET_UM2)
    unit = unit_ohms(d["table"], model, width, length, 50.0)
    resistors = {}
    for name, count in (("R1", n1), ("R2", n2), ("ROUT", no)):
        area = count * width * length
        resistors[name] = {"model": model, "ohms": count * unit, "w_um": width, "unit_l_um": length, "units": count,
                           "l_um": count * length, "area_um2": area,
                           "sigma_pct": 100 * resistor_spread(ar, area), "allowance_pct": 100 * ALLOWANCE[name]}
    for name, (ohms, length_) in (("RP", d["rp"]), ("RB", d["rb"])):
        resistors[name] = {"model": kit.BIAS_RESISTOR, "ohms": ohms, "w_um": kit.BIAS_WIDTH, "l_um": length_,
                           "area_um2": kit.BIAS_WIDTH * length_}

    # coefficients of the drawn counts, on the same simulated VBEs
    drawn_a1, drawn_a2 = realised(n1, n2, no, k)
    drawn_vref = drawn_a1 * vbe1 + drawn_a2 * vbe2
    drawn_tc = box_tc_ppm(vref_curve(drawn_a1, drawn_a2, final.vbe1, final.vbe2), d["temps"], drawn_vref)
    ratio = {"unit_w_um": width, "unit_l_um": length, "unit_ohms": unit, "r1_units": n1, "r2_units": n2,
             "rout_units": no, "r2_over_r1": (a1 + a2) / -a2, "r2_over_r1_drawn": n2 / n1, "ratio_miss": ratio_miss,
             "ratio_tolerance": RATIO_TOLERANCE, "rout_over_r2": -a2 / k, "rout_over_r2_drawn": no / n2,
             "scale_miss": scale_miss, "scale_tolerance": SCALE_TOLERANCE,
             "area_um2": (n1 + n2 + no) * width * length, "area_budget_um2": AREA_BUDGET_UM2}
    drawn = {"a1": drawn_a1, "a2": drawn_a2, "vref_v": drawn_vref, "box_tc_ppm": drawn_tc,
             "minmax_box_tc_ppm": d["minmax"][2]}

    # the kit widths are coarse, so the MOS parts share what the drawn resistors leave
    shares_drawn = {name: weights[name] / math.sqrt(resistors[name]["area_um2"]) for name in ALLOWANCE}
    fixed_all = math.sqrt(fixed ** 2 + sum(share ** 2 for share in shares_drawn.values()))
    mos = {name: c for name, c in weights.items() if name not in ALLOWANCE}
    areas, shares = allocate(mos, TARGET_MV, fixed_all)
    for name in ALLOWANCE:
        areas[name], shares[name] = resistors[name]["area_um2"], shares_drawn[name]

    # supply current at Tr and at the cold end of the supply corner
    supply = {}
    for name, table, temp, core, i in (("tt_50", d["table"], 50.0, final, r), ("corner_0", d["corner_table"], 0.0,
                                                                                d["cold"], 0)):
        ohms = unit_ohms(table, model, width, length, temp)
        branch = d["branches"][name]
        supply[name] = supply_current(branch["core"], branch["q2_bias"], core.vbe1[i], core.vbe2[i], n1 * ohms,
                                      n2 * ohms, k, branch["otas"], branch["cascode_bias"], branch["startup"])
        supply[name] = {"currents": supply[name], "unit_ohms": ohms, "temp": temp, "gate_v": branch.get("gate_v")}
    mismatch = {name: {"gain": g, "unit": unit_, "c": g * c, "area_um2": areas[name], "share_mv": shares[name]}
                for name, (g, unit_, c) in gains.items()}
    return {"resistors": resistors, "mismatch": mismatch, "fixed_mv": fixed, "supply": supply, "ratio": ratio,
            "drawn": drawn}


def bjt_term(unit_sigma_mv, a1, a2, core_gain, units):
    """VREF sigma in mV from the saturation-current spread of the three unit groups.

    A VBE error of Q1 reaches VREF through a1 and, like an OA1 offset,
    through the PTAT current; one of Q8 only through the PTAT current; one
    of Q2 through a2. Each group averages its units."""
    n1, n8, n2 = units
    terms = ((a1 + core_gain) ** 2 / n1, core_gain ** 2 / n8, a2 ** 2 / n2)
    return unit_sigma_mv * math.sqrt(sum(terms))


MULTIPLES = (1, 2, 4, 8, 16, 32)


def size(kit_name, vref, current, folder, coefficients):
    """The design run, at the least array multiple whose BJT term takes at most half the target variance."""
    unit_sigma = coefficients["bjt"]["sigma_pair_mv"] / math.sqrt(2)
    limit = TARGET_MV / math.sqrt(2)
    tried, multiple = [], MULTIPLES[0]
    while True:
        d = design(kit_name, vref, current, Path(folder) / f"multiple_{multiple}", multiple)
        a1, a2, tc = d["minmax"]
        term = bjt_term(unit_sigma, a1, a2, d["core_gain"], d["units"])
        tried.append((multiple, term, tc))
        if term <= limit:
            d["bjt_tried"] = tried
            return d

        # the term falls as one over the root of the multiple
        larger = [m for m in MULTIPLES if m > multiple]
        fits = [m for m in larger if term * math.sqrt(multiple / m) <= limit]
        if not larger:
            break
        multiple = fits[0] if fits else larger[-1]
    raise SizingError(f"the BJT term stays above {TARGET_MV / math.sqrt(2):.2f} mV up to multiple {MULTIPLES[-1]}: {tried}")


# ---------------------------------------------------------------- report
def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    if isinstance(value, float):
        text = f"{finite('value', value):.10g}"
        return text if "e" in text or "." in text else text + ".0"
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, (list, tuple)):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    raise SizingError(f"{value!r} has no TOML form")


def toml_tables(tables):
    """[name] tables of key = value lines, keys aligned."""
    out = []
    for name, table in tables.items():
        out.append(f"[{name}]")
        width = max(len(key) for key in table)
        out += [f"{key:<{width}} = {toml_value(value)}" for key, value in table.items()]
        out.append("")
    return out


def report(d, coefficients, command, simulator, folder):
    """The tables of sizing.toml."""
    kit, choice = d["kit"], d["choice"]
    final, r = d["final"], d["final"].at(50.0)
    plain = d["plain"]
    figures = numbers(d, coefficients)
    a1, a2, minmax_tc = d["minmax"]
    vt = K_Q * T_R
    n1, n8, n2 = d["units"]
    ends = (final.at(0.0), r, final.at(100.0))
    closed = d["closed"]
    constant_paper = closed_form(d["vref"], d["constant"].eta, d["constant"].vg0, 1.0, 0.0, d["constant"].vbe_r)
    tables = {
        "run": {"command": command, "simulator": simulator,
                "method": "operating point at each temperature from 0 to 100 C in 2 C steps (option temp in a control loop), ideal OA1 and mirrors",
                "models": "tt", "folder": str(folder), "vref_v": d["vref"], "iptat_target_a": d["current"]},
        "bias": {"rp_resistor": kit.BIAS_RESISTOR, "rb_resistor": kit.BIAS_RESISTOR,
                 "iptat_ua": [final.iq1[i] * 1e6 for i in ends], "ib_ua": [final.ib[i] * 1e6 for i in ends],
                 "iq2_ua": [final.iq2[i] * 1e6 for i in ends], "m1": d["q1"].m, "m2": d["q2"].m,
                 "m_ptat_without_rb": exponent(plain.iq1[plain.at(0.0)], plain.iq1[plain.at(100.0)]),
                 "temperatures_c": [0.0, 50.0, 100.0]},
        "bjt": {"unit": kit.SIZING_BJT, "multiple": choice["multiple"], "q1_units": n1, "q8_units": n8, "q2_units": n2,
                "density_ratio": d["ratio"], "iterated": [round(x, 4) for x in d["history"]], "settled": d["settled"],
                "held_ratio_if_unsettled": START_RATIO,
                "realised_ratio": (final.iq1[r] / n1) / (final.iq2[r] / n2),
                "vbe_ratio": math.exp((final.vbe1[r] - final.vbe2[r]) / vt),
                "needed_ratio": math.exp((closed.vbe1_r - final.vbe2[r]) / vt),
                "q2_copy_reference_units": d["mirror"][0], "q2_copy_units": d["mirror"][1],
                "multiples_tried": [multiple for multiple, _, _ in d["bjt_tried"]],
                "term_mv_tried": [term for _, term, _ in d["bjt_tried"]],
                "minmax_tc_ppm_tried": [tc for _, _, tc in d["bjt_tried"]]},
        "fit.q1": {"eta_hat": d["q1"].eta, "vg0_hat_v": d["q1"].vg0, "m": d["q1"].m, "vbe_r_v": d["q1"].vbe_r},
        "fit.q2": {"eta_hat": d["q2"].eta, "vg0_hat_v": d["q2"].vg0, "m": d["q2"].m, "vbe_r_v": d["q2"].vbe_r},
        "fit.constant": {"current_a": d["current"], "eta_hat": d["constant"].eta, "vg0_hat_v": d["constant"].vg0,
                         "vbe_r_v": d["constant"].vbe_r,
                         "paper_a1": constant_paper.a1, "paper_a2": constant_paper.a2,
                         "note": "one unit at constant diode current, m = 0, for the plan's starting table"},
        "solution.closed_form": {"a1": closed.a1, "a2": closed.a2, "vbe1_r_v": closed.vbe1_r, "box_tc_ppm": d["closed_tc"]},
        "solution.paper": {"m1": 1.0, "m2": 0.0, "a1": d["paper"].a1, "a2": d["paper"].a2, "vbe1_r_v": d["paper"].vbe1_r},
        "solution.minmax": {"a1": a1, "a2": a2, "box_tc_ppm": minmax_tc, "used": True},
        "fit_check": {"sweep": "0 to 100 C in 5 C steps, a separate run of the final design",
                      "vbe1_largest_miss_uv": d["fit_miss"]["vbe1"][0] * 1e6, "vbe1_at_c": d["fit_miss"]["vbe1"][1],
                      "vbe2_largest_miss_uv": d["fit_miss"]["vbe2"][0] * 1e6, "vbe2_at_c": d["fit_miss"]["vbe2"][1]},
        "sensitivity": {"oa1_mv_per_mv": d["core_gain"], "q2_copy_mv_per_percent": d["q2_copy_gain"] * 10},
        "mirrors": {"k": choice["k"]},
        "solution.drawn": figures["drawn"],
        "ratio_resistors": figures["ratio"],
    }
    for name, body in figures["resistors"].items():
        tables[f"resistors.{name}"] = body
    terms = figures["mismatch"].values()
    total = math.sqrt(figures["fixed_mv"] ** 2 + sum(t["share_mv"] ** 2 for t in terms))
    tables["mismatch"] = {"target_mv": TARGET_MV, "bjt_mv": figures["fixed_mv"], "total_mv": total,
                          "area_um2": sum(t["area_um2"] for t in terms)}
    for name, term in figures["mismatch"].items():
        tables[f"mismatch.{name}"] = term
    tables["coefficients"] = {"pairs": coefficients["pairs"], "seed": coefficients["seed"],
                              "resistor_ar_pct_um": coefficients["resistor"]["ar"],
                              "ota_avt_mv_um": coefficients["ota"]["avt"],
                              "mirror_avt_mv_um": coefficients["mirror"]["avt"],
                              "mirror_gm_id": coefficients["mirror"]["gm_id"],
                              "bjt_pair_sigma_mv": coefficients["bjt"]["sigma_pair_mv"]}
    method = (f"ngspice runs of the branches of {BLOCKS[kit.NAME]}" if kit.NAME in BLOCKS else
              "core and Q2 bias from the sizing; OTAs and start-up booked at the SG13G2 current budget")
    for name, corner in (("tt_50", "tt"), ("corner_0", SUPPLY_CORNER)):
        found = figures["supply"][name]
        table = {f"{key}_ua": value * 1e6 for key, value in found["currents"].items()}
        table.update(corner=corner, vdd_v=d["vdd"][name], temp_c=found["temp"], unit_ohms=found["unit_ohms"])
        if found["gate_v"] is not None:
            table["gate_line_v"] = found["gate_v"]
        table["booked"] = method
        tables[f"supply.{name}"] = table
    tables["resistor_tc"] = {f"{model}_{width:g}".replace(".", "p"): line.tc for (model, width), line in d["lines"].items()}
    return tables


SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def spice_number(text):
    """'1u' gives 1e-6; a plain number is taken as it is."""
    found = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumk])?\s*", str(text), re.I)
    if not found:
        raise SizingError(f"'{text}' is not a number")
    return float(found.group(1)) * SUFFIXES.get((found.group(2) or "").lower(), 1.0)


def sizing_text(kit_name, vref, current, run, command):
    """The whole sizing.toml of one kit."""
    kit = kits.load(kit_name)
    if not 0 < vref < 1.2 or not 0 < current < 1e-4:
        raise SizingError(f"VREF {vref} V or current {current} A is outside the method's range")
    locked_corner(kit_name, SUPPLY_CORNER)
    simulator = spice.version()
    coefficients = matching.coefficients(kit, Path(run) / "matching")
    d = size(kit_name, vref, current, Path(run), coefficients)
    folder = Path(run) / f"multiple_{d['choice']['multiple']}" / "final"
    tables = report(d, coefficients, command, simulator, folder)
    title = f"sizing.toml: sum-of-VBE sizing of the bandgap, {kit_name}"
    head = ["# " + "-" * 66, f"# {title}", "# " + "-" * 66, "#",
            f"# Generated by `{command}`; do not edit.",
            f"# Simulated with {simulator} on the {kit_name} tt models, operating point at",
            "# each temperature, one thread. The deck of the final run is",
            f"# {folder}/run.sp.", ""]
    return "\n".join(head + toml_tables(tables))

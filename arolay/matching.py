# ------------------------------------------------------------------
# matching.py: pair mismatch coefficients of the kit devices
# ------------------------------------------------------------------

import math
import statistics

from arolay import kits, spice

RESISTOR_WIDTH  = 2.0           # um
RESISTOR_LENGTH = 100.0         # um
MOS_WIDTH       = 4.0           # um
MOS_LENGTH      = 4.0           # um
CURRENT         = 1e-6          # A, every device
STEP            = 0.01          # current step of gm/Id, either side

# the sizing's reference temperature Tr; VBE spread and gm/Id scale with kT/q
TEMP = 50.0                     # C

# supply of the PMOS sources
SUPPLY = {"sky130A": 1.8, "ihp-sg13g2": 1.2}

KINDS = ("resistor", "ota", "mirror", "bjt")

# Spreads at or below these are solver noise: equal devices with no
# mismatch drawn still differ by some 1e-11 V in one op.
NOISE_MV  = 1e-3
NOISE_PCT = 1e-4


class MatchingError(ValueError):
    pass


# ---------------------------------------------------------------- statistics
def sigma(values):
    """Sample standard deviation (n - 1)."""
    values = [float(value) for value in values]
    if len(values) < 2:
        raise MatchingError(f"a spread needs at least 2 values, not {len(values)}")
    if not all(math.isfinite(value) for value in values):
        raise MatchingError("a value of the spread is not finite")
    return statistics.stdev(values)


def coefficient(spread, width, length):
    """Pelgrom coefficient: the pair spread times the square root of one device's area."""
    positive("spread", spread)
    return spread * math.sqrt(positive("width", width) * positive("length", length))


def above_noise(name, spread, floor):
    """The spread, refused at or below the solver's noise."""
    if positive(f"{name} spread", spread) <= floor:
        raise MatchingError(f"{name} spread {spread:.3g} is solver noise: no mismatch was drawn")
    return spread


def positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise MatchingError(f"{name} = {value!r} is not a positive number")
    return float(value)


# ---------------------------------------------------------------- devices
def mos_rail(kit, model):
    """The rail that the kit puts the source on: 'vdd' or '0'."""
    # the kit's own instance line decides, so the feed cannot point the wrong way
    rail = kit.mos_diode("probe", "probe", model, MOS_WIDTH, MOS_LENGTH).split()[3]
    if rail not in ("vdd", "0"):
        raise MatchingError(f"{kit.NAME} puts the source of {model} on '{rail}'")
    return rail


def feed(name, node, rail="0", current=CURRENT):
    """Current into the node, or out of it to ground where the source is on VDD."""
    if rail == "vdd":
        return f"i{name} {node} 0 dc {current:.6e}"
    return f"i{name} 0 {node} dc {current:.6e}"


def device(kit, kind, name, node):
    if kind == "resistor":
        return kit.resistor(name, node, "0", kit.RATIO_RESISTOR, RESISTOR_WIDTH, RESISTOR_LENGTH)
    if kind == "bjt":
        return kit.bjt_diode(name, node)
    return kit.mos_diode(name, node, kit.MATCHING[kind], MOS_WIDTH, MOS_LENGTH)


def rail_of(kit, kind):
    return mos_rail(kit, kit.MATCHING[kind]) if kind in ("ota", "mirror") else "0"


# ---------------------------------------------------------------- decks
def node(kind, index, side):
    return f"{kind}_{index}_{side}"


def mismatch_deck(kit, header, pairs, seed):
    """Every pair of every kind in one netlist, one op; each node prints its voltage."""
    lines = [f"* matching pairs: {kit.NAME}, seed {seed}", *header, f".option seed={seed}",
             f".temp {TEMP:g}", f"vvdd vdd 0 {SUPPLY[kit.NAME]:g}"]
    names = []
    for kind in KINDS:
        rail = rail_of(kit, kind)
        lines += ["", f"* ---------------------------------------------------------------- {kind}"]
        for index in range(1, pairs + 1):
            for side in "ab":
                name = node(kind, index, side)
                names.append(name)
                lines += [feed(name, name, rail), device(kit, kind, name, name)]
    lines += ["", ".control", "op", "echo \"sample = 1\"", *(f"print {name}" for name in names), ".endc", ".end"]
    return "\n".join(lines) + "\n", names


def gm_deck(kit, header):
    """One mirror device at 1 uA plus and minus the step, nominal models."""
    model = kit.MATCHING["mirror"]
    rail = mos_rail(kit, model)
    lines = [f"* matching gm/Id: {kit.NAME} {model}", *header, f".temp {TEMP:g}",
             f"vvdd vdd 0 {SUPPLY[kit.NAME]:g}", ""]
    for name, scale in (("gm_up", 1 + STEP), ("gm_down", 1 - STEP)):
        lines += [feed(name, name, rail, CURRENT * scale), kit.mos_diode(name, name, model, MOS_WIDTH, MOS_LENGTH)]
    lines += ["", ".control", "op", "echo \"sample = 1\"", "print gm_up", "print gm_down", ".endc", ".end"]
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------- readings
def readings(output, names):
    """The one row of printed values, each present, once and finite."""
    try:
        rows = spice.table(output, names, "sample")
    except spice.SpiceError as error:
        raise MatchingError(str(error)) from None
    if list(rows) != [1.0]:
        raise MatchingError(f"expected one sample row, got {sorted(rows)}")
    return rows[1.0]


def differences(row, kind, pairs):
    return [row[node(kind, index, "a")] - row[node(kind, index, "b")] for index in range(1, pairs + 1)]


def ratio_errors(row, pairs):
    """(Ra - Rb) / mean of each resistor pair, in percent; equal currents make voltages stand for R."""
    errors = []
    for index in range(1, pairs + 1):
        a = positive(node("resistor", index, "a"), row[node("resistor", index, "a")])
        b = positive(node("resistor", index, "b"), row[node("resistor", index, "b")])
        errors.append(100 * (a - b) / ((a + b) / 2))
    return errors


def gm_over_id(row, rail):
    """d ln(I) / dVGS between the two steps; the PMOS node falls as its current rises."""
    drop = row["gm_up"] - row["gm_down"]
    if rail == "vdd":
        drop = -drop
    return math.log((1 + STEP) / (1 - STEP)) / positive("VGS step", drop)


# ---------------------------------------------------------------- the flow
def coefficients(kit, folder, pairs=200, seed=1):
    """Mismatch coefficients of the ratio resistor, OTA and mirror MOS and unit BJT, from equal pairs."""
    if isinstance(kit, str):
        kit = kits.load(kit)
    if not isinstance(pairs, int) or isinstance(pairs, bool) or pairs < 2:
        raise MatchingError(f"pairs = {pairs!r}: a spread needs at least 2 pairs")
    if not isinstance(seed, int) or isinstance(seed, bool):
        raise MatchingError(f"seed = {seed!r} is not a whole number")
    if kit.NAME not in SUPPLY:
        raise MatchingError(f"no supply known for kit {kit.NAME}")
    root = spice.pdk_root()

    # pairs, mismatch drawn
    deck, names = mismatch_deck(kit, kit.models(root, mismatch=True), pairs, seed)
    row = readings(spice.run(kit, deck, folder, "mismatch"), names)

    # gm/Id, nominal models
    nominal = readings(spice.run(kit, gm_deck(kit, kit.models(root, mismatch=False)), folder, "gm_id"),
                       ["gm_up", "gm_down"])
    gm_id = positive("gm/Id", gm_over_id(nominal, mos_rail(kit, kit.MATCHING["mirror"])))

    # spreads in % and mV
    resistor = above_noise("resistor", sigma(ratio_errors(row, pairs)), NOISE_PCT)
    ota = above_noise("ota", 1e3 * sigma(differences(row, "ota", pairs)), NOISE_MV)
    mirror = above_noise("mirror", 1e3 * sigma(differences(row, "mirror", pairs)), NOISE_MV)
    bjt = above_noise("bjt", 1e3 * sigma(differences(row, "bjt", pairs)), NOISE_MV)

    return {
        "resistor": {"model": kit.RATIO_RESISTOR, "w_um": RESISTOR_WIDTH, "l_um": RESISTOR_LENGTH,
                     "sigma_pct": resistor, "ar": coefficient(resistor, RESISTOR_WIDTH, RESISTOR_LENGTH)},
        "ota":      {"model": kit.MATCHING["ota"], "w_um": MOS_WIDTH, "l_um": MOS_LENGTH,
                     "sigma_mv": ota, "avt": coefficient(ota, MOS_WIDTH, MOS_LENGTH)},
        "mirror":   {"model": kit.MATCHING["mirror"], "w_um": MOS_WIDTH, "l_um": MOS_LENGTH,
                     "sigma_mv": mirror, "avt": coefficient(mirror, MOS_WIDTH, MOS_LENGTH), "gm_id": gm_id},
        "bjt":      {"model": kit.SIZING_BJT, "sigma_pair_mv": bjt},
        "pairs":    pairs,
        "seed":     seed,
    }

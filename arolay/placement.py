# ------------------------------------------------------------------
# placement.py: recipes, slot grids and unit centroids
# ------------------------------------------------------------------

import re
import tomllib
from dataclasses import dataclass
from fractions import Fraction

from arolay import kits

DUMMY = "D"


class PlacementError(ValueError):
    pass


# ---------------------------------------------------------------- recipe
# Values the tiler draws today; anything else is refused by name.
GUARD_RINGS = ("ptap", "ntap")
STRAPS      = ("rows",)

REQUIRED = ("name", "unit", "ratio", "device", "ports", "tie")
OPTIONAL = ("pattern", "dummy_ring", "guard_ring", "straps")
CATALOGUE_KEYS = ("kit", "recipe")
DEVICE_KEYS    = ("name", "pins")


@dataclass
class Device:
    label: str
    name:  str
    pins:  dict


@dataclass
class Recipe:
    name:       str
    kit:        str
    unit:       str
    ratio:      dict
    devices:    dict
    ports:      list
    tie:        str
    pattern:    str = ""
    dummy_ring: int = 1
    guard_ring: str = "ptap"
    straps:     str = "rows"


def parse_ratio(text):
    """'A:B = 1:8' gives {'A': 1, 'B': 8}."""
    match = re.fullmatch(r"\s*([A-Z](?:\s*:\s*[A-Z])*)\s*=\s*(\d+(?:\s*:\s*\d+)*)\s*", text or "")
    if not match:
        raise PlacementError(f"ratio '{text}' is not of the form 'A:B = 1:8'")
    labels = [s.strip() for s in match.group(1).split(":")]
    counts = [int(s) for s in match.group(2).split(":")]
    if DUMMY in labels:
        raise PlacementError(f"ratio '{text}' names {DUMMY}, which is the dummy label; dummies take no part in the ratio")
    if len(labels) != len(counts):
        raise PlacementError(f"ratio '{text}' names {len(labels)} labels and {len(counts)} counts")
    if len(set(labels)) != len(labels):
        raise PlacementError(f"ratio '{text}' repeats a label")
    if any(c <= 0 for c in counts):
        raise PlacementError(f"ratio '{text}' has a count below 1")
    return dict(zip(labels, counts))


def refuse_unknown(where, entry, known):
    for key in entry:
        if key not in known:
            raise PlacementError(f"{where}: unknown key '{key}'; the keys are {', '.join(known)}")


def text_value(name, key, value):
    if not isinstance(value, str) or not value.strip():
        raise PlacementError(f"recipe '{name}': {key} must be a non-empty string, not {value!r}")
    return value


def choice(name, key, value, accepted):
    if value not in accepted:
        raise PlacementError(f"recipe '{name}': {key} = {value!r} is not drawn; accepted: {', '.join(accepted)}")
    return value


def recipe_from_dict(kit, entry):
    if not isinstance(entry, dict):
        raise PlacementError(f"recipe {entry!r} is not a table")
    name = entry.get("name", "?")
    where = f"recipe '{name}'"
    refuse_unknown(where, entry, REQUIRED + OPTIONAL)
    for key in REQUIRED:
        if key not in entry:
            raise PlacementError(f"{where} has no '{key}'")
    if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z_][A-Za-z0-9_]*", name):
        raise PlacementError(f"recipe name {name!r} is not a cell name (letters, digits, underscore)")

    units = kits.load(kit).UNITS
    unit = choice(name, "unit", entry["unit"], tuple(units))
    try:
        ratio = parse_ratio(entry["ratio"])
    except PlacementError as error:
        raise PlacementError(f"{where}: {error}") from None

    # devices
    if not isinstance(entry["device"], dict):
        raise PlacementError(f"{where}: device must be a table of labels")
    devices = {}
    for label, body in entry["device"].items():
        if not isinstance(body, dict):
            raise PlacementError(f"{where}: device {label} must be a table")
        refuse_unknown(f"{where}, device {label}", body, DEVICE_KEYS)
        if set(body) != set(DEVICE_KEYS) or not isinstance(body["pins"], dict):
            raise PlacementError(f"{where}: device {label} needs a name and a table of pins")
        devices[label] = Device(label, text_value(name, f"device {label} name", body["name"]), dict(body["pins"]))
    if set(devices) != set(ratio):
        raise PlacementError(f"{where}: devices {sorted(devices)} differ from ratio labels {sorted(ratio)}")
    internal = units[unit].get("internal", ())
    for label, device in devices.items():
        named = [pin for pin in internal if pin in device.pins]
        if named:
            raise PlacementError(f"{where}: device {label} names pin {named[0]}, which is internal to unit {unit}; "
                                 f"each slot has a net of its own for it")

    # ports and options
    ports = entry["ports"]
    if not isinstance(ports, list) or not ports or not all(isinstance(p, str) and p for p in ports):
        raise PlacementError(f"{where}: ports must be a list of net names")
    pattern = entry.get("pattern", "")
    if not isinstance(pattern, str):
        raise PlacementError(f"{where}: pattern must be a string of rows, not {pattern!r}")
    ring = entry.get("dummy_ring", 1)
    if isinstance(ring, bool) or not isinstance(ring, int) or ring < 1:
        raise PlacementError(f"{where}: dummy_ring = {ring!r} is not drawn; accepted: a whole number of 1 or more")
    return Recipe(
        name=name, kit=kit, unit=unit, ratio=ratio, devices=devices, ports=list(ports),
        tie=text_value(name, "tie", entry["tie"]),
        pattern=pattern,
        dummy_ring=ring,
        guard_ring=choice(name, "guard_ring", entry.get("guard_ring", GUARD_RINGS[0]), GUARD_RINGS),
        straps=choice(name, "straps", entry.get("straps", STRAPS[0]), STRAPS),
    )


def load_catalogue(path, kit):
    kits.load(kit)
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise PlacementError(f"catalogue {path}: {error}") from error
    if not data:
        raise PlacementError(f"catalogue {path} is empty")
    refuse_unknown(f"catalogue {path}", data, CATALOGUE_KEYS)
    if data.get("kit") != kit:
        raise PlacementError(f"catalogue {path} is for kit '{data.get('kit')}', not '{kit}'")
    entries = data.get("recipe", [])
    if not isinstance(entries, list) or not entries:
        raise PlacementError(f"catalogue {path} holds no [[recipe]]")
    try:
        recipes = [recipe_from_dict(kit, entry) for entry in entries]
    except PlacementError as error:
        raise PlacementError(f"catalogue {path}: {error}") from None
    names = [recipe.name for recipe in recipes]
    for recipe_name in names:
        if names.count(recipe_name) > 1:
            raise PlacementError(f"catalogue {path}: recipe '{recipe_name}' is given twice")
    return recipes


def by_name(recipes, name):
    for recipe in recipes:
        if recipe.name == name:
            return recipe
    raise PlacementError(f"no recipe '{name}' among {', '.join(r.name for r in recipes)}")


# ---------------------------------------------------------------- patterns
def parse_pattern(recipe):
    rows = [row.strip() for row in recipe.pattern.split("/")]
    if not recipe.pattern.strip() or any(not row for row in rows):
        raise PlacementError(f"recipe '{recipe.name}': pattern '{recipe.pattern}' has an empty row")
    widths = {len(row) for row in rows}
    if len(widths) != 1:
        raise PlacementError(f"recipe '{recipe.name}': pattern rows differ in length ({recipe.pattern})")
    allowed = set(recipe.ratio) | {DUMMY}
    for row in rows:
        for label in row:
            if label not in allowed:
                raise PlacementError(f"recipe '{recipe.name}': unknown label '{label}' in pattern '{recipe.pattern}'")
    return [list(row) for row in rows]


def generate_pattern(recipe):
    """Common-centroid core: point-symmetric pairs, the smallest device at the centre."""
    counts = dict(recipe.ratio)
    total = sum(counts.values())
    odd = [label for label, n in counts.items() if n % 2]
    if len(odd) > 1 or (odd and total % 2 == 0):
        counts = {label: 2 * n for label, n in counts.items()}
        total *= 2
        odd = []

    # near-square grid, odd sides where one device sits at the centre
    rows = int(total ** 0.5)
    while rows > 1 and total % rows:
        rows -= 1
    cols = total // rows
    if odd and (rows % 2 == 0 or cols % 2 == 0):
        raise PlacementError(f"recipe '{recipe.name}': no common-centroid grid for ratio {recipe.ratio}; give a pattern")

    # slot pairs ordered outward from the centre
    centre = ((rows - 1) / 2, (cols - 1) / 2)
    slots = sorted(((r, c) for r in range(rows) for c in range(cols)),
                   key=lambda s: ((s[0] - centre[0]) ** 2 + (s[1] - centre[1]) ** 2, s))
    grid = [[None] * cols for _ in range(rows)]
    queue = []
    for label in sorted(counts, key=lambda k: (counts[k], k)):
        queue += [label] * counts[label]
    if odd:
        r, c = (rows - 1) // 2, (cols - 1) // 2
        grid[r][c] = odd[0]
        queue.remove(odd[0])
    for r, c in slots:
        if grid[r][c] is not None:
            continue
        label = queue.pop(0)
        queue.remove(label)
        grid[r][c] = label
        grid[rows - 1 - r][cols - 1 - c] = label
    return grid


# ---------------------------------------------------------------- placement
@dataclass
class Placement:
    recipe:   Recipe
    grid:     list
    pitch_nm: object        # (x, y) in nm, or one number for both
    grid_nm:  int

    def __post_init__(self):
        if isinstance(self.pitch_nm, int):
            self.pitch_nm = (self.pitch_nm, self.pitch_nm)
        self.pitch_nm = tuple(self.pitch_nm)

    @property
    def rows(self):
        return len(self.grid)

    @property
    def cols(self):
        return len(self.grid[0])

    def slots(self):
        """(row, column, label, x_nm, y_nm) with row 0 at the top, as the pattern is written."""
        px, py = self.pitch_nm
        for r, row in enumerate(self.grid):
            for c, label in enumerate(row):
                yield r, c, label, c * px, (self.rows - 1 - r) * py

    def array_centroid(self):
        px, py = self.pitch_nm
        return (Fraction((self.cols - 1) * px, 2), Fraction((self.rows - 1) * py, 2))

    def centroid(self, label):
        points = [(x, y) for _, _, lab, x, y in self.slots() if lab == label]
        return centroid_of(points)

    def counts(self):
        result = {}
        for _, _, label, _, _ in self.slots():
            result[label] = result.get(label, 0) + 1
        return result

    def pattern_text(self):
        return "/".join("".join(row) for row in self.grid)

    def slot_nets(self):
        """(row, column, label, name, {pin: net}) of every slot; name is the
        instance name (device and count, or D and count).

        A unit with series pins (first, second) chains the units of one
        device in slot order, from the device's first-pin net to its
        second-pin net. Alternate units are turned over, so each link joins
        the same end of two neighbours.

        An internal pin of the unit takes a net of the slot's own, named
        after the instance (M4_0_n, D_3_n), in dummies too."""
        recipe = self.recipe
        unit = kits.load(recipe.kit).UNITS[recipe.unit]
        pins = unit["pins"]
        series = unit.get("series")
        internal = unit.get("internal", ())
        totals = self.counts()
        tied = dummy_net(recipe)
        seen = {}
        for r, c, label, _, _ in self.slots():
            k = seen.get(label, 0)
            seen[label] = k + 1
            if label == DUMMY:
                name, nets = f"D_{k}", {pin: tied for pin in pins}
            else:
                device = recipe.devices[label]
                name, nets = f"{device.name}_{k}", dict(device.pins)
                if series:
                    first, second = series
                    n = totals[label]
                    node = lambda i: device.pins[first] if i == 0 else device.pins[second] if i == n else f"{device.name}_n{i}"
                    a, b = (first, second) if k % 2 == 0 else (second, first)
                    nets[a], nets[b] = node(k), node(k + 1)
            nets.update({pin: f"{name}_{pin}" for pin in internal})
            yield r, c, label, name, nets


def sheet_net(recipe):
    """Net of the pin that the units join by abutment, or None."""
    from arolay import leaves
    module = leaves.drawer(kits.load(recipe.kit), recipe.unit)
    if module.SHEET is None:
        return None
    nets = {device.pins.get(module.SHEET) for device in recipe.devices.values()}
    if len(nets) != 1:
        raise PlacementError(f"recipe '{recipe.name}': pin {module.SHEET} joins every unit, so it needs one net, not {sorted(map(str, nets))}")
    net = nets.pop()
    if module.SHEET_NET == "tie" and net != recipe.tie:
        raise PlacementError(f"recipe '{recipe.name}': pin {module.SHEET} is joined to the guard ring, so it must be on the tie net {recipe.tie}, not {net}")
    return net


def dummy_net(recipe):
    from arolay import leaves
    module = leaves.drawer(kits.load(recipe.kit), recipe.unit)
    return sheet_net(recipe) if module.DUMMY_NET == "sheet" else recipe.tie


def centroid_of(points):
    if not points:
        raise PlacementError("no points to take a centroid of")
    n = len(points)
    return (Fraction(sum(p[0] for p in points), n), Fraction(sum(p[1] for p in points), n))


def centroid_offsets(points_by_label, centre):
    """Largest offset of each label's centroid from the centre, in nm."""
    result = {}
    for label, points in points_by_label.items():
        cx, cy = centroid_of(points)
        result[label] = max(abs(cx - centre[0]), abs(cy - centre[1]))
    return result


def off_grid(offsets, grid_nm):
    """Labels whose centroid misses the centre by half a grid step or more, worst first."""
    bad = [(off, label) for label, off in offsets.items() if off * 2 >= grid_nm]
    return [label for off, label in sorted(bad, key=lambda t: (-t[0], t[1]))]


def place(recipe, pitch_nm):
    kit = kits.load(recipe.kit)
    grid_nm = kit.GRID_NM
    pitches = (pitch_nm, pitch_nm) if isinstance(pitch_nm, int) else tuple(pitch_nm)
    for pitch in pitches:
        if pitch <= 0 or pitch % grid_nm:
            raise PlacementError(f"recipe '{recipe.name}': pitch {pitch} nm is not a positive multiple of the {grid_nm} nm grid")

    sheet_net(recipe)
    core = parse_pattern(recipe) if recipe.pattern else generate_pattern(recipe)

    # counts against the ratio
    counts = {}
    for row in core:
        for label in row:
            counts[label] = counts.get(label, 0) + 1
    active = {label: counts.get(label, 0) for label in recipe.ratio}
    scale = Fraction(active[next(iter(recipe.ratio))], recipe.ratio[next(iter(recipe.ratio))])
    if scale == 0 or scale.denominator != 1 or any(active[k] != scale * n for k, n in recipe.ratio.items()):
        shown = ":".join(str(active[k]) for k in recipe.ratio)
        wanted = ":".join(str(n) for n in recipe.ratio.values())
        raise PlacementError(f"recipe '{recipe.name}': pattern counts {shown} do not match the ratio {wanted}")

    # dummy ring
    ring = recipe.dummy_ring
    if ring < 0:
        raise PlacementError(f"recipe '{recipe.name}': dummy ring width {ring} is negative")
    width = len(core[0]) + 2 * ring
    grid = [[DUMMY] * width for _ in range(ring)]
    grid += [[DUMMY] * ring + row + [DUMMY] * ring for row in core]
    grid += [[DUMMY] * width for _ in range(ring)]

    placement = Placement(recipe, grid, pitch_nm, grid_nm)

    # every device centred on the array
    points = {}
    for _, _, label, x, y in placement.slots():
        if label != DUMMY:
            points.setdefault(label, []).append((x, y))
    bad = off_grid(centroid_offsets(points, placement.array_centroid()), grid_nm)
    if bad:
        raise PlacementError(f"recipe '{recipe.name}': centroid of {', '.join(bad)} is off the array centroid on the {grid_nm} nm grid")
    return placement

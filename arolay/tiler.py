# ------------------------------------------------------------------
# tiler.py: unit arrays with dummies, straps and a guard ring
# ------------------------------------------------------------------
#
# Each slot holds a wrapper cell named after its device (or D) around the
# unlabelled unit. Straps are drawn in the top cell: in every row, each net
# gets a horizontal track in the band of the unit that its terminals lie in,
# with a via wherever the track crosses one of its terminals (one via at
# the terminal's centre, or a row along it where the leaf asks for rows). Tracks of nets
# that stay in one row share a track where they do not overlap. A net that
# leaves its row runs left to a column outside the guard ring (or to a pin
# where it has one track only); the tie net lands on the guard ring itself.
#
# Arrays of a kit's latch-up leaves get contacted tap rows between core rows
# wherever a unit's diffusion would lie beyond the kit's reach from the ring.
# The rows are placed symmetrically about the array centre, so every
# device's unit centroid stays on the array centroid.

import klayout.db as db

from arolay import kits, leaves
from arolay.geometry import array_1d, box, cut, round_up as grid_up
from arolay.placement import DUMMY, centroid_of, centroid_offsets, off_grid


class TileError(ValueError):
    pass


# ---------------------------------------------------------------- geometry (nm)
GUARD_W     = 500           # guard ring tap width
COLUMN_W    = 600           # narrowest collection column
COLUMN_GAP  = 700           # guard ring to first column, column to column
PIN_LEN     = 600
CUT_CORNER  = 400           # ring contacts stay this far from each corner


def rect_ring(inner, width):
    x0, y0, x1, y1 = inner
    return db.Region(box(x0 - width, y0 - width, x1 + width, y1 + width)) - db.Region(box(x0, y0, x1, y1))


def rect_ring_cuts(inner, width, size, space, corner):
    """Cuts along the four sides of a rectangular ring of one width."""
    x0, y0, x1, y1 = inner
    shapes = []
    for x in array_1d(x0 + corner, x1 - corner, size, space):
        for y in (y0 - width // 2, y1 + width // 2):
            shapes.append(cut(x, y, size))
    for y in array_1d(y0 + corner, y1 - corner, size, space):
        for x in (x0 - width // 2, x1 + width // 2):
            shapes.append(cut(x, y, size))
    return shapes


def nm(kit, value_um):
    return round(value_um * 1000)


class Via:
    """A cut layer's rule in nm."""

    def __init__(self, kit, layer):
        rule = kit.VIAS[layer]
        self.layer = layer
        self.size = nm(kit, rule["size"])
        self.space = nm(kit, rule["space"])
        self.below, self.above = (nm(kit, e) for e in rule["enclosure"])
        self.below_min, self.above_min = (nm(kit, e) for e in rule["enclosure_min"])

    def row(self, x1, x2, y):
        """Cuts along [x1, x2] at y, clear of the ends by the lower enclosure."""
        return [cut(x, y, self.size) for x in array_1d(x1 + self.below, x2 - self.below, self.size, self.space)]


# ---------------------------------------------------------------- guard rings
def tap_ring(layout, L, kit, name, inner, style, well=None):
    cell = layout.create_cell(name)
    ring = kit.RING
    x0, y0, x1, y1 = inner
    cell.shapes(L[ring["tap"]]).insert(rect_ring(inner, GUARD_W))
    implant = ring["implants"].get(style)
    if implant:
        enc = nm(kit, ring["implant_enclosure"])
        implant_inner = (x0 + enc, y0 + enc, x1 - enc, y1 - enc)
        cell.shapes(L[implant]).insert(rect_ring(implant_inner, GUARD_W + 2 * enc))
    for layer in ring["conductors"]:
        cell.shapes(L[layer]).insert(rect_ring(inner, GUARD_W))
    for layer, (size, space) in ring["cuts"].items():
        for shape in rect_ring_cuts(inner, GUARD_W, nm(kit, size), nm(kit, space), CUT_CORNER):
            cell.shapes(L[layer]).insert(shape)
    if well:
        # one well under array, gap and ring, so the ring taps the units' well
        out = GUARD_W + nm(kit, ring["well_enclosure"])
        cell.shapes(L[well]).insert(box(x0 - out, y0 - out, x1 + out, y1 + out))
    return cell


def ptap_ring(layout, L, kit, name, inner, well=None):
    if well:
        raise TileError(f"{name}: a ptap ring cannot tap units drawn in {well}")
    return tap_ring(layout, L, kit, name, inner, "ptap")


def ntap_ring(layout, L, kit, name, inner, well=None):
    if well != kit.RING["well"]:
        raise TileError(f"{name}: an ntap ring needs units drawn in {kit.RING['well']}")
    return tap_ring(layout, L, kit, name, inner, "ntap", well)


def tap_row(cell, L, kit, left, right, centre, style):
    """A horizontal tap strip across the ring from side to side, one guard
    ring side wide, its implant and cuts drawn as the ring's own."""
    ring = kit.RING
    half = GUARD_W // 2
    strip = box(left - GUARD_W, centre - half, right + GUARD_W, centre + half)
    cell.shapes(L[ring["tap"]]).insert(strip)
    implant = ring["implants"].get(style)
    if implant:
        enc = nm(kit, ring["implant_enclosure"])
        cell.shapes(L[implant]).insert(strip.enlarged(enc, enc))
    for layer in ring["conductors"]:
        cell.shapes(L[layer]).insert(strip)
    for layer, (size, space) in ring["cuts"].items():
        for x in array_1d(left + CUT_CORNER, right - CUT_CORNER, nm(kit, size), nm(kit, space)):
            cell.shapes(L[layer]).insert(cut(x, centre, nm(kit, size)))


# guard ring and strap styles by their recipe names
GUARD_RINGS = {"ptap": ptap_ring, "ntap": ntap_ring}
STRAPS      = ("rows",)


# ---------------------------------------------------------------- tracks
def assign(items, count, gap):
    """items: (start, end, key); the lowest track free over each interval,
    or None where a row needs more tracks than the band holds."""
    ends = [None] * count
    result = {}
    for start, end, key in sorted(items):
        for t in range(count):
            if ends[t] is None or ends[t] + gap <= start:
                ends[t] = end
                result[key] = t
                break
        else:
            return None
    return result


# ---------------------------------------------------------------- tap rows
def symmetric_gaps(rows, count):
    """count gaps, spread evenly and mirrored about the centre, or None.
    Gap g lies between rows g - 1 and g, counted from the bottom; an odd
    row count has no middle gap, so it takes only pairs."""
    if count == 0:
        return []
    if count >= rows or (count % 2 and rows % 2):
        return None
    lower = [(2 * i * rows + count + 1) // (2 * (count + 1)) for i in range(1, count // 2 + 1)]
    gaps = set(lower) | {rows - g for g in lower}
    if count % 2:
        gaps.add(rows // 2)
    if len(gaps) != count or not all(0 < g < rows for g in gaps):
        return None
    return sorted(gaps)


def farthest(low, high, below, above):
    """Largest distance from a point of [low, high] to the nearer of two taps."""
    middle = (below + above) / 2
    if low <= middle <= high:
        return (above - below) / 2
    return above - low if middle < low else high - below


def tap_height(gap):
    """Room a tap row takes between two rows: the slot gap, the tap, the gap."""
    return 2 * gap + GUARD_W


def tap_centre(row_y, pitch, gap):
    """Centre line of the tap just below a row centred at row_y."""
    return row_y - pitch // 2 - gap - GUARD_W // 2


def row_offsets(rows, pitch, gaps, height):
    """y of each row from the bottom, pushed up by the tap rows below it."""
    return [i * pitch + sum(height for g in gaps if g <= i) for i in range(rows)]


def tap_gaps(rows, cols, pitch, diffusion, gap, reach):
    """The fewest symmetric tap-row gaps that bring every unit's diffusion
    within reach of a tap: the ring on four sides, or a tap row.

    pitch: (x, y) slot pitch; diffusion: its box around the slot centre;
    gap: slot edge to tap; all nm. Each tap counts from its centre line,
    where its contacts lie."""
    px, py = pitch
    dx1, dy1, dx2, dy2 = diffusion
    edge = gap + GUARD_W // 2

    # across the columns, to the ring's two sides
    left, right = -px // 2 - edge, (cols - 1) * px + px // 2 + edge
    across = max(farthest(c * px + dx1, c * px + dx2, left, right) for c in range(cols))
    if across <= reach:
        return []

    for count in range(rows):
        gaps = symmetric_gaps(rows, count)
        if gaps is None:
            continue
        ys = row_offsets(rows, py, gaps, tap_height(gap))
        taps = [tap_centre(ys[0], py, gap), ys[-1] + py // 2 + edge] + [tap_centre(ys[g], py, gap) for g in gaps]
        reached = True
        for y in ys:
            below = max(t for t in taps if t < y)
            above = min(t for t in taps if t > y)
            if farthest(y + dy1, y + dy2, below, above) > reach:
                reached = False
                break
        if reached:
            return gaps
    raise TileError(f"a unit's diffusion lies beyond the reach of {reach} nm even with a tap row in every gap")


# ---------------------------------------------------------------- array
def tile(placement):
    """Draw the placement; returns (layout, top cell, pins in um)."""
    recipe = placement.recipe
    kit = kits.load(recipe.kit)
    module = leaves.drawer(kit, recipe.unit)
    params = leaves.params(kit, recipe.unit)
    if recipe.guard_ring not in GUARD_RINGS or recipe.straps not in STRAPS:
        raise TileError(f"recipe '{recipe.name}': guard ring '{recipe.guard_ring}' with '{recipe.straps}' straps is not drawn")
    if tuple(module.pitch(params)) != tuple(placement.pitch_nm):
        raise TileError(f"recipe '{recipe.name}': pitch {placement.pitch_nm} nm differs from the unit's {module.pitch(params)} nm")

    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    L = {key: layout.layer(*spec) for key, spec in kit.LAYERS.items()}
    top = layout.create_cell(recipe.name)
    body = module.draw(layout, kit, f"{recipe.unit}_body", params)

    straps = module.STRAPS
    via = Via(kit, straps["via"])
    column_via = Via(kit, straps["column_via"])
    terminals = module.terminals(params)
    bands, track_w = module.tracks(params)
    tie_by_track = not hasattr(module, "draw_dummy")
    via_rows = getattr(module, "VIA_ROWS", False)

    # column landing pads: the full enclosure along the track, the least
    # across it; the leaf's tracks must leave room for them
    pad_x = grid_up(column_via.size + 2 * column_via.below)
    pad_y = max(track_w, grid_up(column_via.size + 2 * column_via.below_min))
    space = nm(kit, kit.RULES[f"{straps['track']}_space"])
    for band, offsets in bands.items():
        steps = [b - a for a, b in zip(sorted(offsets), sorted(offsets)[1:])]
        if steps and min(steps) < (track_w + pad_y) // 2 + space:
            raise TileError(f"recipe '{recipe.name}': tracks of band '{band}' are {min(steps)} nm apart, "
                            f"too close for a {pad_y} nm column pad beside a {track_w} nm track")

    # wrappers
    if tie_by_track:
        dummy = layout.create_cell(f"{recipe.name}_{DUMMY}")
        dummy.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    else:
        dummy = module.draw_dummy(layout, kit, f"{recipe.name}_{DUMMY}", params, body)
    wrappers = {DUMMY: dummy}
    for label, device in recipe.devices.items():
        cell = layout.create_cell(f"{recipe.name}_{device.name}")
        cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))
        wrappers[label] = cell

    # tap rows where the kit's latch-up reach needs them
    px, py = placement.pitch_nm
    gap = module.ring_gap(params)
    gaps = []
    latchup = getattr(kit, "LATCHUP", None)
    if latchup and kit.UNITS[recipe.unit]["leaf"] in latchup["leaves"]:
        region = db.Region(body.begin_shapes_rec(L[latchup["diffusion"]]))
        if region.is_empty():
            raise TileError(f"recipe '{recipe.name}': unit {recipe.unit} draws no {latchup['diffusion']}")
        area = region.bbox()
        try:
            gaps = tap_gaps(placement.rows, placement.cols, (px, py), (area.left, area.bottom, area.right, area.top),
                            gap, nm(kit, latchup["reach"]))
        except TileError as error:
            raise TileError(f"recipe '{recipe.name}': {error}") from None
    lifted = row_offsets(placement.rows, py, gaps, tap_height(gap))

    # slots and the terminal boxes of every net, by row and band
    slots = [(r, c, label, x, lifted[placement.rows - 1 - r], nets) for (r, c, label, x, _), (_, _, _, _, nets)
             in zip(placement.slots(), placement.slot_nets())]
    if gaps:
        points = {}
        for _, _, label, x, y, _ in slots:
            if label != DUMMY:
                points.setdefault(recipe.devices[label].name, []).append((x, y))
        centre = centroid_of([(x, y) for _, _, _, x, y, _ in slots])
        bad = off_grid(centroid_offsets(points, centre), kit.GRID_NM)
        if bad:
            raise TileError(f"recipe '{recipe.name}': tap rows move the centroid of {', '.join(bad)} off the array centroid")
    crossings = {}
    row_y = {}
    positions = {}
    for r, c, label, x, y, nets in slots:
        top.insert(db.CellInstArray(wrappers[label].cell_index(), db.Trans(x, y)))
        row_y[r] = y
        positions[(r, c)] = (x, y)
        if label == DUMMY and not tie_by_track:
            continue
        for pin, (band, (x1, y1, x2, y2)) in terminals.items():
            crossings.setdefault((r, band, nets[pin]), []).append((x + x1, y + y1, x + x2, y + y2))

    # array, guard ring, tap rows and columns
    x0, y0 = -px // 2 - gap, -py // 2 - gap
    x1 = (placement.cols - 1) * px + px // 2 + gap
    y1 = lifted[-1] + py // 2 + gap
    well = module.well(params) if hasattr(module, "well") else module.WELL
    ring = GUARD_RINGS[recipe.guard_ring](layout, L, kit, f"{recipe.name}_ring", (x0, y0, x1, y1), well)
    for g in gaps:
        tap_row(ring, L, kit, x0, x1, tap_centre(lifted[g], py, gap), recipe.guard_ring)
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    ring_left = x0 - GUARD_W

    places = {}
    for r, band, net in crossings:
        places.setdefault(net, []).append((r, band))
    if recipe.tie in places and straps["terminal"] != kit.RING["metal"]:
        raise TileError(f"recipe '{recipe.name}': the tie net reaches the guard ring in {kit.RING['metal']}, not through {straps['track']} tracks")
    leaving = [net for net in places if net != recipe.tie and (net in recipe.ports or len({r for r, _ in places[net]}) > 1)]
    columns = [net for net in leaving if len(places[net]) > 1]
    column_w = max(COLUMN_W, grid_up(column_via.size + 2 * column_via.above))
    # columns on a top metal keep that metal's wider space
    column_gap = max(COLUMN_GAP, grid_up(nm(kit, kit.RULES.get(f"{straps['column']}_space", 0))))
    column_x = {}
    edge = ring_left
    for net in sorted(columns, key=lambda n: (n not in recipe.ports, recipe.ports.index(n) if n in recipe.ports else n)):
        right = edge - column_gap
        column_x[net] = (right - column_w, right)
        edge = right - column_w
    left_end = edge - column_gap - PIN_LEN

    # tracks
    pins = []
    column_ys = {net: [] for net in columns}
    for r in sorted(row_y):
        for band, offsets in bands.items():
            items = []
            for (row, b, net), found in crossings.items():
                if row != r or b != band:
                    continue
                # the track covers each centred via by its own endcap enclosure
                reach = 0 if via_rows else via.size // 2 + via.above
                end = max(max(x2, (x1 + x2) // 2 + reach) for x1, _, x2, _ in found)
                if net == recipe.tie:
                    start = ring_left
                elif net in column_x:
                    start = column_x[net][0]
                elif net in leaving:
                    start = left_end
                else:
                    start = min(min(x1, (x1 + x2) // 2 - reach) for x1, _, x2, _ in found)
                items.append((start, end, net))
            if not items:
                continue
            chosen = assign(items, len(offsets), track_w)
            if chosen is None:
                raise TileError(f"recipe '{recipe.name}': row {r} needs more than the {len(offsets)} tracks of band '{band}'")
            for start, end, net in items:
                ty = row_y[r] + offsets[chosen[net]]
                top.shapes(L[straps["track"]]).insert(box(start, ty - track_w // 2, end, ty + track_w // 2))
                for bx1, by1, bx2, by2 in crossings[(r, band, net)]:
                    reach = via.size // 2 + via.below
                    if by1 > ty - reach or by2 < ty + reach:
                        raise TileError(f"recipe '{recipe.name}': a terminal box of band '{band}' does not hold the track at {ty} nm")
                    for shape in via.row(bx1, bx2, ty) if via_rows else [cut((bx1 + bx2) // 2, ty, via.size)]:
                        top.shapes(L[straps["via"]]).insert(shape)
                if net == recipe.tie:
                    for shape in via.row(ring_left, x0, ty):
                        top.shapes(L[straps["via"]]).insert(shape)
                elif net in column_x:
                    column_ys[net].append(ty)
                elif net in leaving:
                    pins.append({"name": net, "layer": straps["track"],
                                 "box": tuple(v / 1000 for v in (left_end, ty - track_w // 2, left_end + PIN_LEN, ty + track_w // 2))})

    for net, (xa, xb) in column_x.items():
        ys = column_ys[net]
        cx = (xa + xb) // 2
        end = column_via.size // 2 + column_via.above
        low, high = min(ys) - end, max(ys) + end
        top.shapes(L[straps["column"]]).insert(box(xa, low, xb, high))
        for ty in ys:
            top.shapes(L[column_via.layer]).insert(cut(cx, ty, column_via.size))
            if pad_x > xb - xa or pad_y > track_w:
                top.shapes(L[straps["track"]]).insert(box(cx - pad_x // 2, ty - pad_y // 2, cx + pad_x // 2, ty + pad_y // 2))
        if net in recipe.ports:
            pins.append({"name": net, "layer": straps["column"],
                         "box": tuple(v / 1000 for v in (xa, high - PIN_LEN, xb, high))})

    # sheet of its own net, pinned on the top centre slot
    if module.SHEET and module.SHEET_NET == "own":
        net = next(iter(recipe.devices.values())).pins[module.SHEET]
        cx, cy = positions[(0, placement.cols // 2)]
        pins.append({"name": net, "layer": module.SHEET_LAYER,
                     "box": tuple(v / 1000 for v in (cx - 500, cy - 500, cx + 500, cy + 500))})

    # tie pin on the guard ring
    cx = (x0 + x1) // 2
    pins.append({"name": recipe.tie, "layer": kit.RING["metal"],
                 "box": tuple(v / 1000 for v in (cx - 1000, y1, cx + 1000, y1 + GUARD_W))})

    missing = set(recipe.ports) - {pin["name"] for pin in pins}
    if missing:
        raise TileError(f"recipe '{recipe.name}': ports {sorted(missing)} have no pin")
    leaves.pin_shapes(layout, top, kit, pins)
    return layout, top, pins

# ------------------------------------------------------------------
# tiler.py: unit arrays with dummies, straps and a guard ring
# ------------------------------------------------------------------
#
# Each slot of the placement holds one wrapper cell around the unlabelled
# unit: an active wrapper per device adds the vias from its emitter and
# base to the row straps, and the dummy wrapper ties emitter and base to
# the collector mesh in first metal. Straps run on met2 along each row.
# A net that appears in more than one row is collected by a met3 column
# outside the guard ring; a net in one row ends in a met2 pin.

import klayout.db as db

from arolay import kits, leaves
from arolay.leaves import sky130_pnp as unit_geometry
from arolay.leaves.sky130_pnp import box, cut
from arolay.placement import DUMMY


class TileError(ValueError):
    pass


# ---------------------------------------------------------------- geometry (nm)
EMITTER_TRACKS = (-750, 750)    # met2 track centres, per emitter net
EMITTER_TRACK_W = 500
VIA_ROW_HALF    = 1300          # via1 rows over the emitter pad and base ring
BRIDGE_HALF     = 300           # dummy tie bridges in met1
GUARD_W         = 500           # guard ring tap width
COLUMN_W        = 600           # met3 collection columns
COLUMN_GAP      = 700           # guard ring to first column, column to column
PIN_LEN         = 600


def via_row(x1, x2, y, size, space):
    return [cut(x, y, size) for x in unit_geometry.array_1d(x1, x2, size, space)]


def rect_ring_cuts(inner, width, size, space, corner):
    """Cuts along the four sides of a rectangular ring of one width."""
    x0, y0, x1, y1 = inner
    shapes = []
    for x in unit_geometry.array_1d(x0 + corner, x1 - corner, size, space):
        for y in (y0 - width // 2, y1 + width // 2):
            shapes.append(cut(x, y, size))
    for y in unit_geometry.array_1d(y0 + corner, y1 - corner, size, space):
        for x in (x0 - width // 2, x1 + width // 2):
            shapes.append(cut(x, y, size))
    return shapes


def rect_ring(inner, width):
    x0, y0, x1, y1 = inner
    return db.Region(box(x0 - width, y0 - width, x1 + width, y1 + width)) - db.Region(box(x0, y0, x1, y1))


# ---------------------------------------------------------------- nets
def emitter_nets(recipe):
    """Emitter nets in device order; each gets one track in every row."""
    nets = []
    for label in recipe.ratio:
        net = recipe.devices[label].pins["e"]
        if net not in nets:
            nets.append(net)
    if len(nets) > len(EMITTER_TRACKS):
        raise TileError(f"recipe '{recipe.name}': {len(nets)} emitter nets, the rows hold {len(EMITTER_TRACKS)} tracks")
    return nets


def base_net(recipe):
    nets = {device.pins["b"] for device in recipe.devices.values()}
    if len(nets) != 1:
        raise TileError(f"recipe '{recipe.name}': the bases are on {sorted(nets)}, the strap holds one net")
    return nets.pop()


# ---------------------------------------------------------------- cells
def wrapper_active(layout, L, name, body, track_y):
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    via, space = unit_geometry.VIA, unit_geometry.VIA_SP
    for shape in via_row(-VIA_ROW_HALF, VIA_ROW_HALF, track_y, via, space):
        cell.shapes(L["via"]).insert(shape)
    base_y = (unit_geometry.BASE_IN + unit_geometry.BASE_OUT) // 2
    for shape in via_row(-VIA_ROW_HALF, VIA_ROW_HALF, base_y, via, space):
        cell.shapes(L["via"]).insert(shape)
    return cell


def wrapper_dummy(layout, L, name, body):
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    g = unit_geometry
    cell.shapes(L["met1"]).insert(box(-BRIDGE_HALF, g.EMITTER_M1, BRIDGE_HALF, g.BASE_IN))
    cell.shapes(L["met1"]).insert(box(-BRIDGE_HALF, g.BASE_OUT, BRIDGE_HALF, g.COLL_IN))
    return cell


def ptap_ring(layout, L, name, inner):
    cell = layout.create_cell(name)
    g = unit_geometry
    width = GUARD_W
    cell.shapes(L["tap"]).insert(rect_ring(inner, width))
    cell.shapes(L["psdm"]).insert(rect_ring(inner, width + g.IMPLANT_ENC))
    cell.shapes(L["li1"]).insert(rect_ring(inner, width))
    cell.shapes(L["met1"]).insert(rect_ring(inner, width))
    for shape in rect_ring_cuts(inner, width, g.LICON, g.LICON_SP, 400):
        cell.shapes(L["licon1"]).insert(shape)
    for shape in rect_ring_cuts(inner, width, g.MCON, g.MCON_SP, 400):
        cell.shapes(L["mcon"]).insert(shape)
    return cell


# guard ring and strap styles by their recipe names
GUARD_RINGS = {"ptap": ptap_ring}
STRAPS      = ("rows",)


# ---------------------------------------------------------------- array
def tile(placement):
    """Draw the placement; returns (layout, top cell, pins in um)."""
    recipe = placement.recipe
    kit = kits.load(recipe.kit)
    module = leaves.drawer(kit, recipe.unit)
    if module is not unit_geometry:
        raise TileError(f"recipe '{recipe.name}': the tiler draws only the {unit_geometry.__name__} unit")
    if recipe.guard_ring not in GUARD_RINGS or recipe.straps not in STRAPS:
        raise TileError(f"recipe '{recipe.name}': guard ring '{recipe.guard_ring}' with '{recipe.straps}' straps is not drawn")
    pitch = placement.pitch_nm
    if pitch != module.PITCH:
        raise TileError(f"recipe '{recipe.name}': pitch {pitch} nm differs from the unit's {module.PITCH} nm")

    layout = db.Layout()
    layout.dbu = kit.DBU_UM
    L = {key: layout.layer(*spec) for key, spec in kit.LAYERS.items()}
    top = layout.create_cell(recipe.name)
    body = module.draw(layout, kit, f"{recipe.unit}_body")

    emitters = emitter_nets(recipe)
    track_of = {net: EMITTER_TRACKS[k] for k, net in enumerate(emitters)}
    base = base_net(recipe)

    # wrappers
    wrappers = {DUMMY: wrapper_dummy(layout, L, f"{recipe.name}_{DUMMY}", body)}
    for label, device in recipe.devices.items():
        wrappers[label] = wrapper_active(layout, L, f"{recipe.name}_{device.name}", body,
                                         track_of[device.pins["e"]])

    # slots
    rows_of = {}
    for r, c, label, x, y in placement.slots():
        top.insert(db.CellInstArray(wrappers[label].cell_index(), db.Trans(x, y)))
        if label != DUMMY:
            device = recipe.devices[label]
            for net in (device.pins["e"], base):
                rows_of.setdefault(net, {})[r] = y

    # array and guard ring bounds
    half = module.COLL_OUT
    x0, y0 = -half, -half
    x1 = (placement.cols - 1) * pitch + half
    y1 = (placement.rows - 1) * pitch + half
    ring = GUARD_RINGS[recipe.guard_ring](layout, L, f"{recipe.name}_ring", (x0, y0, x1, y1))
    top.insert(db.CellInstArray(ring.cell_index(), db.Trans()))
    outer_left, outer_right = x0 - GUARD_W, x1 + GUARD_W

    # met2 straps and met3 columns
    pins = []
    base_half = (module.BASE_OUT - module.BASE_IN) // 2
    base_mid = (module.BASE_IN + module.BASE_OUT) // 2
    left_nets = [net for net in emitters if net in rows_of]
    columns = [net for net in left_nets if len(rows_of[net]) > 1]
    column_x = {}
    edge = outer_left
    for net in columns:
        right = edge - COLUMN_GAP
        column_x[net] = (right - COLUMN_W, right)
        edge = right - COLUMN_W
    left_end = edge - COLUMN_GAP - PIN_LEN
    right_column = (outer_right + COLUMN_GAP, outer_right + COLUMN_GAP + COLUMN_W)

    def strap(y, half_w, start, stop):
        top.shapes(L["met2"]).insert(box(start, y - half_w, stop, y + half_w))

    def column(net, xs, ys, half_w):
        xa, xb = xs
        low, high = min(ys) - half_w, max(ys) + half_w
        top.shapes(L["met3"]).insert(box(xa, low, xb, high))
        for y in ys:
            top.shapes(L["via2"]).insert(cut((xa + xb) // 2, y, unit_geometry.VIA2))
        pins.append({"name": net, "layer": "met3",
                     "box": tuple(v / 1000 for v in (xa, high - PIN_LEN, xb, high))})

    for net in left_nets:
        offset = track_of[net]
        ys = [y + offset for y in rows_of[net].values()]
        half_w = EMITTER_TRACK_W // 2
        start = column_x[net][0] if net in column_x else left_end
        for y in ys:
            strap(y, half_w, start, (placement.cols - 1) * pitch + unit_geometry.EMITTER_M1)
        if net in column_x:
            column(net, column_x[net], ys, half_w)
        else:
            y = ys[0]
            pins.append({"name": net, "layer": "met2",
                         "box": tuple(v / 1000 for v in (left_end, y - half_w, left_end + PIN_LEN, y + half_w))})

    ys = [y + base_mid for y in rows_of[base].values()]
    for y in ys:
        strap(y, base_half, -module.EMITTER_M1, right_column[1])
    if len(ys) > 1:
        column(base, right_column, ys, base_half)
    else:
        y = ys[0]
        pins.append({"name": base, "layer": "met2",
                     "box": tuple(v / 1000 for v in (right_column[1] - PIN_LEN, y - base_half, right_column[1], y + base_half))})

    # collector pin on the guard ring
    tie_y = (y1, y1 + GUARD_W)
    cx = (x0 + x1) // 2
    pins.append({"name": recipe.tie, "layer": "met1",
                 "box": tuple(v / 1000 for v in (cx - 1000, tie_y[0], cx + 1000, tie_y[1]))})

    missing = set(recipe.ports) - {pin["name"] for pin in pins}
    if missing:
        raise TileError(f"recipe '{recipe.name}': ports {sorted(missing)} have no pin")
    leaves.pin_shapes(layout, top, kit, pins)
    return layout, top, pins

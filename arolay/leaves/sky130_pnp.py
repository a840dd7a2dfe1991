# ------------------------------------------------------------------
# sky130_pnp.py: pnp_05v5 W3p40L3p40 unit drawn from kit layers
# ------------------------------------------------------------------
#
# One vertical pnp, centred on the origin:
#   emitter   p+ diffusion, 3.40 um square, in the n-well base
#   base      n+ tap ring in the n-well, under the pnp marker 82/44
#   collector p+ tap ring in the substrate, on the cell edge
# Each terminal has licon, li1, mcon and met1. The collector rings of
# neighbouring units abut at the pitch and merge into one mesh.
# The dimensions are this project's own; nothing is read from a kit cell.

import klayout.db as db

from arolay.geometry import array_1d, box, cut

# ---------------------------------------------------------------- geometry (nm)
EMITTER_HALF  = 1700        # 3.40 um emitter
BASE_IN       = 2300        # base tap ring, inner half width
BASE_OUT      = 2710
NWELL_HALF    = 2900
MARK_HALF     = 3000        # pnp marker 82/44
COLL_IN       = 3300        # collector tap ring
COLL_OUT      = 3710
PITCH         = 2 * COLL_OUT
EMITTER_M1    = 1500        # emitter met1 pad, half width
VIA_HALF      = 1300        # strap via rows over the emitter pad and base ring
BRIDGE_HALF   = 300         # dummy tie bridges in met1
TRACK_W       = 320
EMITTER_TRACKS = (-900, 0, 900)

# ---------------------------------------------------------------- leaf interface
STRAPS      = {"terminal": "met1", "track": "met2", "via": "via", "column": "met3", "column_via": "via2"}
SHEET       = "c"           # collector rings abut into one mesh with the guard ring
SHEET_NET   = "tie"
SHEET_LAYER = None
DUMMY_NET   = "tie"
WELL        = None
VIA_ROWS    = True          # a row of vias along each terminal

# contact rules, nm
LICON, LICON_SP   = 170, 170
MCON, MCON_SP     = 170, 190
VIA, VIA_SP       = 150, 170
VIA2, VIA2_SP     = 200, 200
IMPLANT_ENC       = 125


def ring(inner, outer):
    """Closed square ring between two half widths, as one polygon."""
    region = db.Region(box(-outer, -outer, outer, outer)) - db.Region(box(-inner, -inner, inner, inner))
    return region


def cut_grid(x1, y1, x2, y2, size, space):
    return [cut(x, y, size) for x in array_1d(x1, x2, size, space) for y in array_1d(y1, y2, size, space)]


def ring_cuts(inner, outer, size, space, corner):
    """Cuts along the four sides of a ring, clear of the corners by 'corner'."""
    mid = (inner + outer) // 2
    shapes = []
    along = array_1d(-inner + corner, inner - corner, size, space)
    for t in along:
        for x, y in ((t, mid), (t, -mid), (mid, t), (-mid, t)):
            shapes.append(cut(x, y, size))
    return shapes


# ---------------------------------------------------------------- drawing
def draw(layout, kit, name, params=None):
    """Draw the unit into a new cell, with no labels."""
    cell = layout.create_cell(name)
    L = {key: layout.layer(*spec) for key, spec in kit.LAYERS.items()}

    def put(layer, shapes):
        if isinstance(shapes, db.Region):
            cell.shapes(L[layer]).insert(shapes)
        else:
            for shape in shapes:
                cell.shapes(L[layer]).insert(shape)

    e = EMITTER_HALF
    # emitter
    put("diff", [box(-e, -e, e, e)])
    put("psdm", [box(-e - IMPLANT_ENC, -e - IMPLANT_ENC, e + IMPLANT_ENC, e + IMPLANT_ENC)])
    put("licon1", cut_grid(-e + 60, -e + 60, e - 60, e - 60, LICON, LICON_SP))
    put("li1", [box(-e, -e, e, e)])
    put("mcon", cut_grid(-EMITTER_M1 + 60, -EMITTER_M1 + 60, EMITTER_M1 - 60, EMITTER_M1 - 60, MCON, MCON_SP))
    put("met1", [box(-EMITTER_M1, -EMITTER_M1, EMITTER_M1, EMITTER_M1)])

    # base: n-well, marker, n+ tap ring
    put("nwell", [box(-NWELL_HALF, -NWELL_HALF, NWELL_HALF, NWELL_HALF)])
    put("pnp", [box(-MARK_HALF, -MARK_HALF, MARK_HALF, MARK_HALF)])
    put("tap", ring(BASE_IN, BASE_OUT))
    put("nsdm", ring(BASE_IN - IMPLANT_ENC, BASE_OUT + IMPLANT_ENC))
    put("licon1", ring_cuts(BASE_IN, BASE_OUT, LICON, LICON_SP, 400))
    put("li1", ring(BASE_IN, BASE_OUT))
    put("mcon", ring_cuts(BASE_IN, BASE_OUT, MCON, MCON_SP, 400))
    put("met1", ring(BASE_IN, BASE_OUT))

    # collector: p+ tap ring on the cell edge; its psdm passes the pitch by
    # IMPLANT_ENC, over the neighbour's psdm in an array
    put("tap", ring(COLL_IN, COLL_OUT))
    put("psdm", ring(COLL_IN - IMPLANT_ENC, COLL_OUT + IMPLANT_ENC))
    put("licon1", ring_cuts(COLL_IN, COLL_OUT, LICON, LICON_SP, 400))
    put("li1", ring(COLL_IN, COLL_OUT))
    put("mcon", ring_cuts(COLL_IN, COLL_OUT, MCON, MCON_SP, 400))
    put("met1", ring(COLL_IN, COLL_OUT))

    return cell


def draw_dummy(layout, kit, name, params, body):
    """Emitter and base bridged to the collector mesh in met1."""
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    met1 = layout.layer(*kit.LAYERS["met1"])
    cell.shapes(met1).insert(box(-BRIDGE_HALF, EMITTER_M1, BRIDGE_HALF, BASE_IN))
    cell.shapes(met1).insert(box(-BRIDGE_HALF, BASE_OUT, BRIDGE_HALF, COLL_IN))
    return cell


def pitch(params=None):
    return (PITCH, PITCH)


def terminals(params=None):
    return {
        "e": ("emitter", (-VIA_HALF, -EMITTER_M1, VIA_HALF, EMITTER_M1)),
        "b": ("base", (-VIA_HALF, BASE_IN, VIA_HALF, BASE_OUT)),
    }


def tracks(params=None):
    return {"emitter": list(EMITTER_TRACKS), "base": [(BASE_IN + BASE_OUT) // 2]}, TRACK_W


def ring_gap(params=None):
    return 0


def alone(layout, kit, name, params=None):
    """Pin boxes in um: each terminal's met1 piece under its label."""
    um = lambda v: v / 1000
    cell = draw(layout, kit, name)
    return cell, [
        {"name": "C", "layer": "met1", "box": (um(-1000), um(COLL_IN), um(1000), um(COLL_OUT))},
        {"name": "B", "layer": "met1", "box": (um(-1000), um(BASE_IN), um(1000), um(BASE_OUT))},
        {"name": "E", "layer": "met1", "box": (um(-EMITTER_M1), um(-EMITTER_M1), um(EMITTER_M1), um(EMITTER_M1))},
    ]

# ------------------------------------------------------------------
# sg13g2_npn.py: npn13G2 unit from the SG13_dev PCell
# ------------------------------------------------------------------
#
# The kit's PCell npn13G2 (Nx=1) draws the device inside a p+ substrate
# ring that carries no contact. The leaf keeps the PCell's device layers,
# drops its emitter Via1 and Metal2 (the tiler's Metal2 tracks run over
# every unit), contacts the substrate ring in Metal1, and widens the
# emitter, base and collector Metal1 into terminal boxes that hold the
# strap vias. The ring's centre line is the slot edge, so neighbouring
# rings lie on each other and join the substrate across the array.

import klayout.db as db

from arolay.kits import sg13g2 as KIT
from arolay.geometry import array_1d, box, cut
from arolay.leaves import sg13g2_pcell

# ---------------------------------------------------------------- leaf interface
STRAPS      = {"terminal": "Metal1", "track": "Metal2", "via": "Via1",
               "column": "Metal3", "column_via": "Via2"}
SHEET       = "s"           # substrate rings overlap into one mesh with the guard ring
SHEET_NET   = "tie"
SHEET_LAYER = None
DUMMY_NET   = "tie"
WELL        = None

MODEL   = "npn13G2"
PARAMS  = {"le": 0.9, "we": 0.07, "nx": 1}
PCELL   = {"Nx": "1", "le": "0.9u", "we": "0.07u"}

# ---------------------------------------------------------------- geometry (nm)
# The PCell's substrate ring, once its device sits on the origin
PCELL_SHIFT_Y = -225
RING_OUT_X    = 3150
RING_IN_X     = 2650
RING_OUT_Y    = 3355
RING_IN_Y     = 2855
PITCH         = (RING_OUT_X + RING_IN_X, RING_OUT_Y + RING_IN_Y)

# Metal1 that the PCell draws on each terminal
PCELL_EMITTER   = (-350, -1010, 350, 545)
PCELL_COLLECTOR = (-925, 785, 925, 1025)
PCELL_BASE      = (-975, -1485, 975, -1245)

# Metal2 straps: four emitter tracks, one base and one collector track
TRACK_W       = 240
EMITTER_COUNT = 4
BASE_BELOW    = 1550        # base box grown down to here
COLLECTOR_TOP = 1150        # collector box grown up to here
BASE_TRACK    = -1400
COLL_TRACK    = 1000
BRIDGE_HALF   = 150         # Metal1 ties of a dummy
CUT_CORNER    = 200         # ring contacts stay this far from the inner corners

# The maximal KLayout deck takes a TRANS for an npn13G2 only where it
# covers a Metal2 pin with the text "E". The leaf keeps one such pin, fed
# from the emitter by a Metal1 strap round the collector, clear of every
# track.
EMITTER_STRAP = [(-1500, 200, -350, 500), (-1500, 200, -1200, 1800)]
EMITTER_VIA   = (-1350, 1600)
EMITTER_PIN   = (-1600, 1450, -1100, 1750)

# PCell layers left out, with every pin purpose. The KLayout decks know
# the device by the PCell's text "npn13G2" on TEXT, which is kept; its
# pin names there go, since their pins do.
DROPPED = ("Via1", "Metal2")
PIN_TEXTS = ("C", "B", "E")


def nm(rule):
    return round(KIT.RULES[rule] * 1000)


# ---------------------------------------------------------------- sizes
def check(params):
    """The unit's sizes, which must be the one emitter the kit models."""
    if not isinstance(params, dict):
        raise ValueError(f"npn unit needs a dict of sizes, got {params!r}")
    missing = sorted(set(PARAMS) - set(params))
    extra = sorted(set(params) - set(PARAMS))
    if missing or extra:
        raise ValueError(f"npn unit takes exactly {sorted(PARAMS)}, missing {missing}, unknown {extra}")
    for key, value in PARAMS.items():
        if isinstance(params[key], bool) or not isinstance(params[key], (int, float)) or params[key] != value:
            raise ValueError(f"{MODEL} has a model for le=0.9 we=0.07 um and one emitter (nx=1) only, got {key}={params[key]!r}")
    return params


def geometry(params):
    """Terminal boxes and track positions, from the PCell's metal and the kit rules."""
    check(params)
    via, column_via = KIT.VIAS["Via1"], KIT.VIAS["Via2"]
    reach = round(via["size"] * 1000) // 2 + round(via["enclosure"][0] * 1000)

    # tracks of a band leave room for the tiler's Metal2 column pads
    pad = round((column_via["size"] + 2 * column_via["enclosure_min"][0]) * 1000)
    pad = max(TRACK_W, -(-pad // 10) * 10)
    step = (TRACK_W + pad) // 2 + nm("Metal2_space")

    # emitter box grown towards base and collector, 10 nm over Metal1 space
    gap = nm("Metal1_space") + 10
    emitter = (PCELL_EMITTER[0], PCELL_BASE[3] + gap, PCELL_EMITTER[2], PCELL_COLLECTOR[1] - gap)
    low, high = emitter[1] + reach, emitter[3] - reach
    if (EMITTER_COUNT - 1) * step > high - low:
        raise ValueError(f"npn unit: {EMITTER_COUNT} emitter tracks need {(EMITTER_COUNT - 1) * step} nm, the box holds {high - low}")
    middle = (low + high) // 2
    middle -= middle % 5
    emitter_tracks = [middle + (2 * k - (EMITTER_COUNT - 1)) * step // 2 for k in range(EMITTER_COUNT)]

    base = (PCELL_BASE[0], -BASE_BELOW, PCELL_BASE[2], PCELL_BASE[3])
    collector = (PCELL_COLLECTOR[0], PCELL_COLLECTOR[1], PCELL_COLLECTOR[2], COLLECTOR_TOP)
    return {
        "emitter":   emitter,
        "base":      base,
        "collector": collector,
        "tracks":    {"emitter": emitter_tracks, "base": [BASE_TRACK], "collector": [COLL_TRACK]},
    }


def pitch(params):
    check(params)
    return PITCH


def terminals(params):
    g = geometry(params)
    return {
        "c": ("collector", g["collector"]),
        "b": ("base", g["base"]),
        "e": ("emitter", g["emitter"]),
    }


def tracks(params):
    g = geometry(params)
    return {band: list(ys) for band, ys in g["tracks"].items()}, TRACK_W


def ring_gap(params):
    """The guard ring's Activ keeps Activ space from the units' rings.

    Where the two touched, the deck would take the guard ring for part of
    the npn substrate tie and ask 0.2 um of pSD round it (npnG2.c). The
    units' Metal1 ring runs out to the guard ring instead.
    """
    check(params)
    return RING_OUT_X - PITCH[0] // 2 + nm("Activ_space")


# ---------------------------------------------------------------- drawing
def ring(inner_x, inner_y, outer_x, outer_y):
    return db.Region(box(-outer_x, -outer_y, outer_x, outer_y)) - db.Region(box(-inner_x, -inner_y, inner_x, inner_y))


def ring_cuts():
    """Contacts on the slot edge, the same on opposite sides, so neighbours' cuts coincide."""
    size, space = nm("Cont_size"), nm("Cont_space")
    mid_x, mid_y = PITCH[0] // 2, PITCH[1] // 2
    shapes = []
    for x in array_1d(-RING_IN_X + CUT_CORNER, RING_IN_X - CUT_CORNER, size, space):
        shapes += [cut(x, mid_y, size), cut(x, -mid_y, size)]
    for y in array_1d(-RING_IN_Y + CUT_CORNER, RING_IN_Y - CUT_CORNER, size, space):
        shapes += [cut(mid_x, y, size), cut(-mid_x, y, size)]
    return shapes


def device(layout, kit, cell):
    """The PCell's device layers, moved onto the origin; checks the ring it drew."""
    drawn = sg13g2_pcell.draw("npn13G2", PCELL)
    top = drawn.top_cell()
    dropped = {tuple(kit.LAYERS[name]) for name in DROPPED}
    shift = db.Trans(0, PCELL_SHIFT_Y)
    for index in drawn.layer_indexes():
        info = drawn.get_info(index)
        spec = (info.layer, info.datatype)
        if spec in dropped or info.datatype in (2, 25):
            continue
        for shape in top.shapes(index).each():
            if shape.is_text() and shape.text_string in PIN_TEXTS:
                continue
            cell.shapes(layout.layer(*spec)).insert(shape, db.ICplxTrans(shift))
    activ = db.Region(top.begin_shapes_rec(drawn.layer(*kit.LAYERS["Activ"]))).transformed(shift)
    if activ.bbox() != box(-RING_OUT_X, -RING_OUT_Y, RING_OUT_X, RING_OUT_Y):
        raise ValueError(f"the kit's {MODEL} PCell drew its substrate ring at {activ.bbox()}, not as this leaf expects")


def draw(layout, kit, name, params):
    """Draw the unit into a new cell, with no labels."""
    g = geometry(params)
    cell = layout.create_cell(name)
    L = {key: layout.layer(*spec) for key, spec in kit.LAYERS.items()}
    device(layout, kit, cell)

    # substrate ring contacts, and metal out to the guard ring
    reach = ring_gap(params)
    cell.shapes(L["Metal1"]).insert(ring(RING_IN_X, RING_IN_Y, PITCH[0] // 2 + reach, PITCH[1] // 2 + reach))
    for shape in ring_cuts():
        cell.shapes(L["Cont"]).insert(shape)

    # terminal boxes
    for key in ("emitter", "base", "collector"):
        cell.shapes(L["Metal1"]).insert(box(*g[key]))

    # emitter pin that the deck looks for
    for strap in EMITTER_STRAP:
        cell.shapes(L["Metal1"]).insert(box(*strap))
    cell.shapes(L["Via1"]).insert(cut(*EMITTER_VIA, round(KIT.VIAS["Via1"]["size"] * 1000)))
    cell.shapes(L["Metal2"]).insert(box(*EMITTER_PIN))
    cell.shapes(layout.layer(*kit.PINS["Metal2"])).insert(box(*EMITTER_PIN))
    cell.shapes(L["TEXT"]).insert(db.Text("E", db.Trans(*EMITTER_VIA)))
    return cell


def draw_dummy(layout, kit, name, params, body):
    """Emitter, base and collector tied to the substrate ring in Metal1."""
    g = geometry(params)
    cell = layout.create_cell(name)
    cell.insert(db.CellInstArray(body.cell_index(), db.Trans()))
    metal = layout.layer(*kit.LAYERS["Metal1"])
    emitter_y = (g["emitter"][1] + g["emitter"][3]) // 2
    emitter_y -= emitter_y % 5
    cell.shapes(metal).insert(box(g["emitter"][2], emitter_y - BRIDGE_HALF, RING_IN_X, emitter_y + BRIDGE_HALF))
    cell.shapes(metal).insert(box(-BRIDGE_HALF, g["collector"][3], BRIDGE_HALF, RING_IN_Y))
    cell.shapes(metal).insert(box(-BRIDGE_HALF, -RING_IN_Y, BRIDGE_HALF, g["base"][1]))
    return cell


def alone(layout, kit, name, params):
    """Pin boxes in um: each terminal box, and the top side of the substrate ring."""
    g = geometry(params)
    cell = draw(layout, kit, name, params)
    um = lambda values: tuple(v / 1000 for v in values)
    return cell, [
        {"name": "C", "layer": "Metal1", "box": um(g["collector"])},
        {"name": "B", "layer": "Metal1", "box": um(g["base"])},
        {"name": "E", "layer": "Metal1", "box": um(g["emitter"])},
        {"name": "S", "layer": "Metal1", "box": um((-1000, RING_IN_Y, 1000, RING_OUT_Y))},
    ]

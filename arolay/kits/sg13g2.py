# ------------------------------------------------------------------
# sg13g2.py: IHP SG13G2 (ihp-sg13g2) layers, rules, devices and models
# ------------------------------------------------------------------

from pathlib import Path

NAME        = "ihp-sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
GRID_NM     = 5
DBU_UM      = 0.001

# ---------------------------------------------------------------- layers
# name:        (layer, datatype)
LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "nSD_block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "RES":         (24, 0),
    "TRANS":       (26, 0),
    "IND":         (27, 0),
    "SalBlock":    (28, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "EmWind":      (33, 0),
    "MIM":         (36, 0),
    "Substrate":   (40, 0),
    "ThickGateOx": (44, 0),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "HeatTrans":   (51, 0),
    "TEXT":        (63, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "Recog":       (99, 0),
    "EXTBlock":    (111, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "PolyRes":     (128, 0),
    "Vmim":        (129, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}

# text and pin purposes of the routing layers
LABELS = {
    "Metal1":    (8, 25),
    "Metal2":    (10, 25),
    "Metal3":    (30, 25),
    "Metal4":    (50, 25),
    "Metal5":    (67, 25),
    "TopMetal1": (126, 25),
    "TopMetal2": (134, 25),
}
# pin texts go on the text purpose, which the kit's KLayout LVS deck reads
PIN_TEXTS = LABELS
PINS = {
    "Metal1":    (8, 2),
    "Metal2":    (10, 2),
    "Metal3":    (30, 2),
    "Metal4":    (50, 2),
    "Metal5":    (67, 2),
    "TopMetal1": (126, 2),
    "TopMetal2": (134, 2),
}

# ---------------------------------------------------------------- rules (um)
RULES = {
    "lu_tie_distance":       20.0,   # LU.b
    # front end
    "Activ_space":           0.21,   # Act.b
    "GatPoly_space":         0.18,   # Gat.b
    "GatPoly_Activ_space":   0.07,   # Gat.d
    "Cont_size":             0.16,   # Cnt.a
    "Cont_space":            0.18,   # Cnt.b
    "Cont_Activ_enc":        0.07,   # Cnt.c
    "Cont_GatPoly_enc":      0.07,   # Cnt.d
    "Cont_GatPoly_Activ":    0.14,   # Cnt.e, contact on poly to Activ
    "pSD_space":             0.31,   # pSD.b
    "pSD_pActiv_enc":        0.18,   # pSD.c, P+Activ in NWell
    "pSD_ptap_enc":          0.03,   # pSD.c1, P+Activ in PWell
    "pSD_nActiv_space":      0.18,   # pSD.d
    "pSD_pgate_enc":         0.30,   # pSD.i
    "pSD_ngate_space":       0.30,   # pSD.j
    "pSD_ntap_space":        0.03,   # pSD.d1
    "NWell_ntap_enc":        0.24,   # NW.e
    "EXTBlock_pSD_space":    0.31,   # EXTB.c
    "SalBlock_Activ_space":  0.20,   # Sal.d
    "SalBlock_enc":          0.20,   # Sal.c
    "MIM_space":             0.60,   # MIM.b
    "Metal5_MIM_enc":        0.60,   # MIM.c
    "TopMetal1_MIM_space":   0.60,   # MIM.e
    "tap_width":             0.30,   # Cont plus Activ enclosure on both sides

    # metals
    "Metal1_width":          0.16,   # M1.a
    "Metal1_space":          0.18,   # M1.b
    "Metal1_wide_space":     0.22,   # M1.e, beside Metal1 wider than 0.3 um
    "Metal1_Cont_enc":       0.05,   # M1.c1, on two opposite sides
    "Metal2_width":          0.20,   # M2.a
    "Metal2_area":           0.144,  # M2.d
    "Metal2_space":          0.21,
    "Metal3_space":          0.21,
    "Metal4_space":          0.21,
    "Metal5_space":          0.21,
    "TopMetal1_width":       1.64,   # TM1.a
    "TopMetal1_space":       1.64,
    "TopMetal2_width":       2.0,    # TM2.a
    "TopMetal2_space":       2.0,
}

# Space beside a wide line: the space applies where the line is wider
# than "width" and runs beside its neighbour for more than "run".
# TM2.bR is not applied to TopMetal2 inside IND (inductors).
# rule:     (layers, space, width, run)
WIDE_SPACING = {
    "M1.e":   (("Metal1",),                               0.22,  0.30,  1.0),
    "Mn.e":   (("Metal2", "Metal3", "Metal4", "Metal5"),  0.24,  0.39,  1.0),
    "M1.f":   (("Metal1",),                               0.60, 10.0,  10.0),
    "Mn.f":   (("Metal2", "Metal3", "Metal4", "Metal5"),  0.60, 10.0,  10.0),
    "TM2.bR": (("TopMetal2",),                            5.0,   5.0,  50.0),
}

# cut layers: size, space, and the enclosure by the metal below and the
# metal above, on two opposite sides (enclosure) and on the other two
# (enclosure_min), um
VIAS = {
    "Via1":    {"below": "Metal1", "above": "Metal2", "size": 0.19, "space": 0.22,
                "enclosure": (0.05, 0.05), "enclosure_min": (0.01, 0.005)},
    "Via2":    {"below": "Metal2", "above": "Metal3", "size": 0.19, "space": 0.22,
                "enclosure": (0.05, 0.05), "enclosure_min": (0.005, 0.005)},
    "TopVia1": {"below": "Metal5", "above": "TopMetal1", "size": 0.42, "space": 0.42,
                "enclosure": (0.1, 0.42), "enclosure_min": (0.1, 0.42)},
    "TopVia2": {"below": "TopMetal1", "above": "TopMetal2", "size": 0.9, "space": 1.06,
                "enclosure": (0.5, 0.5), "enclosure_min": (0.5, 0.5)},
}

# routing metals of LEF pins and obstructions, lowest first; no local layer
ROUTING = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
LOCAL   = ()

# tap guard ring (see the sky130 module): n+ is Activ without pSD
RING = {
    "tap":        "Activ",
    "implants":   {"ptap": "pSD", "ntap": None},
    "well":       "NWell",
    "cuts":       {"Cont": (0.16, 0.18)},
    "conductors": ("Metal1",),
    "metal":      "Metal1",
    "implant_enclosure": 0.03,
    "well_enclosure":    0.24,
}

# Latch-up reach inside the arrays of the listed leaves: the farthest that
# any Activ may lie from a tap contact of the array's tie net, um (LU.a for
# P+ Activ in NWell, LU.b for N+ Activ on the substrate).
LATCHUP = {"diffusion": "Activ", "reach": 20.0, "leaves": ("mos",)}

# leaf modules are arolay.leaves.<LEAF_PREFIX>_<leaf>
LEAF_PREFIX = "sg13g2"

# ---------------------------------------------------------------- devices
DEVICES = {
    "bjt":      "npn13G2",
    "resistor": "rppd",
    "nmos":     "sg13_lv_nmos",
    "pmos":     "sg13_lv_pmos",
}

# w and l ranges (um) of the MOS units: (w_min, w_max, l_min, l_max)
MOS_RANGES = {
    "sg13_lv_nmos": (0.15, 10.0, 0.13, 10.0),
    "sg13_lv_pmos": (0.15, 10.0, 0.13, 10.0),
}

# cap_cmim side (um): MIM.a width up to MIM.g area
MIM_SIDE_RANGE = (1.14, 75.0)

# CDL element letter of each model, for the kit's KLayout LVS deck, which
# reads devices by letter; a unit's "cdl" list replaces the parameters of
# its netlist lines there (the npn13G2 model scales by Nx alone, while the
# deck compares the emitter's drawn we and le too)
CDL_LETTERS = {
    "sg13_lv_nmos": "M",
    "sg13_lv_pmos": "M",
    "rppd":         "R",
    "cap_cmim":     "C",
    "npn13G2":      "Q",
}

# unit leaves: leaf module, sizes (um), pin order, and one netlist line
# per device of the unit as (model, its pins in model order, parameters)
UNITS = {
    "npn13g2_1": {
        "leaf":    "npn",
        "params":  {"le": 0.9, "we": 0.07, "nx": 1},
        "pins":    ("c", "b", "e", "s"),
        "devices": [("npn13G2", ("c", "b", "e", "s"), "Nx=1")],
        "cdl":     ["we=0.07u le=0.9u Nx=1"],
    },
    "lvnmos_w2l1": {
        "leaf":    "mos",
        "params":  {"device": "nmos", "w": 2.0, "l": 1.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sg13_lv_nmos", ("d", "g", "s", "b"), "w=2u l=1u")],
    },
    "lvnmos_w4l1": {
        "leaf":    "mos",
        "params":  {"device": "nmos", "w": 4.0, "l": 1.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sg13_lv_nmos", ("d", "g", "s", "b"), "w=4u l=1u")],
    },
    "lvpmos_w2l2": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "w": 2.0, "l": 2.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sg13_lv_pmos", ("d", "g", "s", "b"), "w=2u l=2u")],
    },
    # Large mirror units. The kit's PCell technology parameters cap W and L
    # at 10 um (nmos_maxW and the like), so 10 x 10 is the largest device.
    "lvnmos_w8l8": {
        "leaf":    "mos",
        "params":  {"device": "nmos", "w": 8.0, "l": 8.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sg13_lv_nmos", ("d", "g", "s", "b"), "w=8u l=8u")],
    },
    "lvnmos_w10l10": {
        "leaf":    "mos",
        "params":  {"device": "nmos", "w": 10.0, "l": 10.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sg13_lv_nmos", ("d", "g", "s", "b"), "w=10u l=10u")],
    },
    "lvpmos_w8l8": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "w": 8.0, "l": 8.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sg13_lv_pmos", ("d", "g", "s", "b"), "w=8u l=8u")],
    },
    "lvpmos_w10l10": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "w": 10.0, "l": 10.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sg13_lv_pmos", ("d", "g", "s", "b"), "w=10u l=10u")],
    },
    "rppd_w1l10": {
        "leaf":    "res",
        "params":  {"w": 1.0, "l": 10.0},
        "pins":    ("r1", "r2", "b"),
        "series":  ("r1", "r2"),
        "devices": [("rppd", ("r1", "r2", "b"), "w=1u l=10u")],
    },
    # the top plate (c0) is the model's first pin
    "cmim_w5": {
        "leaf":    "mim",
        "params":  {"w": 5.0, "l": 5.0},
        "pins":    ("c0", "c1"),
        "devices": [("cap_cmim", ("c0", "c1"), "w=5u l=5u")],
    },
}
BUILT = True

# ---------------------------------------------------------------- simulation
MODEL_DIR = "ihp-sg13g2/libs.tech/ngspice/models"
OSDI_DIR  = "ihp-sg13g2/libs.tech/ngspice/osdi"

PASSIVE_CORNERS = {"res": ("typ", "bcs", "wcs"), "cap": ("typ", "bcs", "wcs"), "hbt": ("typ", "bcs", "wcs")}

# every resistor is rppd; ngspice keeps its temperature coefficient
BIAS_RESISTOR   = "rppd"
RATIO_RESISTOR  = "rppd"
RESISTOR_WIDTHS = (0.5, 1.0, 2.0, 4.0)
BIAS_WIDTH      = 0.5
SIZING_BJT      = "npn13G2"


def spiceinit(pdk_root):
    return [f"osdi {path}" for path in sorted(Path(pdk_root, OSDI_DIR).glob("*.osdi"))]


def bjt_diode(name, node):
    """A unit npn, base tied to collector on the node, emitter and substrate on ground."""
    return f"X{name} {node} {node} 0 0 {SIZING_BJT} Nx=1"


def resistor(name, a, b, model, width, length):
    return f"X{name} {a} {b} 0 {model} w={width:g}u l={length:.4f}u"


def mos_diode(name, node, model, width, length):
    """A diode-connected MOS unit: drain and gate on the node, source and bulk on ground (NMOS) or VDD (PMOS)."""
    rail = "vdd" if "pmos" in model else "0"
    return f"X{name} {node} {node} {rail} {rail} {model} w={width:g}u l={length:g}u"


# devices of the matched parts
MATCHING = {
    "ota":    "sg13_lv_nmos",
    "mirror": "sg13_lv_pmos",
}


def models(pdk_root, process="tt", res="typ", cap="typ", hbt="typ", mismatch=False):
    folder = Path(pdk_root, MODEL_DIR)
    for part, value in (("res", res), ("cap", cap), ("hbt", hbt)):
        if value not in PASSIVE_CORNERS[part]:
            raise ValueError(f"ihp-sg13g2 has no {part} corner '{value}'")
    if process not in ("tt", "ss", "ff", "sf", "fs"):
        raise ValueError(f"ihp-sg13g2 has no process corner '{process}'")
    end = "_mismatch" if mismatch else ""
    sections = {"MOSlv": f"mos_{process}{end}", "MOShv": f"mos_{process}{end}", "RES": f"res_{res}{end}",
                "CAP": f"cap_{cap}{end}", "HBT": f"hbt_{hbt}{end}"}
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]

# ------------------------------------------------------------------
# sg13g2.py: IHP SG13G2 (ihp-sg13g2) layers, rules, devices and models
# ------------------------------------------------------------------
#
# No leaf of this kit is drawn yet, so the tiler refuses it. The layers
# and rules below serve the own checks ihp_lu_b and ihp_wide_metal.

from pathlib import Path

NAME        = "ihp-sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
GRID_NM     = 5
DBU_UM      = 0.001

# ---------------------------------------------------------------- layers
# name:        (layer, datatype), as in the kit's sg13g2.lyp
LAYERS = {
    "activ":     (1, 0),
    "cont":      (6, 0),
    "nsd_block": (7, 21),
    "metal1":    (8, 0),
    "metal2":    (10, 0),
    "psd":       (14, 0),
    "ind":       (27, 0),
    "metal3":    (30, 0),
    "nwell":     (31, 0),
    "metal4":    (50, 0),
    "metal5":    (67, 0),
    "topmetal2": (134, 0),
}

# ---------------------------------------------------------------- rules (um)
# Values from the SG13G2 layout rules (rule name in the comment).
RULES = {
    "lu_tie_distance": 20.0,    # LU.b
}

# Space beside a wide line: the space applies where the line is wider
# than "width" and runs beside its neighbour for more than "run".
# TM2.bR is not applied to TopMetal2 inside IND (inductors).
# rule:     (layers, space, width, run)
WIDE_SPACING = {
    "M1.e":   (("metal1",),                               0.22,  0.30,  1.0),
    "Mn.e":   (("metal2", "metal3", "metal4", "metal5"),  0.24,  0.39,  1.0),
    "M1.f":   (("metal1",),                               0.60, 10.0,  10.0),
    "Mn.f":   (("metal2", "metal3", "metal4", "metal5"),  0.60, 10.0,  10.0),
    "TM2.bR": (("topmetal2",),                            5.0,   5.0,  50.0),
}

# ---------------------------------------------------------------- devices
DEVICES = {
    "bjt":      "npn13G2",
    "resistor": "rppd",
    "nmos":     "sg13_lv_nmos",
    "pmos":     "sg13_lv_pmos",
}

# no drawn unit leaves yet
UNITS = {}
BUILT = False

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

# ------------------------------------------------------------------
# sg13g2.py: IHP SG13G2 (ihp-sg13g2) devices and models
# ------------------------------------------------------------------
#
# Only what simulation needs is here yet: no leaf of this kit is drawn,
# so the tiler refuses it.

from pathlib import Path

NAME        = "ihp-sg13g2"
SIGNOFF_KIT = "ihp-sg13g2"
GRID_NM     = 5
DBU_UM      = 0.001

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

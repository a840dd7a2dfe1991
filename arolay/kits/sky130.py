# ------------------------------------------------------------------
# sky130.py: SKY130 (sky130A) layers, grid, rules and devices
# ------------------------------------------------------------------

import re
from pathlib import Path

NAME        = "sky130A"
SIGNOFF_KIT = "sky130"
GRID_NM     = 5
DBU_UM      = 0.001

# ---------------------------------------------------------------- layers
# name:     (layer, datatype)
LAYERS = {
    "nwell":    (64, 20),
    "diff":     (65, 20),
    "tap":      (65, 44),
    "poly":     (66, 20),
    "licon1":   (66, 44),
    "li1":      (67, 20),
    "mcon":     (67, 44),
    "met1":     (68, 20),
    "via":      (68, 44),
    "met2":     (69, 20),
    "via2":     (69, 44),
    "met3":     (70, 20),
    "via3":     (70, 44),
    "met4":     (71, 20),
    "via4":     (71, 44),
    "met5":     (72, 20),
    "capm":     (89, 44),
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "npc":      (95, 20),
    "lvtn":     (125, 44),
    "pnp":      (82, 44),
    "poly_res": (66, 13),
    "rpm":      (86, 20),
    "urpm":     (79, 20),
    "prbndry":  (235, 4),
}

# text and pin purposes of the routing layers
LABELS = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
    "met4": (71, 5),
    "met5": (72, 5),
}
PINS = {
    "li1":  (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
    "met4": (71, 16),
    "met5": (72, 16),
}

# ---------------------------------------------------------------- rules (um)
# Values from the SKY130 design rules that the tiler and the leaves draw to.
RULES = {
    "diff_width":        0.15,
    "diff_space":        0.27,
    "tap_width":         0.15,
    "licon_size":        0.17,
    "licon_space":       0.17,
    "licon_tap_enc":     0.12,
    "li_width":          0.17,
    "li_space":          0.17,
    "li_licon_enc":      0.08,
    "mcon_size":         0.17,
    "mcon_space":        0.19,
    "met1_mcon_enc":     0.06,
    "met1_width":        0.14,
    "met1_space":        0.14,
    "met1_wide_width":   3.0,
    "met1_wide_space":   0.28,      # met1.3b, beside met1 wider than 3 um
    "via_size":          0.15,
    "via_space":         0.17,
    "met1_via_enc":      0.085,
    "met2_via_enc":      0.085,
    "met2_width":        0.14,
    "met2_space":        0.14,
    "via2_size":         0.20,
    "via2_space":        0.20,
    "met2_via2_enc":     0.085,
    "met3_via2_enc":     0.065,
    "met3_width":        0.30,
    "met3_space":        0.30,
    "via3_size":         0.20,
    "via3_space":        0.20,
    "met3_via3_enc":     0.06,
    "met4_via3_enc":     0.065,
    "met4_width":        0.30,
    "met4_space":        0.30,
    "met4_wide_space":   0.40,      # met4.5ab, beside met4 wider than 3 um
    "via4_size":         0.80,
    "via4_space":        0.80,
    "met4_via4_enc":     0.19,
    "met5_via4_enc":     0.31,
    "met5_width":        1.60,
    "met5_space":        1.60,
    "capm_width":        1.00,
    "capm_space":        0.84,
    "capm_met3_enc":     0.14,
    "capm_via3_enc":     0.14,
    "capm_via3_space":   0.14,
    "capm_met3_space":   1.34,      # capm.11 as Magic checks it; the KLayout deck has 0.5
    "implant_tap_enc":   0.125,
    "nwell_width":       0.84,
    "nwell_space":       1.27,
    "nwell_ntap_enc":    0.18,
    "nwell_pdiff_enc":   0.18,
    # precision poly resistors
    "res_head":          2.08,     # poly past the poly_res marker at each end
    "res_slot_width":    0.19,     # licon slot of a resistor head
    "res_slot_length":   2.00,
    "res_slot_space":    0.52,     # between the long sides of two slots
    "res_slot_end_gap":  0.35,     # between the short sides of two slots
    "res_slot_poly_enc": 0.08,
    "res_space":         0.48,     # strip to strip, side by side
    "res_end_space":     0.52,     # head to head, row over row
    "res_diff_space":    0.48,
    "res_npc_enc":       0.095,
    "res_psdm_enc":      0.11,
    "rpm_poly_enc":      0.20,     # rpm and urpm around the poly
    "rpm_width":         1.27,
    "psdm_space":        0.38,
    # MOS leaves
    "poly_space":             0.21,
    "poly_endcap":            0.13,
    "diff_gate_ext":          0.25,
    "licon_diff_enc":         0.04,
    "licon_diff_enc_end":     0.06,
    "licon_gate_space":       0.055,
    "licon_poly_enc_end":     0.08,
    "licon_poly_diff_space":  0.19,
    "licon_poly_pdiff_space": 0.235,
    "npc_licon_enc":          0.10,
    "met1_mcon_enc_min":      0.03,
    "met2_via_enc_min":       0.055,
    "implant_diff_enc":       0.125,
    "lvtn_gate_enc":          0.18,
    "lvtn_space":             0.38,
    "lvtn_gate_space":        0.415,
}

# MOS model ranges in um: (w_min, w_max, l_min, l_max), the union of the model bins
MOS_RANGES = {
    "sky130_fd_pr__nfet_01v8":     (0.42, 1010.0, 0.15, 20.2),
    "sky130_fd_pr__pfet_01v8":     (0.42, 1010.0, 0.15, 20.2),
    "sky130_fd_pr__pfet_01v8_lvt": (0.42, 1010.0, 0.35, 20.2),
    "sky130_fd_pr__nfet_01v8_lvt": (0.42, 1010.0, 0.15, 20.2),
}

# ---------------------------------------------------------------- devices
DEVICES = {
    "bjt":      "sky130_fd_pr__pnp_05v5",
    "resistor": "sky130_fd_pr__res_xhigh_po",
    "nmos":     "sky130_fd_pr__nfet_01v8",
    "pmos":     "sky130_fd_pr__pfet_01v8",
    "pmos_lvt": "sky130_fd_pr__pfet_01v8_lvt",
    "nmos_lvt": "sky130_fd_pr__nfet_01v8_lvt",
    "mim":      "sky130_fd_pr__cap_mim_m3_1",
}

# unit leaves: leaf module, sizes (um), pin order, and one netlist line
# per device of the unit as (model, its pins in model order, parameters).
# A unit with series pins is chained, unit after unit, into one device.
# Internal pins are nodes between gates in series: each slot has a net of
# its own for them, and they are neither ports nor recipe pins.
UNITS = {
    "pnp_w3p40": {
        "leaf":    "pnp",
        "params":  {},
        "pins":    ("c", "b", "e"),
        "devices": [("sky130_fd_pr__pnp_05v5_W3p40L3p40", ("c", "b", "e"), "")],
    },
    "mim_w5": {
        "leaf":    "mim",
        "params":  {"w": 5.0, "l": 5.0},
        "pins":    ("c0", "c1"),
        "devices": [("sky130_fd_pr__cap_mim_m3_1", ("c0", "c1"), "w=5 l=5")],
    },
    "mim_w22": {
        "leaf":    "mim",
        "params":  {"w": 22.0, "l": 22.0},
        "pins":    ("c0", "c1"),
        "devices": [("sky130_fd_pr__cap_mim_m3_1", ("c0", "c1"), "w=22 l=22")],
    },
    "rxhigh_w2p85_l20": {
        "leaf":    "res",
        "params":  {"w": 2.85, "l": 20.0},
        "pins":    ("r1", "r2", "b"),
        "series":  ("r1", "r2"),
        "devices": [("sky130_fd_pr__res_xhigh_po_2p85", ("r1", "r2", "b"), "l=20")],
    },
    "rxhigh_w0p69_l20": {
        "leaf":    "res",
        "params":  {"w": 0.69, "l": 20.0},
        "pins":    ("r1", "r2", "b"),
        "series":  ("r1", "r2"),
        "devices": [("sky130_fd_pr__res_xhigh_po_0p69", ("r1", "r2", "b"), "l=20")],
    },
    "rxhigh_w2p85_l13p57": {
        "leaf":    "res",
        "params":  {"w": 2.85, "l": 13.57},
        "pins":    ("r1", "r2", "b"),
        "series":  ("r1", "r2"),
        "devices": [("sky130_fd_pr__res_xhigh_po_2p85", ("r1", "r2", "b"), "l=13.57")],
    },
    "rxhigh_w0p35_l32": {
        "leaf":    "res",
        "params":  {"w": 0.35, "l": 32.0},
        "pins":    ("r1", "r2", "b"),
        "series":  ("r1", "r2"),
        "devices": [("sky130_fd_pr__res_xhigh_po_0p35", ("r1", "r2", "b"), "l=32")],
    },
    "rhigh_w0p35_l28p14": {
        "leaf":    "res",
        "params":  {"w": 0.35, "l": 28.14, "kind": "high"},
        "pins":    ("r1", "r2", "b"),
        "series":  ("r1", "r2"),
        "devices": [("sky130_fd_pr__res_high_po_0p35", ("r1", "r2", "b"), "l=28.14")],
    },
    "rhigh_w0p35_l20": {
        "leaf":    "res",
        "params":  {"w": 0.35, "l": 20.0, "kind": "high"},
        "pins":    ("r1", "r2", "b"),
        "series":  ("r1", "r2"),
        "devices": [("sky130_fd_pr__res_high_po_0p35", ("r1", "r2", "b"), "l=20")],
    },
    "rhigh_w0p35_l2": {
        "leaf":    "res",
        "params":  {"w": 0.35, "l": 2.0, "kind": "high"},
        "pins":    ("r1", "r2", "b"),
        "series":  ("r1", "r2"),
        "devices": [("sky130_fd_pr__res_high_po_0p35", ("r1", "r2", "b"), "l=2")],
    },

    # MOS leaves: sizes in um, pins in subcircuit order, one netlist line per device
    "nfet_w2l2": {
        "leaf":    "mos",
        "params":  {"device": "nmos", "w": 2.0, "l": 2.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__nfet_01v8", ("d", "g", "s", "b"), "w=2 l=2")],
    },
    "pfet_w2l2": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "w": 2.0, "l": 2.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8", ("d", "g", "s", "b"), "w=2 l=2")],
    },
    "pfetlvt_w2l1": {
        "leaf":    "mos",
        "params":  {"device": "pmos_lvt", "w": 2.0, "l": 1.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8_lvt", ("d", "g", "s", "b"), "w=2 l=1")],
    },
    "pfetlvt_w4l8": {
        "leaf":    "mos",
        "params":  {"device": "pmos_lvt", "w": 4.0, "l": 8.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8_lvt", ("d", "g", "s", "b"), "w=4 l=8")],
    },
    "nfet_w3l12": {
        "leaf":    "mos",
        "params":  {"device": "nmos", "w": 3.0, "l": 12.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__nfet_01v8", ("d", "g", "s", "b"), "w=3 l=12")],
    },
    "pfetlvt_w4l16": {
        "leaf":    "mos",
        "params":  {"device": "pmos_lvt", "w": 4.0, "l": 16.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8_lvt", ("d", "g", "s", "b"), "w=4 l=16")],
    },
    "nfet_w4l20": {
        "leaf":    "mos",
        "params":  {"device": "nmos", "w": 4.0, "l": 20.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__nfet_01v8", ("d", "g", "s", "b"), "w=4 l=20")],
    },

    # large units of the bandgap's mirrors and OTA pairs
    "pfet_w8l8": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "w": 8.0, "l": 8.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8", ("d", "g", "s", "b"), "w=8 l=8")],
    },
    "pfet_w20l20": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "w": 20.0, "l": 20.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8", ("d", "g", "s", "b"), "w=20 l=20")],
    },
    "pfetlvt_w8l8": {
        "leaf":    "mos",
        "params":  {"device": "pmos_lvt", "w": 8.0, "l": 8.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8_lvt", ("d", "g", "s", "b"), "w=8 l=8")],
    },
    "pfetlvt_w20l20": {
        "leaf":    "mos",
        "params":  {"device": "pmos_lvt", "w": 20.0, "l": 20.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8_lvt", ("d", "g", "s", "b"), "w=20 l=20")],
    },
    "nfet_w8l8": {
        "leaf":    "mos",
        "params":  {"device": "nmos", "w": 8.0, "l": 8.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__nfet_01v8", ("d", "g", "s", "b"), "w=8 l=8")],
    },
    "nfet_w20l20": {
        "leaf":    "mos",
        "params":  {"device": "nmos", "w": 20.0, "l": 20.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__nfet_01v8", ("d", "g", "s", "b"), "w=20 l=20")],
    },

    "pfetcasc_w2l2": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "cascode": "pmos_lvt", "w": 2.0, "l": 2.0, "lc": 1.0},
        "pins":    ("d", "gc", "m", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8",     ("m", "g", "s", "b"),  "w=2 l=2"),
                    ("sky130_fd_pr__pfet_01v8_lvt", ("d", "gc", "m", "b"), "w=2 l=1")],
    },
    "pfet_w1p14_l20": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "w": 1.14, "l": 20.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8", ("d", "g", "s", "b"), "w=1.14 l=20")],
    },
    "nfetlvt_w4l1": {
        "leaf":    "mos",
        "params":  {"device": "nmos_lvt", "w": 4.0, "l": 1.0},
        "pins":    ("d", "g", "s", "b"),
        "devices": [("sky130_fd_pr__nfet_01v8_lvt", ("d", "g", "s", "b"), "w=4 l=1")],
    },
    "pfetcasc_w4l20": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "cascode": "pmos_lvt", "w": 4.0, "l": 20.0, "lc": 1.0},
        "pins":    ("d", "gc", "m", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8",     ("m", "g", "s", "b"),  "w=4 l=20"),
                    ("sky130_fd_pr__pfet_01v8_lvt", ("d", "gc", "m", "b"), "w=4 l=1")],
    },
    "pfetcasc_w4l2": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "cascode": "pmos_lvt", "w": 4.0, "l": 2.0, "lc": 1.0},
        "pins":    ("d", "gc", "m", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8",     ("m", "g", "s", "b"),  "w=4 l=2"),
                    ("sky130_fd_pr__pfet_01v8_lvt", ("d", "gc", "m", "b"), "w=4 l=1")],
    },
    "pfetcasc_w8l4": {
        "leaf":    "mos",
        "params":  {"device": "pmos", "cascode": "pmos_lvt", "w": 8.0, "l": 4.0, "lc": 1.0},
        "pins":    ("d", "gc", "m", "g", "s", "b"),
        "devices": [("sky130_fd_pr__pfet_01v8",     ("m", "g", "s", "b"),  "w=8 l=4"),
                    ("sky130_fd_pr__pfet_01v8_lvt", ("d", "gc", "m", "b"), "w=8 l=1")],
    },
    "pfetlvtcasc_w3p5_l2x20": {
        "leaf":     "mos",
        "params":   {"device": "pmos_lvt", "cascode": "pmos_lvt", "w": 3.5, "l": 20.0, "stack": 2, "lc": 1.0},
        "pins":     ("d", "gc", "m", "g", "s", "b"),
        "internal": ("n",),
        "devices":  [("sky130_fd_pr__pfet_01v8_lvt", ("n", "g", "s", "b"),  "w=3.5 l=20"),
                     ("sky130_fd_pr__pfet_01v8_lvt", ("m", "g", "n", "b"),  "w=3.5 l=20"),
                     ("sky130_fd_pr__pfet_01v8_lvt", ("d", "gc", "m", "b"), "w=3.5 l=1")],
    },
}

# leaf modules are arolay.leaves.<LEAF_PREFIX>_<leaf>
LEAF_PREFIX = "sky130"

# cut layers: size, space, and the enclosure by the metal below and the
# metal above, on two opposite sides (enclosure) and on the other two
# (enclosure_min), um
VIAS = {
    "via":  {"below": "met1", "above": "met2", "size": 0.15, "space": 0.17,
             "enclosure": (0.085, 0.085), "enclosure_min": (0.055, 0.055)},
    "via2": {"below": "met2", "above": "met3", "size": 0.20, "space": 0.20,
             "enclosure": (0.085, 0.065), "enclosure_min": (0.04, 0.065)},
    "via3": {"below": "met3", "above": "met4", "size": 0.20, "space": 0.20,
             "enclosure": (0.09, 0.065), "enclosure_min": (0.06, 0.065)},
    "via4": {"below": "met4", "above": "met5", "size": 0.80, "space": 0.80,
             "enclosure": (0.19, 0.31), "enclosure_min": (0.19, 0.31)},
}

# routing metals of LEF pins and obstructions, lowest first, and the local
# interconnect that LEF only obstructs
ROUTING = ("met1", "met2", "met3", "met4", "met5")
LOCAL   = ("li1",)

# tap guard ring: the tap layer, its implant for each ring style, the well
# of an ntap ring, the cuts (size and space, um) and the conductors from
# the tap up to the ring's metal, which takes the tie pin
RING = {
    "tap":        "tap",
    "implants":   {"ptap": "psdm", "ntap": "nsdm"},
    "well":       "nwell",
    "cuts":       {"licon1": (0.17, 0.17), "mcon": (0.17, 0.19)},
    "conductors": ("li1", "met1"),
    "metal":      "met1",
    "implant_enclosure": 0.125,
    "well_enclosure":    0.18,
}

# Latch-up reach inside the arrays of the listed leaves: the farthest that
# any diffusion may lie from a tap contact of the array's tie net, um.
# Magic's deck grows 15 um from the tap contacts (LU.2 for n-diffusion,
# LU.3 for p-diffusion).
LATCHUP = {"diffusion": "diff", "reach": 15.0, "leaves": ("mos",)}

# MIM plate sides the kit's device generator accepts, um
MIM_SIDE_RANGE = (2.0, 30.0)

# ngspice model library, relative to PDK_ROOT
MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"

# primitives drawn by the tiler
BUILT = True

# ---------------------------------------------------------------- simulation
# ngspice start-up lines beside every deck of this kit
def spiceinit(pdk_root):
    return ["set ngbehavior=hsa"]

# corner names of the passives, typical first
PASSIVE_CORNERS = {"res": ("typ", "low", "high"), "cap": ("typ", "low", "high")}

# bias resistors keep their temperature coefficient in ngspice; ratio resistors do not
BIAS_RESISTOR    = "sky130_fd_pr__res_high_po"
RATIO_RESISTOR   = "sky130_fd_pr__res_xhigh_po"
RESISTOR_WIDTHS  = (0.35, 0.69, 1.41, 2.85, 5.73)
BIAS_WIDTH       = 0.35
SIZING_BJT       = "sky130_fd_pr__pnp_05v5_W3p40L3p40"


def bjt_diode(name, node):
    """A unit pnp with base and collector on ground, emitter on the node."""
    return f"X{name} 0 0 {node} {SIZING_BJT}"


def resistor(name, a, b, model, width, length):
    return f"X{name} {a} {b} 0 {model} w={width:g} l={length:.4f}"


def mos_diode(name, node, model, width, length):
    """A diode-connected MOS unit: drain and gate on the node, source and bulk on ground (NMOS) or VDD (PMOS)."""
    rail = "vdd" if "pfet" in model else "0"
    return f"X{name} {node} {node} {rail} {rail} {model} w={width:g} l={length:g}"


# devices of the matched parts
MATCHING = {
    "ota":    "sky130_fd_pr__pfet_01v8_lvt",
    "mirror": "sky130_fd_pr__pfet_01v8",
}


def models(pdk_root, process="tt", res="typ", cap="typ", hbt="typ", mismatch=False):
    """The process section of the combined library, with the passive corner swapped in."""
    library = Path(pdk_root, MODEL_LIB)
    text = library.read_text()
    section = process + ("_mm" if mismatch else "")
    found = re.search(rf"^\.lib {section}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not found or hbt != "typ" or res not in PASSIVE_CORNERS["res"] or cap not in PASSIVE_CORNERS["cap"]:
        raise ValueError(f"sky130A has no corner {process} with res {res}, cap {cap}, hbt {hbt}")
    if (res == "typ") != (cap == "typ"):
        raise ValueError("sky130A moves res and cap together")
    lines = []
    for line in found.group(1).splitlines():
        if res != "typ":
            line = line.replace("res_nom", f"res_{res}").replace("cap_nom", f"cap_{cap}")
            line = line.replace("res_typical__cap_typical", f"res_{res}__cap_{cap}")
        if line.startswith(".include "):
            line = f".include {library.parent / line.split()[1].strip(chr(34) + chr(39))}"
        if line.startswith("."):
            lines.append(line)
    return lines

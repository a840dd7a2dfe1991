# ------------------------------------------------------------------
# sky130.py: SKY130 (sky130A) layers, grid, rules and devices
# ------------------------------------------------------------------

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
    "nsdm":     (93, 44),
    "psdm":     (94, 20),
    "pnp":      (82, 44),
    "prbndry":  (235, 4),
}

# text and pin purposes of the routing layers
LABELS = {
    "li1":  (67, 5),
    "met1": (68, 5),
    "met2": (69, 5),
    "met3": (70, 5),
}
PINS = {
    "li1":  (67, 16),
    "met1": (68, 16),
    "met2": (69, 16),
    "met3": (70, 16),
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
    "implant_tap_enc":   0.125,
    "nwell_width":       0.84,
    "nwell_space":       1.27,
    "nwell_ntap_enc":    0.18,
    "nwell_pdiff_enc":   0.18,
}

# ---------------------------------------------------------------- devices
DEVICES = {
    "bjt":      "sky130_fd_pr__pnp_05v5",
    "resistor": "sky130_fd_pr__res_xhigh_po",
    "nmos":     "sky130_fd_pr__nfet_01v8",
    "pmos":     "sky130_fd_pr__pfet_01v8",
    "pmos_lvt": "sky130_fd_pr__pfet_01v8_lvt",
}

# unit leaves: subcircuit model, its pin order, emitter side
UNITS = {
    "pnp_w3p40": {
        "model": "sky130_fd_pr__pnp_05v5_W3p40L3p40",
        "pins":  ("c", "b", "e"),
    },
}

# ngspice model library, relative to PDK_ROOT
MODEL_LIB = "sky130A/libs.tech/combined/sky130.lib.spice"

# ------------------------------------------------------------------
# sky130A.toml: tall MOS arrays that need tap rows
# ------------------------------------------------------------------

kit = "sky130A"

# ---------------------------------------------------------------- pfet, even rows
# eight core rows of 4 x 16 um pfet_01v8_lvt units, ten rows with the
# dummies, in one n-well
[[recipe]]
name       = "tall_pfet"
unit       = "pfetlvt_w4l16"
ratio      = "A:B = 1:1"
pattern    = "ABBA/BAAB/ABBA/BAAB/ABBA/BAAB/ABBA/BAAB"
guard_ring = "ntap"
ports      = ["DA", "DB", "G", "VDD"]
tie        = "VDD"

[recipe.device.A]
name = "MA"
pins = { d = "DA", g = "G", s = "VDD", b = "VDD" }

[recipe.device.B]
name = "MB"
pins = { d = "DB", g = "G", s = "VDD", b = "VDD" }

# ---------------------------------------------------------------- nfet, odd rows
# nine core rows of 4 x 20 um nfet_01v8 units, eleven rows with the
# dummies, point symmetric
[[recipe]]
name       = "tall_nfet"
unit       = "nfet_w4l20"
ratio      = "A:B = 1:2"
pattern    = "BAB/BBA/ABB/BAB/BAB/BAB/BBA/ABB/BAB"
ports      = ["DA", "DB", "G", "VSS"]
tie        = "VSS"

[recipe.device.A]
name = "MA"
pins = { d = "DA", g = "G", s = "VSS", b = "VSS" }

[recipe.device.B]
name = "MB"
pins = { d = "DB", g = "G", s = "VSS", b = "VSS" }

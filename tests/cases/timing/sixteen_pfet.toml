# ------------------------------------------------------------------
# sixteen_pfet.toml: build time of a 16 x 16 pfet array
# ------------------------------------------------------------------

kit = "sky130A"

# 4 and 192 units in a generated 14 x 14 core, one ring of dummies, in
# one n-well
[[recipe]]
name       = "pfet_16x16"
unit       = "pfet_w8l8"
ratio      = "A:B = 4:192"
dummy_ring = 1
guard_ring = "ntap"
ports      = ["DA", "DB", "G", "VDD"]
tie        = "VDD"

[recipe.device.A]
name = "MA"
pins = { d = "DA", g = "G", s = "VDD", b = "VDD" }

[recipe.device.B]
name = "MB"
pins = { d = "DB", g = "G", s = "VDD", b = "VDD" }

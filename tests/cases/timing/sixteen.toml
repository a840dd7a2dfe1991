# ------------------------------------------------------------------
# sixteen.toml: one 16 x 16 array, for the build time in the README
# ------------------------------------------------------------------

kit = "sky130A"

# 4 and 192 units in a generated 14 x 14 core, one ring of dummies
[[recipe]]
name       = "pnp_16x16"
unit       = "pnp_w3p40"
ratio      = "A:B = 4:192"
dummy_ring = 1
ports      = ["EA", "EB", "B", "C"]
tie        = "C"

[recipe.device.A]
name = "QA"
pins = { c = "C", b = "B", e = "EA" }

[recipe.device.B]
name = "QB"
pins = { c = "C", b = "B", e = "EB" }

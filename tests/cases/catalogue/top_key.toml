# top_key.toml: an unknown key beside the kit

kit     = "sky130A"
version = 2

[[recipe]]
name       = "pnp_good"
unit       = "pnp_w3p40"
ratio      = "A:B = 1:8"
pattern    = "BBB/BAB/BBB"
ports      = ["E1", "E8", "B", "C"]
tie        = "C"

[recipe.device.A]
name = "Q1"
pins = { c = "C", b = "B", e = "E1" }

[recipe.device.B]
name = "Q8"
pins = { c = "C", b = "B", e = "E8" }

# pitch_um.toml: the pitch_um key that nothing reads, after one good recipe

kit = "sky130A"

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

[[recipe]]
name       = "pnp_bad"
unit       = "pnp_w3p40"
ratio      = "A:B = 1:8"
pattern    = "BBB/BAB/BBB"
pitch_um   = 6.7
ports      = ["E1", "E8", "B", "C"]
tie        = "C"

[recipe.device.A]
name = "Q1"
pins = { c = "C", b = "B", e = "E1" }

[recipe.device.B]
name = "Q8"
pins = { c = "C", b = "B", e = "E8" }


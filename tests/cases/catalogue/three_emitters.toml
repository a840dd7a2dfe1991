# three_emitters.toml: three emitter nets, one more than the row straps hold, after one good recipe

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
ratio      = "A:B:C = 1:4:4"
pattern    = "BCB/CAC/BCB"
ports      = ["E1", "E4", "E5", "B", "C"]
tie        = "C"

[recipe.device.A]
name = "Q1"
pins = { c = "C", b = "B", e = "E1" }

[recipe.device.B]
name = "Q4"
pins = { c = "C", b = "B", e = "E4" }

[recipe.device.C]
name = "Q5"
pins = { c = "C", b = "B", e = "E5" }

# four_emitters.toml: four emitter nets in one row, one more than the emitter tracks hold, after one good recipe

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
ratio      = "A:B:C:E = 1:1:1:1"
pattern    = "ABCE/ECBA"
ports      = ["E1", "E2", "E3", "E4", "B", "C"]
tie        = "C"

[recipe.device.A]
name = "Q1"
pins = { c = "C", b = "B", e = "E1" }

[recipe.device.B]
name = "Q2"
pins = { c = "C", b = "B", e = "E2" }

[recipe.device.C]
name = "Q3"
pins = { c = "C", b = "B", e = "E3" }

[recipe.device.E]
name = "Q4"
pins = { c = "C", b = "B", e = "E4" }

# twice.toml: one instance name given twice
name   = "top"
kit    = "sky130A"
ports  = ["vdd", "vss", "out"]
blocks = ["sub.toml"]

[[instance]]
name = "m1"
cell = "mirror"
pins = { DA = "out", DB = "n1", G = "out", VDD = "vdd" }

[[instance]]
name = "m1"
cell = "sub"
pins = { a = "n1", b = "vss" }
note = "load"

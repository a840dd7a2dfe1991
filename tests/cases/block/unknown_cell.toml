# unknown_cell.toml: a cell name with a typing error
name   = "top"
kit    = "sky130A"
ports  = ["vdd", "vss", "out"]
blocks = ["sub.toml"]

[[instance]]
name = "m1"
cell = "mirrror"
pins = { DA = "out", DB = "n1", G = "out", VDD = "vdd" }

[[instance]]
name = "s1"
cell = "sub"
pins = { a = "n1", b = "vss" }
note = "load"

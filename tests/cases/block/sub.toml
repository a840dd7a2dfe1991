# sub.toml: one resistor unit
name  = "sub"
kit   = "sky130A"
ports = ["a", "b"]

[[instance]]
name = "r1"
cell = "rhigh_w0p35_l20"
pins = { R1 = "a", R2 = "b", B = "b" }

# unknown_pin.toml: the mirror with a pin it has not
name   = "top"
kit    = "sky130A"
ports  = ["vdd", "vss", "out"]
blocks = ["sub.toml"]

[[instance]]
name = "m1"
cell = "mirror"
pins = { DA = "out", DB = "n1", G = "out", VDD = "vdd", X = "x" }

[[instance]]
name = "s1"
cell = "sub"
pins = { a = "n1", b = "vss" }
note = "load"

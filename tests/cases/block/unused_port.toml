# unused_port.toml: a port that no instance reaches
name   = "top"
kit    = "sky130A"
ports  = ["vdd", "vss", "out", "spare"]
blocks = ["sub.toml"]

[[instance]]
name = "m1"
cell = "mirror"
pins = { DA = "out", DB = "n1", G = "out", VDD = "vdd" }

[[instance]]
name = "s1"
cell = "sub"
pins = { a = "n1", b = "vss" }
note = "load"

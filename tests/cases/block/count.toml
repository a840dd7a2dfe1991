# count.toml: one instance repeated three times
name   = "top"
kit    = "sky130A"
ports  = ["vdd", "vss", "out"]

[[instance]]
name  = "r"
cell  = "rhigh_w0p35_l20"
pins  = { R1 = "out", R2 = "vss", B = "vss" }
count = 3

[[instance]]
name = "m1"
cell = "mirror"
pins = { DA = "out", DB = "out", G = "out", VDD = "vdd" }

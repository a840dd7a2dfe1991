# loop.toml: a block that names itself as its sub-block
name   = "loop"
kit    = "sky130A"
ports  = ["a"]
blocks = ["loop.toml"]

[[instance]]
name = "r1"
cell = "rhigh_w0p35_l20"
pins = { R1 = "a", R2 = "a", B = "a" }

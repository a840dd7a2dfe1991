# ------------------------------------------------------------------
# ihp-sg13g2.toml: tall MOS arrays that need tap rows
# ------------------------------------------------------------------

kit = "ihp-sg13g2"

# ---------------------------------------------------------------- nmos, even rows
# ten core rows of 24 sg13_lv_nmos units of 4 x 1 um on the substrate
[[recipe]]
name       = "tall_nmos"
unit       = "lvnmos_w4l1"
ratio      = "A:B = 1:1"
pattern    = "ABBAABBAABBAABBAABBAABBA/BAABBAABBAABBAABBAABBAAB/ABBAABBAABBAABBAABBAABBA/BAABBAABBAABBAABBAABBAAB/ABBAABBAABBAABBAABBAABBA/BAABBAABBAABBAABBAABBAAB/ABBAABBAABBAABBAABBAABBA/BAABBAABBAABBAABBAABBAAB/ABBAABBAABBAABBAABBAABBA/BAABBAABBAABBAABBAABBAAB"
guard_ring = "ptap"
ports      = ["DA", "DB", "G", "VSS"]
tie        = "VSS"

[recipe.device.A]
name = "MA"
pins = { d = "DA", g = "G", s = "VSS", b = "VSS" }

[recipe.device.B]
name = "MB"
pins = { d = "DB", g = "G", s = "VSS", b = "VSS" }

# ---------------------------------------------------------------- pmos, odd rows
# seventeen core rows of 15 sg13_lv_pmos units of 2 x 2 um in one NWell,
# point symmetric
[[recipe]]
name       = "tall_pmos"
unit       = "lvpmos_w2l2"
ratio      = "A:B = 1:2"
pattern    = "ABBABBABBABBABB/BBABBABBABBABBA/BABBABBABBABBAB/ABBABBABBABBABB/BBABBABBABBABBA/BABBABBABBABBAB/ABBABBABBABBABB/BBABBABBABBABBA/BABBABBABBABBAB/ABBABBABBABBABB/BBABBABBABBABBA/BABBABBABBABBAB/ABBABBABBABBABB/BBABBABBABBABBA/BABBABBABBABBAB/ABBABBABBABBABB/BBABBABBABBABBA"
guard_ring = "ntap"
ports      = ["DA", "DB", "G", "VDD"]
tie        = "VDD"

[recipe.device.A]
name = "MA"
pins = { d = "DA", g = "G", s = "VDD", b = "VDD" }

[recipe.device.B]
name = "MB"
pins = { d = "DB", g = "G", s = "VDD", b = "VDD" }

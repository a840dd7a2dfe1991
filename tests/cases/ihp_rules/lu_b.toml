# ------------------------------------------------------------------
# lu_b.toml: planted N+ and substrate tie cases for ihp_lu_b
# ------------------------------------------------------------------
#
# Boxes are [x1, y1, x2, y2] in um per layer key of the ihp-sg13g2 kit.
# Every case holds the contacted P+ tap of [tap] unless it sets
# tap = false. The tap's right edge lies at x = 2 um and its top edge
# at y = 2 um. A case passes with code 0 and fails with code 1; "first"
# is a piece of the first finding and "count" the number of findings.

[tap]
Activ = [[0, 0, 2, 2]]
pSD   = [[-0.5, -0.5, 2.5, 2.5]]
Cont  = [[0.92, 0.92, 1.08, 1.08]]

# ---------------------------------------------------------------- distance
[[case]]
name  = "inside"
code  = 0
Activ = [[20, 0, 21.99, 2]]

[[case]]
name  = "at_limit"
code  = 0
Activ = [[20, 0, 22, 2]]

[[case]]
name  = "past"
code  = 1
count = 1
first = "LU.b: N+ Activ at x 22.010 um, y 2.000 um is 20.010 um from the nearest contacted P+ tap"
Activ = [[20, 0, 22.01, 2]]

# corner to corner 12 um by 16 um, exactly 20 um
[[case]]
name  = "diagonal_at_limit"
code  = 0
Activ = [[13, 17, 14, 18]]

[[case]]
name  = "diagonal_past"
code  = 1
count = 1
first = "at x 14.005 um, y 18.005 um is 20.007 um"
Activ = [[13.005, 17.005, 14.005, 18.005]]

# one N+ area, only its far end out of reach
[[case]]
name  = "far_end"
code  = 1
count = 1
first = "at x 40.000 um, y 2.000 um is 38.000 um"
Activ = [[5, 0, 40, 2]]

# ---------------------------------------------------------------- what counts
[[case]]
name  = "tap_without_cont"
tap   = false
code  = 1
count = 1
first = "has no contacted P+ tap anywhere"
Activ = [[0, 0, 2, 2], [5, 0, 7, 2]]
pSD   = [[-0.5, -0.5, 2.5, 2.5]]

[[case]]
name  = "tap_in_nwell"
code  = 1
count = 1
first = "has no contacted P+ tap anywhere"
Activ = [[5, 0, 7, 2]]
NWell = [[-2, -2, 4, 4]]

[[case]]
name  = "nplus_in_nwell"
code  = 0
Activ = [[40, 0, 42, 2]]
NWell = [[38, -2, 44, 4]]

[[case]]
name      = "nsd_blocked"
code      = 0
Activ     = [[40, 0, 42, 2]]
nSD_block = [[39.5, -0.5, 42.5, 2.5]]

# ---------------------------------------------------------------- worst first
# N+ 25 um left of the tap and 30 um right of it, then mirrored
[[case]]
name  = "worst_right"
code  = 1
count = 2
first = "at x 32.000 um, y 2.000 um is 30.000 um"
Activ = [[-25, 0, -23, 2], [30, 0, 32, 2]]

[[case]]
name  = "worst_left"
code  = 1
count = 2
first = "at x -30.000 um, y 2.000 um is 30.000 um"
Activ = [[-30, 0, -28, 2], [27, 0, 29, 2]]

# ---------------------------------------------------------------- kit deck
# Two clusters 100 um apart, each with its own tap: N+ wholly past
# 20 um, and N+ that starts within reach and ends past it. The kit
# deck flags an N+ polygon only when no part of it is within reach, so
# it misses the second one.
[[case]]
name        = "deck_compare"
code        = 1
count       = 2
deck        = "latchup"
deck_misses = 1
Activ       = [[22.01, 0, 24, 2], [100, 0, 102, 2], [120, 0, 122.01, 2]]
pSD         = [[99.5, -0.5, 102.5, 2.5]]
Cont        = [[100.92, 0.92, 101.08, 1.08]]

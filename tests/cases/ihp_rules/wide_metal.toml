# ------------------------------------------------------------------
# wide_metal.toml: planted wide-line spacing cases for ihp_wide_metal
# ------------------------------------------------------------------
#
# Boxes are [x1, y1, x2, y2] in um per layer key of the ihp-sg13g2 kit;
# the table "polygons" holds outlines, lists of [x, y] points in um, per
# layer key.
# Each rule case draws a wide line along x and a narrow neighbour above
# it that runs beside it from x = 1 um. Rules of metal2 to metal5 draw
# the same two lines on all four layers, so a fail gives one finding per
# layer. A case passes with code 0 and fails with code 1; "first" is a
# piece of the first finding and "count" the number of findings.

# ---------------------------------------------------------------- M1.e
# space 0.22 um beside a line wider than 0.3 um over a run above 1 um
[[case]]
name   = "m1_e_space_below"
code   = 1
count  = 1
first  = "Metal1 M1.e: space 0.215 um, below 0.22 um, beside a line wider than 0.3 um over a run of 1.005 um"
Metal1 = [[0, 0, 3.005, 0.305], [1, 0.52, 2.005, 0.72]]

[[case]]
name   = "m1_e_space_at"
code   = 0
Metal1 = [[0, 0, 3.005, 0.305], [1, 0.525, 2.005, 0.725]]

[[case]]
name   = "m1_e_space_above"
code   = 0
Metal1 = [[0, 0, 3.005, 0.305], [1, 0.53, 2.005, 0.73]]

[[case]]
name   = "m1_e_width_at"
code   = 0
Metal1 = [[0, 0, 3.005, 0.3], [1, 0.515, 2.005, 0.715]]

[[case]]
name   = "m1_e_run_at"
code   = 0
Metal1 = [[0, 0, 3, 0.305], [1, 0.52, 2, 0.72]]

# ---------------------------------------------------------------- Mn.e
# space 0.24 um beside a line wider than 0.39 um over a run above 1 um
[[case]]
name   = "mn_e_space_below"
code   = 1
count  = 4
first  = "Metal2 Mn.e: space 0.235 um, below 0.24 um, beside a line wider than 0.39 um over a run of 1.005 um"
Metal2 = [[0, 0, 3.005, 0.395], [1, 0.63, 2.005, 0.83]]
Metal3 = [[0, 0, 3.005, 0.395], [1, 0.63, 2.005, 0.83]]
Metal4 = [[0, 0, 3.005, 0.395], [1, 0.63, 2.005, 0.83]]
Metal5 = [[0, 0, 3.005, 0.395], [1, 0.63, 2.005, 0.83]]

[[case]]
name   = "mn_e_space_at"
code   = 0
Metal2 = [[0, 0, 3.005, 0.395], [1, 0.635, 2.005, 0.835]]
Metal3 = [[0, 0, 3.005, 0.395], [1, 0.635, 2.005, 0.835]]
Metal4 = [[0, 0, 3.005, 0.395], [1, 0.635, 2.005, 0.835]]
Metal5 = [[0, 0, 3.005, 0.395], [1, 0.635, 2.005, 0.835]]

[[case]]
name   = "mn_e_space_above"
code   = 0
Metal2 = [[0, 0, 3.005, 0.395], [1, 0.64, 2.005, 0.84]]
Metal3 = [[0, 0, 3.005, 0.395], [1, 0.64, 2.005, 0.84]]
Metal4 = [[0, 0, 3.005, 0.395], [1, 0.64, 2.005, 0.84]]
Metal5 = [[0, 0, 3.005, 0.395], [1, 0.64, 2.005, 0.84]]

[[case]]
name   = "mn_e_width_at"
code   = 0
Metal2 = [[0, 0, 3.005, 0.39], [1, 0.625, 2.005, 0.825]]
Metal3 = [[0, 0, 3.005, 0.39], [1, 0.625, 2.005, 0.825]]
Metal4 = [[0, 0, 3.005, 0.39], [1, 0.625, 2.005, 0.825]]
Metal5 = [[0, 0, 3.005, 0.39], [1, 0.625, 2.005, 0.825]]

[[case]]
name   = "mn_e_run_at"
code   = 0
Metal2 = [[0, 0, 3, 0.395], [1, 0.63, 2, 0.83]]
Metal3 = [[0, 0, 3, 0.395], [1, 0.63, 2, 0.83]]
Metal4 = [[0, 0, 3, 0.395], [1, 0.63, 2, 0.83]]
Metal5 = [[0, 0, 3, 0.395], [1, 0.63, 2, 0.83]]

# ---------------------------------------------------------------- M1.f
# space 0.6 um beside a line wider than 10 um over a run above 10 um
[[case]]
name   = "m1_f_space_below"
code   = 1
count  = 1
first  = "Metal1 M1.f: space 0.595 um, below 0.6 um, beside a line wider than 10 um over a run of 10.005 um"
Metal1 = [[0, 0, 12.005, 10.005], [1, 10.6, 11.005, 10.8]]

[[case]]
name   = "m1_f_space_at"
code   = 0
Metal1 = [[0, 0, 12.005, 10.005], [1, 10.605, 11.005, 10.805]]

[[case]]
name   = "m1_f_space_above"
code   = 0
Metal1 = [[0, 0, 12.005, 10.005], [1, 10.61, 11.005, 10.81]]

[[case]]
name   = "m1_f_width_at"
code   = 0
Metal1 = [[0, 0, 12.005, 10], [1, 10.595, 11.005, 10.795]]

[[case]]
name   = "m1_f_run_at"
code   = 0
Metal1 = [[0, 0, 12, 10.005], [1, 10.6, 11, 10.8]]

# ---------------------------------------------------------------- Mn.f
# space 0.6 um beside a line wider than 10 um over a run above 10 um
[[case]]
name   = "mn_f_space_below"
code   = 1
count  = 4
first  = "Metal2 Mn.f: space 0.595 um, below 0.6 um, beside a line wider than 10 um over a run of 10.005 um"
Metal2 = [[0, 0, 12.005, 10.005], [1, 10.6, 11.005, 10.8]]
Metal3 = [[0, 0, 12.005, 10.005], [1, 10.6, 11.005, 10.8]]
Metal4 = [[0, 0, 12.005, 10.005], [1, 10.6, 11.005, 10.8]]
Metal5 = [[0, 0, 12.005, 10.005], [1, 10.6, 11.005, 10.8]]

[[case]]
name   = "mn_f_space_at"
code   = 0
Metal2 = [[0, 0, 12.005, 10.005], [1, 10.605, 11.005, 10.805]]
Metal3 = [[0, 0, 12.005, 10.005], [1, 10.605, 11.005, 10.805]]
Metal4 = [[0, 0, 12.005, 10.005], [1, 10.605, 11.005, 10.805]]
Metal5 = [[0, 0, 12.005, 10.005], [1, 10.605, 11.005, 10.805]]

[[case]]
name   = "mn_f_space_above"
code   = 0
Metal2 = [[0, 0, 12.005, 10.005], [1, 10.61, 11.005, 10.81]]
Metal3 = [[0, 0, 12.005, 10.005], [1, 10.61, 11.005, 10.81]]
Metal4 = [[0, 0, 12.005, 10.005], [1, 10.61, 11.005, 10.81]]
Metal5 = [[0, 0, 12.005, 10.005], [1, 10.61, 11.005, 10.81]]

[[case]]
name   = "mn_f_width_at"
code   = 0
Metal2 = [[0, 0, 12.005, 10], [1, 10.595, 11.005, 10.795]]
Metal3 = [[0, 0, 12.005, 10], [1, 10.595, 11.005, 10.795]]
Metal4 = [[0, 0, 12.005, 10], [1, 10.595, 11.005, 10.795]]
Metal5 = [[0, 0, 12.005, 10], [1, 10.595, 11.005, 10.795]]

[[case]]
name   = "mn_f_run_at"
code   = 0
Metal2 = [[0, 0, 12, 10.005], [1, 10.6, 11, 10.8]]
Metal3 = [[0, 0, 12, 10.005], [1, 10.6, 11, 10.8]]
Metal4 = [[0, 0, 12, 10.005], [1, 10.6, 11, 10.8]]
Metal5 = [[0, 0, 12, 10.005], [1, 10.6, 11, 10.8]]

# ---------------------------------------------------------------- TM2.bR
# space 5 um beside a line wider than 5 um over a run above 50 um
[[case]]
name      = "tm2_br_space_below"
code      = 1
count     = 1
first     = "TopMetal2 TM2.bR: space 4.995 um, below 5 um, beside a line wider than 5 um over a run of 50.005 um"
TopMetal2 = [[0, 0, 52.005, 5.005], [1, 10, 51.005, 12]]

[[case]]
name      = "tm2_br_space_at"
code      = 0
TopMetal2 = [[0, 0, 52.005, 5.005], [1, 10.005, 51.005, 12.005]]

[[case]]
name      = "tm2_br_space_above"
code      = 0
TopMetal2 = [[0, 0, 52.005, 5.005], [1, 10.01, 51.005, 12.01]]

[[case]]
name      = "tm2_br_width_at"
code      = 0
TopMetal2 = [[0, 0, 52.005, 5], [1, 9.995, 51.005, 11.995]]

[[case]]
name      = "tm2_br_run_at"
code      = 0
TopMetal2 = [[0, 0, 52, 5.005], [1, 10, 51, 12]]

# ---------------------------------------------------------------- worst first
# a wide metal1 line with neighbours 0.200 um above and 0.215 um below
# it, then the other way round
[[case]]
name   = "worst_above"
code   = 1
count  = 2
first  = "Metal1 M1.e: space 0.200 um"
Metal1 = [[0, -0.415, 3, -0.215], [0, 0, 4, 0.5], [0, 0.7, 3, 0.9]]

[[case]]
name   = "worst_below"
code   = 1
count  = 2
first  = "Metal1 M1.e: space 0.200 um"
Metal1 = [[0, 0.715, 3, 0.915], [0, 0, 4, 0.5], [0, -0.4, 3, -0.2]]

# ---------------------------------------------------------------- exceptions
# two wide metal2 lines 0.23 um apart give one finding, not one per line
[[case]]
name   = "two_wide_lines"
code   = 1
count  = 1
first  = "Metal2 Mn.e: space 0.230 um, below 0.24 um, beside a line wider than 0.39 um over a run of 3.000 um"
Metal2 = [[0, 0, 3, 0.5], [0, 0.73, 3, 1.23]]

# a line wide for 0.5 um only, its narrow rest flush with the wide part
# on the side facing a neighbour 0.2 um away
[[case]]
name   = "wide_stretch_short"
code   = 0
Metal1 = [[0, 0, 0.5, 0.5], [0.5, 0.3, 5, 0.5], [0, 0.7, 5, 0.9]]

# the TopMetal2 rule does not apply to an inductor under IND
[[case]]
name      = "inductor"
code      = 0
TopMetal2 = [[0, 0, 52.005, 5.005], [1, 9.995, 51.005, 11.995]]
IND       = [[-1, -1, 53, 13]]

# ---------------------------------------------------------------- off angle
# a metal1 line 0.322 um wide along (2.825, 2.830) um, nearly 45 degrees,
# and a parallel neighbour 0.212 um away over a run of 2 um, then 0.223
# um away. The kit deck, run flat on one thread with tables "metal1",
# gave one M1.e marker on the first and none on the second, besides M1.a
# markers at the acute line ends of both. The check reports the space as
# KLayout rounds it. The kit's angle rule rejects such drawing anyway.
[[case]]
name            = "m1_e_off_angle"
code            = 1
count           = 1
first           = "Metal1 M1.e: space 0.214 um, below 0.22 um, beside a line wider than 0.3 um over a run of 1.998 um"
polygons.Metal1 = [[[0, 0], [2.825, 2.83], [2.595, 3.055], [-0.23, 0.225]],
                   [[1.03, 1.79], [3.855, 4.62], [3.715, 4.76], [0.89, 1.93]]]

[[case]]
name            = "m1_e_off_angle_past"
code            = 0
polygons.Metal1 = [[[0, 0], [2.825, 2.83], [2.595, 3.055], [-0.23, 0.225]],
                   [[1.025, 1.8], [3.85, 4.63], [3.71, 4.77], [0.885, 1.94]]]

# ---------------------------------------------------------------- kit deck
# one violation of every rule, each far from the others
[[case]]
name      = "deck_compare"
code      = 1
count     = 5
deck      = "metal1 metaln topmetal2"
Metal1    = [[0, 0, 3.005, 0.305], [1, 0.52, 2.005, 0.72],
             [50, 0, 62.005, 10.005], [51, 10.6, 61.005, 10.8]]
Metal3    = [[0, 0, 3.005, 0.395], [1, 0.63, 2.005, 0.83]]
Metal4    = [[0, 0, 12.005, 10.005], [1, 10.6, 11.005, 10.8]]
TopMetal2 = [[0, 0, 52.005, 5.005], [1, 9.995, 51.005, 11.995]]

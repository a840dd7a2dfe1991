* pair_balance.sp: drain current ratio of the SG13G2 NMOS input pair at equal inputs

* ---------------------------------------------------------------- bias
* Common source and substrate at ground, both gates at 0.6 V, both drains
* at VDD.
.param vgs = 0.6

xdut da db inp inn s vss pair
vss  vss 0 dc 0
vs   s   0 dc 0
vinp inp 0 dc {vgs}
vinn inn 0 dc {vgs}
vda  da  0 dc {vdd}
vdb  db  0 dc {vdd}

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(vdb) / i(vda)
let ia_ua = -1e6 * i(vda)
echo "pair_ratio = $&ratio"
echo "ia_ua = $&ia_ua"
.endc

.end

* pair_balance.sp: drain current ratio of the input pair at equal inputs

* ---------------------------------------------------------------- bias
* Common source and well at VDD, both gates 0.6 V below it, both drains
* at ground.
.param vsg = 0.6

xdut da db inp inn s pair
vs   s   0 dc {vdd}
vinp inp 0 dc {vdd - vsg}
vinn inn 0 dc {vdd - vsg}
vda  da  0 dc 0
vdb  db  0 dc 0

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(vdb) / i(vda)
let ia_ua = 1e6 * i(vda)
echo "pair_ratio = $&ratio"
echo "ia_ua = $&ia_ua"
.endc

.end

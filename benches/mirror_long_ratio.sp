* mirror_long_ratio.sp: drain current ratio of the long cascoded 1:1 PMOS mirror

* ---------------------------------------------------------------- bias
* Mirror gates 1.1 V below VDD, at least 0.48 V above the pfet_01v8_lvt
* threshold at every corner, so both devices run in strong inversion.
* Cascode gates 0.5 V lower again, both drains at ground; the middle
* nodes MA and MB are left to the cascodes.
.param vsg = 1.1
.param vcas = 0.5

xdut da db ma mb gc g vdd mirror_long
vdd vdd 0  dc {vdd}
vg  g   0  dc {vdd - vsg}
vgc gc  0  dc {vdd - vsg - vcas}
vda da  0  dc 0
vdb db  0  dc 0

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(vdb) / i(vda)
let ia_ua = 1e6 * i(vda)
echo "mirror_long_ratio = $&ratio"
echo "ia_ua = $&ia_ua"
.endc

.end

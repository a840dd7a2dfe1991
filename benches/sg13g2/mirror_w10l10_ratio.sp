* mirror_w10l10_ratio.sp: current ratio of the 10 um 1:1 sg13_lv_pmos mirror

* ---------------------------------------------------------------- bias
* Gate 0.6 V below VDD and both drains held at the gate voltage, so MA
* and MB see the same VGS and VDS and the ratio is the unit count alone.
.param vsg = 0.6

xdut da db g vdd mirror_w10l10
vdd vdd 0  dc {vdd}
vg  g   0  dc {vdd - vsg}
vda da  0  dc {vdd - vsg}
vdb db  0  dc {vdd - vsg}

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(vdb) / i(vda)
let ia_ua = 1e6 * i(vda)
echo "mirror_w10l10_ratio = $&ratio"
echo "ia_ua = $&ia_ua"
.endc

.end

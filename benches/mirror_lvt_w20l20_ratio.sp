* mirror_lvt_w20l20_ratio.sp: current ratio of the 1:1 pfet_01v8_lvt 20 um mirror

* ---------------------------------------------------------------- bias
* Gate 1.1 V below VDD and both drains held at the gate voltage, so MA
* and MB see the same VGS and VDS and the ratio is the unit count alone.
.param vsg = 1.1

xdut da db g vdd mirror_lvt_w20l20
vdd vdd 0  dc {vdd}
vg  g   0  dc {vdd - vsg}
vda da  0  dc {vdd - vsg}
vdb db  0  dc {vdd - vsg}

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(vdb) / i(vda)
let ia_ua = 1e6 * i(vda)
echo "mirror_lvt_w20l20_ratio = $&ratio"
echo "ia_ua = $&ia_ua"
.endc

.end

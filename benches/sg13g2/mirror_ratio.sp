* mirror_ratio.sp: drain current ratio of the SG13G2 1:4 PMOS mirror at equal VDS

* ---------------------------------------------------------------- bias
* Gate 0.6 V below VDD and both drains held at the gate voltage, so MA
* and MB see the same VGS and VDS and the ratio is the unit count alone.
.param vsg = 0.6

xdut da db g vdd mirror
vdd vdd 0  dc {vdd}
vg  g   0  dc {vdd - vsg}
vda da  0  dc {vdd - vsg}
vdb db  0  dc {vdd - vsg}

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(vdb) / i(vda)
let ia_ua = 1e6 * i(vda)
echo "mirror_ratio = $&ratio"
echo "ia_ua = $&ia_ua"
.endc

.end

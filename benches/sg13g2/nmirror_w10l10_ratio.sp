* nmirror_w10l10_ratio.sp: current ratio of the 10 um 1:1 sg13_lv_nmos mirror

* ---------------------------------------------------------------- bias
* Gate 0.6 V above VSS and both drains held at {vdd} / 2, so MA and MB
* see the same VGS and VDS and the ratio is the unit count alone.
.param vgs = 0.6

xdut da db g vss nmirror_w10l10
vss vss 0 dc 0
vg  g   0 dc {vgs}
vda da  0 dc {vdd / 2}
vdb db  0 dc {vdd / 2}

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(vdb) / i(vda)
let ia_ua = -1e6 * i(vda)
echo "nmirror_w10l10_ratio = $&ratio"
echo "ia_ua = $&ia_ua"
.endc

.end

* nmirror_ratio.sp: drain current ratio of the 1:1 NMOS mirror at equal VDS

* ---------------------------------------------------------------- bias
* Gate at 0.7 V and both drains held at {vdd} / 2.
.param vgs = 0.7

xdut da db g vss nmirror
vss vss 0 dc 0
vg  g   0 dc {vgs}
vda da  0 dc {vdd / 2}
vdb db  0 dc {vdd / 2}

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(vdb) / i(vda)
let ia_ua = -1e6 * i(vda)
echo "nmirror_ratio = $&ratio"
echo "ia_ua = $&ia_ua"
.endc

.end

* nmirror_w20l20_ratio.sp: current ratio of the 1:1 nfet_01v8 20 um mirror

* ---------------------------------------------------------------- bias
* Gate at 0.7 V and both drains held at {vdd} / 2.
.param vgs = 0.7

xdut da db g vss nmirror_w20l20
vss vss 0 dc 0
vg  g   0 dc {vgs}
vda da  0 dc {vdd / 2}
vdb db  0 dc {vdd / 2}

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(vdb) / i(vda)
let ia_ua = -1e6 * i(vda)
echo "nmirror_w20l20_ratio = $&ratio"
echo "ia_ua = $&ia_ua"
.endc

.end

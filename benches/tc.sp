* tc.sp: VREF, box temperature coefficient and supply current over 0 to 100 C

* ---------------------------------------------------------------- circuit
xdut vdd vss vref bandgap
vdd  vdd 0 dc {vdd}
vss  vss 0 dc 0
cl   vref 0 1p

* Start the sweep at 0 C in the running state of every loop, the gate
* lines a VSG below the supply; the start-up path and its zero-current
* states are the startup bench's. Without the gate lines set, every point
* below about 40 C needs gmin stepping and the sweep takes minutes.
.nodeset v(xdut.e1)=0.727 v(xdut.b)=0.727 v(xdut.e8)=0.67 v(xdut.e2)=0.668
.nodeset v(xdut.v)=0.668 v(xdut.w)=0.727 v(vref)=0.4 v(xdut.su)=0.001
.nodeset v(xdut.g1)={vdd-1.08} v(xdut.g4)={vdd-1.07} v(xdut.g5)={vdd-1.11} v(xdut.gc)={vdd-0.82}

* VREF spans about 1 mV over the sweep, and the default reltol of 1e-3
* leaves a few tenths of a mV of error in each operating point, which
* moved tc_ppm by 2 ppm/C at ff_hot_high
.options reltol=1e-4

* ---------------------------------------------------------------- figures
.control
dc temp 0 100 2
let vr   = v(vref)
let idd  = -i(vdd)
meas dc vmax max vr
meas dc vmin min vr
meas dc v50 find vr at=50
meas dc imax max idd
let vref_mv = 1000 * v50
let tc_ppm  = 1e6 * (vmax - vmin) / (v50 * 100)
let idd_ua  = 1e6 * imax
echo "vref_mv = $&vref_mv"
echo "tc_ppm = $&tc_ppm"
echo "idd_ua = $&idd_ua"

* OTA outputs and input differences (mV) at 0, 50 and 100 C
let d1 = 1000 * (v(xdut.b) - v(xdut.e1))
let d2 = 1000 * (v(xdut.w) - v(xdut.e1))
let d3 = 1000 * (v(xdut.v) - v(xdut.e2))
foreach t 0 50 100
  meas dc oa1_out_$t find v(xdut.g1) at=$t
  meas dc oa2_out_$t find v(xdut.g4) at=$t
  meas dc oa3_out_$t find v(xdut.g5) at=$t
  meas dc oa1_in_mv_$t find d1 at=$t
  meas dc oa2_in_mv_$t find d2 at=$t
  meas dc oa3_in_mv_$t find d3 at=$t
end
.endc

.end

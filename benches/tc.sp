* tc.sp: VREF, box temperature coefficient and supply current over 0 to 100 C

* ---------------------------------------------------------------- circuit
xdut vdd vss vref bandgap
vdd  vdd 0 dc {vdd}
vss  vss 0 dc 0
cl   vref 0 1p

* Start the sweep at 0 C in the running state of every loop, with every
* net of the top level and each OTA's inner nets near the schematic's
* operating point (written by benches/studies/nodesets.py, a + b vdd
* through the three corners at 0 C). A mismatch sample started from the
* gate lines alone fell through gmin stepping into the core's RB state in
* about half the samples.
.nodeset v(xdut.e1)=0.727 v(xdut.b)=0.727 v(xdut.e8)=0.678 v(xdut.e2)=0.668
.nodeset v(xdut.v)=0.668 v(xdut.w)=0.727 v(vref)=0.402 v(xdut.su)=0.005 v(xdut.su_n)=0.001
.nodeset v(xdut.gs)={0.815-0.063*vdd} v(xdut.ms_s)=0.080
.nodeset v(xdut.g1)={-1.148+1.026*vdd} v(xdut.g4)={-1.349+1.200*vdd} v(xdut.gc)={-0.554+0.623*vdd}
.nodeset v(xdut.m4_mid)={0.661+0.310*vdd} v(xdut.m7_mid)={0.655+0.311*vdd}
.nodeset v(xdut.core_ma)={0.641+0.294*vdd} v(xdut.core_mb)={0.641+0.294*vdd} v(xdut.core_m3)={0.640+0.294*vdd}
.nodeset v(xdut.xoa1.x1)={0.634-0.068*vdd} v(xdut.xoa1.x2)={0.626-0.063*vdd} v(xdut.xoa1.tail)={1.958-0.432*vdd} v(xdut.xoa1.o2)={-1.148+1.026*vdd}
.nodeset v(xdut.xoa2.x1)={0.635-0.068*vdd} v(xdut.xoa2.x2)={0.626-0.063*vdd} v(xdut.xoa2.tail)={1.958-0.432*vdd} v(xdut.xoa2.o2)={-1.349+1.200*vdd}
.nodeset v(xdut.xoa3.x1)={0.627-0.063*vdd} v(xdut.xoa3.x2)={0.626-0.063*vdd} v(xdut.xoa3.tail)={1.899-0.432*vdd} v(xdut.xoa3.o2)={0.815-0.063*vdd}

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

* mirror VSD under the cascodes, cascode gate, OTA outputs and input
* differences (mV) at 0, 50 and 100 C
let d1 = 1000 * (v(xdut.b) - v(xdut.e1))
let d2 = 1000 * (v(xdut.w) - v(xdut.e1))
let d3 = 1000 * (v(xdut.v) - v(xdut.e2))
let vsd4 = v(vdd) - v(xdut.m4_mid)
let vsd7 = v(vdd) - v(xdut.m7_mid)
let vsdc = v(vdd) - v(xdut.core_ma)
foreach t 0 50 100
  meas dc m4_vsd_$t find vsd4 at=$t
  meas dc m7_vsd_$t find vsd7 at=$t
  meas dc core_vsd_$t find vsdc at=$t
  meas dc gc_$t find v(xdut.gc) at=$t
  meas dc oa1_out_$t find v(xdut.g1) at=$t
  meas dc oa2_out_$t find v(xdut.g4) at=$t
  meas dc oa3_out_$t find v(xdut.gs) at=$t
  meas dc oa1_in_mv_$t find d1 at=$t
  meas dc oa2_in_mv_$t find d2 at=$t
  meas dc oa3_in_mv_$t find d3 at=$t
end
.endc

.end

* tc.sp: VREF, box temperature coefficient and supply current over 0 to 100 C

* ---------------------------------------------------------------- circuit
xdut vdd vss vref bandgap
vdd  vdd 0 dc {vdd}
vss  vss 0 dc 0
cl   vref 0 1p

* Start the sweep at 0 C in the running state of every loop, with every
* net of the top level and each OTA's inner nets set near the operating
* point of the schematic at tt, 0 C (gate lines and cascode nodes below
* the supply). A mismatch sample started from the gate lines alone fell
* into the core's RB state through gmin stepping in about half the
* samples, and with singular-matrix warnings from the first iteration.
.nodeset v(xdut.e1)=0.727 v(xdut.b)=0.727 v(xdut.e8)=0.678 v(xdut.e2)=0.668
.nodeset v(xdut.v)=0.668 v(xdut.w)=0.727 v(vref)=0.4 v(xdut.su)=0.005 v(xdut.su_n)=0.001
.nodeset v(xdut.gs)=0.898 v(xdut.ms_s)=0.239
.nodeset v(xdut.g1)={vdd-1.078} v(xdut.g4)={vdd-0.984} v(xdut.gc)={vdd-1.233}
.nodeset v(xdut.m4_mid)={vdd-0.582} v(xdut.m7_mid)={vdd-0.586}
.nodeset v(xdut.core_ma)={vdd-0.612} v(xdut.core_mb)={vdd-0.612} v(xdut.core_m3)={vdd-0.613}
.nodeset v(xdut.xoa1.x1)=0.5 v(xdut.xoa1.x2)=0.5 v(xdut.xoa1.tail)={vdd-0.638} v(xdut.xoa1.o2)={vdd-1.078}
.nodeset v(xdut.xoa2.x1)=0.5 v(xdut.xoa2.x2)=0.5 v(xdut.xoa2.tail)={vdd-0.638} v(xdut.xoa2.o2)={vdd-0.984}
.nodeset v(xdut.xoa3.x1)=0.5 v(xdut.xoa3.x2)=0.5 v(xdut.xoa3.tail)={vdd-0.697} v(xdut.xoa3.o2)=0.898

* VREF spans about 1 mV over the sweep, and the default reltol of 1e-3
* leaves a few tenths of a mV of error in each operating point, which
* moved tc_ppm by 2 ppm/C at ff_hot_high
.options reltol=1e-4

* Newton needs more than the default 50 iterations at some points of a
* mismatch sample's sweep, and ngspice then falls back to gmin stepping,
* in which the voltage coefficient of res_xhigh_po overflows ('out of
* range for ^') and one sample takes minutes; more iterations converge
* directly
.options itl1=500 itl2=500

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
  meas dc oa3_out_$t find v(xdut.gs) at=$t
  meas dc oa1_in_mv_$t find d1 at=$t
  meas dc oa2_in_mv_$t find d2 at=$t
  meas dc oa3_in_mv_$t find d3 at=$t
end
.endc

.end

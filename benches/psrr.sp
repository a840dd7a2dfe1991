* psrr.sp: VREF supply rejection from DC to 100 kHz

* ---------------------------------------------------------------- circuit
xdut vdd vss vref bandgap
vdd  vdd 0 dc {vdd} ac 1
vss  vss 0 dc 0
cl   vref 0 1p

* Start in the running state of every loop, the gate lines a VSG below
* the supply, as the tc bench does. Without them the operating point can
* land in a zero-current state, whose rejection means nothing.
.nodeset v(xdut.e1)=0.727 v(xdut.b)=0.727 v(xdut.e8)=0.67 v(xdut.e2)=0.668
.nodeset v(xdut.v)=0.668 v(xdut.w)=0.727 v(vref)=0.4 v(xdut.su)=0.001
.nodeset v(xdut.g1)={vdd-1.08} v(xdut.g4)={vdd-1.07} v(xdut.g5)={vdd-1.11} v(xdut.gc)={vdd-0.82}

* ---------------------------------------------------------------- figures
.control
* operating point in the running state
op
let vref_op_mv = 1000 * v(vref)
echo "vref_op_mv = $&vref_op_mv"
if (vref_op_mv lt 384) or (vref_op_mv gt 416)
  echo "VREF at the operating point is outside 384 to 416 mV, so the loops are not running"
  quit 1
end

* rejection in dB, positive where VREF moves less than VDD (DC at 0.01 Hz)
ac dec 20 0.01 1meg
let rejection = -vdb(vref)
meas ac psrr_dc_db   find rejection at=0.01
meas ac psrr_1k_db   find rejection at=1e3
meas ac psrr_100k_db find rejection at=1e5
.endc

.end

* noise.sp: VREF output noise, 0.1 to 10 Hz and 1 kHz

* ---------------------------------------------------------------- circuit
xdut vdd vss vref bandgap
* .noise needs an input source with an AC value
vdd  vdd 0 dc {vdd} ac 1
vss  vss 0 dc 0
cl   vref 0 1p

* running state of every loop, as in the tc bench
.nodeset v(xdut.e1)=0.727 v(xdut.b)=0.727 v(xdut.e8)=0.678 v(xdut.e2)=0.668
.nodeset v(xdut.v)=0.668 v(xdut.w)=0.727 v(vref)=0.402 v(xdut.su)=0.005 v(xdut.su_n)=0.001
.nodeset v(xdut.gs)={0.815-0.063*vdd} v(xdut.ms_s)=0.080
.nodeset v(xdut.g1)={-1.148+1.026*vdd} v(xdut.g4)={-1.349+1.200*vdd} v(xdut.gc)={-0.554+0.623*vdd}
.nodeset v(xdut.m4_mid)={0.661+0.310*vdd} v(xdut.m7_mid)={0.655+0.311*vdd}
.nodeset v(xdut.core_ma)={0.641+0.294*vdd} v(xdut.core_mb)={0.641+0.294*vdd} v(xdut.core_m3)={0.640+0.294*vdd}
.nodeset v(xdut.xoa1.x1)={0.634-0.068*vdd} v(xdut.xoa1.x2)={0.626-0.063*vdd} v(xdut.xoa1.tail)={1.958-0.432*vdd} v(xdut.xoa1.o2)={-1.148+1.026*vdd}
.nodeset v(xdut.xoa2.x1)={0.635-0.068*vdd} v(xdut.xoa2.x2)={0.626-0.063*vdd} v(xdut.xoa2.tail)={1.958-0.432*vdd} v(xdut.xoa2.o2)={-1.349+1.200*vdd}
.nodeset v(xdut.xoa3.x1)={0.627-0.063*vdd} v(xdut.xoa3.x2)={0.626-0.063*vdd} v(xdut.xoa3.tail)={1.899-0.432*vdd} v(xdut.xoa3.o2)={0.815-0.063*vdd}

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

* density at 1 kHz; a run at one frequency makes the spectrum plot only
noise v(vref) vdd lin 1 1k 1k
let noise_nv_rthz = 1e9 * onoise_spectrum
echo "noise_nv_rthz = $&noise_nv_rthz"

* RMS from 0.1 to 10 Hz, ngspice's own integral over the sweep
noise v(vref) vdd dec 50 0.1 10
let noise_uv = 1e6 * onoise_total
echo "noise_uv = $&noise_uv"
.endc

.end

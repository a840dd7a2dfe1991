* ota_slew.sp: slew of the bandgap OTA and its static output currents

* ---------------------------------------------------------------- setup
* corner.spi holds the models, .temp and the parameters vdd, ibias and cl
.include corner.spi
.include ota.spice

vbias vb   0 dc {vdd}
ipb   pbias 0 dc {ibias}
xpb   pbias pbias vb vb sky130_fd_pr__pfet_01v8 w=2 l=2
vdd   vdd  0 dc {vdd}

* ---------------------------------------------------------------- follower
* input steps over the input CM range, 0.5 V to 0.8 V and back; each
* level is held 230 us, so the output settles at the block's bias
vstep in 0 pulse(0.5 0.8 20u 10n 10n 230u 500u)
xf    vdd 0 in fo fo pbias ota
clf   fo 0 {cl}

* ---------------------------------------------------------------- static
* output held at 0.8 V, 50 mV of input difference either way
vcm  cm 0 dc 0.65
vup  up 0 dc 0.70
vdn  dn 0 dc 0.60
xsrc vdd 0 up cm os pbias ota
xsnk vdd 0 dn cm ok pbias ota
vos  os 0 dc 0.8
vok  ok 0 dc 0.8

* ---------------------------------------------------------------- figures
.control
op
let source_ua = 1e6 * i(vos)
let sink_ua   = -1e6 * i(vok)
echo "source_ua = $&source_ua"
echo "sink_ua = $&sink_ua"
tran 20n 500u
* The input edge couples through the pair's gate capacitance and kicks
* the output across the thresholds for a few ns before it slews, so the
* last crossing of each edge is measured. Each edge is searched only up
* to the next input edge, whose kick would otherwise give a crossing.
meas tran t_r1 when v(fo)=0.56 rise=last from=20u to=250u
meas tran t_r2 when v(fo)=0.74 rise=last from=20u to=250u
meas tran t_f1 when v(fo)=0.74 fall=last from=250u to=500u
meas tran t_f2 when v(fo)=0.56 fall=last from=250u to=500u
let rise_v_us = 0.18 / (t_r2 - t_r1) / 1e6
let fall_v_us = 0.18 / (t_f2 - t_f1) / 1e6
echo "rise_v_us = $&rise_v_us"
echo "fall_v_us = $&fall_v_us"
.endc

.end

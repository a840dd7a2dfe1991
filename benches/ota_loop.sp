* ota_loop.sp: loop gain of the bandgap OTA as a unity-gain follower

* ---------------------------------------------------------------- setup
* corner.spi holds the models, .temp and the parameters vdd, ibias, vcm
* and cl
.include corner.spi
.include ota.spice

* pbias from one pfet_01v8 W=2 L=2 unit at ibias, on its own supply
vbias vb   0 dc {vdd}
ipb   pbias 0 dc {ibias}
xpb   pbias pbias vb vb sky130_fd_pr__pfet_01v8 w=2 l=2

* ---------------------------------------------------------------- loop
* The loop is closed for DC by lfb and opened for AC by cfb.
vdd  vdd 0  dc {vdd}
vcm  cm  0  dc {vcm}
xdut vdd 0 cm inn out pbias ota
lfb  out inn 1e9
cfb  inn ac  1
vac  ac  0   dc 0 ac 1
cl   out 0   {cl}

* ---------------------------------------------------------------- figures
.control
op
let offset_mv = 1e3 * (v(out) - v(cm))
let idd_ua    = -1e6 * i(vdd)
let out_v     = v(out)
echo "offset_mv = $&offset_mv"
echo "idd_ua = $&idd_ua"
echo "out_v = $&out_v"
ac dec 50 0.1 1e8
let loop  = -v(out) / v(inn)
let gain  = db(loop)
let phase = 180 / pi * cph(loop)
meas ac a0_db find gain at=0.1
meas ac ugf_hz when gain=0
meas ac phase_u find phase when gain=0
let pm_deg = 180 + phase_u
echo "pm_deg = $&pm_deg"
.endc

.end

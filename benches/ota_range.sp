* ota_range.sp: open-loop output range of the bandgap OTA at one input CM

* ---------------------------------------------------------------- setup
* corner.spi holds the models, .temp and the parameters vdd, ibias and vcm
.include corner.spi
.include ota.spice

vbias vb   0 dc {vdd}
ipb   pbias 0 dc {ibias}
xpb   pbias pbias vb vb sky130_fd_pr__pfet_01v8 w=2 l=2

* ---------------------------------------------------------------- open loop
* inn at the CM, inp at the CM plus vd
vdd  vdd 0   dc {vdd}
vcm  inn 0   dc {vcm}
vd   inp inn dc 0
xdut vdd 0 inp inn out pbias ota

* ---------------------------------------------------------------- figures
* The range is where the DC gain d(out)/d(vd) stays above 60 dB.
.control
dc vd -3m 3m 2u
let gain  = deriv(v(out))
let vdiff = v(inp) - v(inn)
meas dc out_low  find v(out) when gain=1000 cross=1
meas dc out_high find v(out) when gain=1000 cross=last
meas dc vd_050_uv find vdiff when v(out)=0.5
meas dc vd_110_uv find vdiff when v(out)=1.1
let vd_050_uv = 1e6 * vd_050_uv
let vd_110_uv = 1e6 * vd_110_uv
let out_min = minimum(v(out))
let out_max = maximum(v(out))
echo "vd_050_uv = $&vd_050_uv"
echo "vd_110_uv = $&vd_110_uv"
echo "out_min = $&out_min"
echo "out_max = $&out_max"
.endc

.end

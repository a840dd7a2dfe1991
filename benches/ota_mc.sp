* ota_mc.sp: input offset of the bandgap OTA, 40 followers with mismatch

* ---------------------------------------------------------------- setup
* corner.spi holds the tt_mm models (MC_MM_SWITCH=1), .temp, vdd, ibias and
* the seed. Every follower instance draws its own mismatch, so one
* operating point gives all 40 samples.
.include corner.spi
.include ota.spice

vbias vb   0 dc {vdd}
ipb   pbias 0 dc {ibias}
xpb   pbias pbias vb vb sky130_fd_pr__pfet_01v8 w=2 l=2
vdd   vdd  0 dc {vdd}
vcm   cm   0 dc 0.65

* ---------------------------------------------------------------- samples
.include ota_mc_samples.spi

* ---------------------------------------------------------------- figures
.control
op
.include ota_mc_print.spi
.endc

.end

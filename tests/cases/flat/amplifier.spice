* amplifier.spice: one amplifier with an input probe and an output probe
.subckt amp inp inn out vdd vss
Xrin inp inp_g vss sky130_fd_pr__res_high_po_0p35 l=2
Xm1 o2 inp_g tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16
Xm2 o2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16
Xm3 o2 o2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=8
Xrout o2 out vss sky130_fd_pr__res_high_po_0p35 l=2
Xrz o2 cz vss sky130_fd_pr__res_high_po_0p35 l=20
.ends amp

.subckt block vdd vss x y g1 g2 g3
Xa1 x y g1 vdd vss amp
Xa2 x y g2 vdd vss amp
Xa3 x y g3 vdd vss amp
.ends block

* written by: make views; awk '/^\.subckt ota /,/^\.ends ota/' build/sky130A/spice/bandgap.spice
.subckt ota vdd vss inp inn out pbias
* rin: probe in series with the inp gate; the start-up bench puts its offset source here
Xrin inp inp_g vss rhigh_w0p35_l2
Xpair x1 x2 inp_g inn tail ota_pair
* nload: MC is the second-stage device, four units to the mirror's one for equal current density
Xnload x1 x2 o2 vss ota_nload
* bias: one pbias unit for the tail, two for the second stage
Xbias tail o2 pbias vdd ota_bias
Xcc_1 cz o2 mim_w22
Xcc_2 cz o2 mim_w22
Xcc_3 cz o2 mim_w22
Xcc_4 cz o2 mim_w22
Xcc_5 cz o2 mim_w22
Xcc_6 cz o2 mim_w22
Xcc_7 cz o2 mim_w22
Xcc_8 cz o2 mim_w22
Xcc_9 cz o2 mim_w22
Xcc_10 cz o2 mim_w22
Xcc_11 cz o2 mim_w22
Xcc_12 cz o2 mim_w22
Xcc_13 cz o2 mim_w22
Xcc_14 cz o2 mim_w22
Xcc_15 cz o2 mim_w22
Xcc_16 cz o2 mim_w22
Xcc_17 cz o2 mim_w22
Xcc_18 cz o2 mim_w22
Xcc_19 cz o2 mim_w22
Xcc_20 cz o2 mim_w22
Xcc_21 cz o2 mim_w22
Xcc_22 cz o2 mim_w22
Xcc_23 cz o2 mim_w22
Xcc_24 cz o2 mim_w22
Xcc_25 cz o2 mim_w22
Xcc_26 cz o2 mim_w22
Xcc_27 cz o2 mim_w22
Xcc_28 cz o2 mim_w22
Xcc_29 cz o2 mim_w22
Xcc_30 cz o2 mim_w22
Xcc_31 cz o2 mim_w22
Xcc_32 cz o2 mim_w22
Xcc_33 cz o2 mim_w22
Xcc_34 cz o2 mim_w22
Xcc_35 cz o2 mim_w22
Xcc_36 cz o2 mim_w22
Xcc_37 cz o2 mim_w22
Xcc_38 cz o2 mim_w22
Xcc_39 cz o2 mim_w22
Xcc_40 cz o2 mim_w22
Xcc_41 cz o2 mim_w22
Xcc_42 cz o2 mim_w22
Xrz1 cz rz1 vss rhigh_w0p35_l20
Xrz2 rz1 rz2 vss rhigh_w0p35_l20
Xrz3 rz2 rz3 vss rhigh_w0p35_l20
Xrz4 rz3 rz4 vss rhigh_w0p35_l20
Xrz5 rz4 rz5 vss rhigh_w0p35_l20
Xrz6 rz5 rz6 vss rhigh_w0p35_l20
Xrz7 rz6 x1 vss rhigh_w0p35_l20
* rout: probe between the second stage and out; the loop bench breaks the loop here
Xrout o2 out vss rhigh_w0p35_l2
.ends ota

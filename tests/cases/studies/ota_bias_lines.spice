* ota_bias_lines.spice: the OTA's bias lines as the block writes them
.subckt ota vdd vss inp inn out pbias
Xrin inp inp_g vss rhigh_w0p35_l2
Xpair x1 x2 inp_g inn tail ota_pair
Xnload x1 x2 o2 vss ota_nload
Xbias tail o2 pbias vdd ota_bias
Xrout o2 out vss rhigh_w0p35_l2
.ends ota

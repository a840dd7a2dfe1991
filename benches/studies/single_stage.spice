* single_stage.spice: bandgap with single-stage OTAs, a study variant

* Hand-written. It replaces the subcircuits ota and bandgap of the drawn
* netlist; every other subcircuit (arrays, probes, units) stays the drawn
* one. The compensation capacitors and the series resistor are ideal
* elements whose values the study script writes in, so this variant is
* never a signed-off block.

* ---------------------------------------------------------------- ota
* Current-mirror OTA whose output node is the gate line. The tail is one
* core mirror unit (pfet_01v8 8/4 under an lvt cascode on gc). The NMOS
* mirrors are self-cascoded (a 30/1 device over a 15/12 device)
* for output resistance without a bias line; the PMOS mirror is
* cascoded on gc. out rises with inp, as in the drawn two-stage OTA.
.subckt ota vdd vss inp inn out pbias pcasc
xrin   inp   inp_g vss rhigh_w0p35_l2
xpair  x1    x2    inp_g inn tail ota_pair

* tail
xtail  tm    pbias vdd  vdd sky130_fd_pr__pfet_01v8     w=8  l=4
xtailc tail  pcasc tm   vdd sky130_fd_pr__pfet_01v8_lvt w=8  l=1

* NMOS mirrors, diode sides x1 and x2
xda    da    x1    vss  vss sky130_fd_pr__nfet_01v8     w=15 l=12
xdac   x1    x1    da   vss sky130_fd_pr__nfet_01v8     w=30 l=1
xdb    db    x2    vss  vss sky130_fd_pr__nfet_01v8     w=15 l=12
xdbc   x2    x2    db   vss sky130_fd_pr__nfet_01v8     w=30 l=1
xca    ca    x1    vss  vss sky130_fd_pr__nfet_01v8     w=15 l=12
xcac   o2    x1    ca   vss sky130_fd_pr__nfet_01v8     w=30 l=1
xcb    cb    x2    vss  vss sky130_fd_pr__nfet_01v8     w=15 l=12
xcbc   y     x2    cb   vss sky130_fd_pr__nfet_01v8     w=30 l=1

* PMOS mirror, diode side y
xpy    ym    y     vdd  vdd sky130_fd_pr__pfet_01v8     w=4  l=20
xpyc   y     pcasc ym   vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=1
xpo    om    y     vdd  vdd sky130_fd_pr__pfet_01v8     w=4  l=20
xpoc   o2    pcasc om   vdd sky130_fd_pr__pfet_01v8_lvt w=4  l=1

xrout  o2    out   vss rhigh_w0p35_l2
.ends ota

* The drawn input pair's W/L (6) at a sixteenth of its area, for the W
* node's pole alone
.subckt ota_pair_small DA DB INP INN S
xma    DA    INP   S    S   sky130_fd_pr__pfet_01v8_lvt w=24 l=4
xmb    DB    INN   S    S   sky130_fd_pr__pfet_01v8_lvt w=24 l=4
.ends ota_pair_small

* ---------------------------------------------------------------- bandgap
* The drawn block's instances, with each OTA's cascode gate on gc and the
* study's compensation added.
.subckt bandgap vdd vss vref
xq        e1 e8 e2 vss vss pnp_bandgap
xrbias    b e8 e1 b vss bg_rbias
xmcore    e1 b e2 core_ma core_mb core_m3 gc g1 vdd bg_core_mirror
xoa1      vdd vss b e1 g1 g1 gc ota
xoa3      vdd vss v e2 gs g1 gc ota
xms       v gs ms_s vss nfet_w2l2
xrms_0    ms_s vss vss rxhigh_w0p35_l32
xoa2      vdd vss w e1 g4 g1 gc ota
xm47      w vref m4_mid m7_mid gc g4 vdd bg_m4m7
xrratio   w w v vref vss bg_rratio

* cascode bias
xrgc_top_0 vdd gc_top_1 vss rxhigh_w0p35_l32
xrgc_top_1 gc_top_1 gc_top_2 vss rxhigh_w0p35_l32
xrgc_top_2 gc_top_2 gc_top_3 vss rxhigh_w0p35_l32
xrgc_top_3 gc_top_3 gc_top_4 vss rxhigh_w0p35_l32
xrgc_top_4 gc_top_4 gc_top vss rxhigh_w0p35_l32
xmgc       gc gc gc_top vdd pfetlvt_w2l1
xrgc_0     gc gc_1 vss rxhigh_w0p35_l32
xrgc_1     gc_1 gc_2 vss rxhigh_w0p35_l32
xrgc_2     gc_2 gc_3 vss rxhigh_w0p35_l32
xrgc_3     gc_3 gc_4 vss rxhigh_w0p35_l32
xrgc_4     gc_4 vss vss rxhigh_w0p35_l32

* start-up, as drawn
xmup_0      su_1 vss vdd vdd pfet_w1p14_l20
xmup_1      su_2 vss su_1 vdd pfet_w1p14_l20
xmup_2      su_3 vss su_2 vdd pfet_w1p14_l20
xmup_3      su vss su_3 vdd pfet_w1p14_l20
xmsense_1_0 su e1 su_n vss nfet_w2l2
xmsense_1_1 su e1 su_n vss nfet_w2l2
xmsense_8_0 su_n e8 vss vss nfetlvt_w4l1
xmsense_8_1 su_n e8 vss vss nfetlvt_w4l1
xmkick      g1 su vss vss nfet_w2l2

* compensation (ideal, study only)
cg1   vdd g1  {c_g1}
cg4   vdd g4  {c_g4}
cgs   gs_r vss {c_gs}
rgs   gs  gs_r {r_gs}
cw    w   vss {c_w}
cv    v   vss {c_v}
.ends bandgap

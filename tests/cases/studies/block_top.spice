* written by: make views; awk '/^\.subckt (pnp_bandgap|bg_m4m7|bandgap) /,/^\.ends/' build/sky130A/spice/bandgap.spice
.subckt pnp_bandgap E1 E8 E2 B C
XD_0 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_1 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_2 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_3 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_4 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_5 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_6 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_7 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_0 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_8 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_9 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_0 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_1 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_2 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_10 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_11 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_3 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ1_0 C B E1 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_4 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_8 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_12 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_13 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_9 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_5 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_6 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ8_7 C B E8 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_10 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_14 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_15 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_11 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_12 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_13 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_14 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_15 C B E2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_16 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_17 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_18 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_19 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_20 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_21 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_22 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
XD_23 C C C sky130_fd_pr__pnp_05v5_W3p40L3p40
.ends pnp_bandgap
.subckt bg_m4m7 D4 D7 M4 M7 GC G VDD
XD_0_0 D_0_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_0_1 VDD VDD D_0_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_0_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_1_0 D_1_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_1_1 VDD VDD D_1_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_1_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_2_0 D_2_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_2_1 VDD VDD D_2_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_2_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_3_0 D_3_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_3_1 VDD VDD D_3_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_3_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_4_0 D_4_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_4_1 VDD VDD D_4_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_4_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XM4_0_0 M4_0_n G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XM4_0_1 M4 G M4_0_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XM4_0_2 D4 GC M4 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XM7_0_0 M7_0_n G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XM7_0_1 M7 G M7_0_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XM7_0_2 D7 GC M7 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_5_0 D_5_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_5_1 VDD VDD D_5_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_5_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_6_0 D_6_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_6_1 VDD VDD D_6_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_6_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XM7_1_0 M7_1_n G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XM7_1_1 M7 G M7_1_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XM7_1_2 D7 GC M7 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XM4_1_0 M4_1_n G VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XM4_1_1 M4 G M4_1_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XM4_1_2 D4 GC M4 VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_7_0 D_7_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_7_1 VDD VDD D_7_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_7_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_8_0 D_8_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_8_1 VDD VDD D_8_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_8_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_9_0 D_9_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_9_1 VDD VDD D_9_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_9_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_10_0 D_10_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_10_1 VDD VDD D_10_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_10_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
XD_11_0 D_11_n VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_11_1 VDD VDD D_11_n VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=20
XD_11_2 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3.5 l=1
.ends bg_m4m7
.subckt bandgap vdd vss vref
Xq e1 e8 e2 vss vss pnp_bandgap
Xrbias b e8 e1 b vss bg_rbias
Xmcore e1 b e2 core_ma core_mb core_m3 gc g1 vdd bg_core_mirror
Xoa1 vdd vss b e1 g1 g1 ota
Xoa3 vdd vss v e2 gs g1 ota
Xms v gs ms_s vss nfet_w2l2
Xrms_0 ms_s ms_1 vss rxhigh_w0p35_l32
Xrms_1 ms_1 ms_2 vss rxhigh_w0p35_l32
Xrms_2 ms_2 vss vss rxhigh_w0p35_l32
Xoa2 vdd vss w e1 g4 g1 ota
Xm47 w vref m4_mid m7_mid gc g4 vdd bg_m4m7
Xrratio w w v vref vss bg_rratio
Xrgc_top_0 vdd gc_top_1 vss rxhigh_w0p35_l32
Xrgc_top_1 gc_top_1 gc_top_2 vss rxhigh_w0p35_l32
Xrgc_top_2 gc_top_2 gc_top_3 vss rxhigh_w0p35_l32
Xrgc_top_3 gc_top_3 gc_top_4 vss rxhigh_w0p35_l32
Xrgc_top_4 gc_top_4 gc_top vss rxhigh_w0p35_l32
Xmgc gc gc gc_top vdd pfetlvt_w2l1
Xrgc_0 gc gc_1 vss rxhigh_w0p35_l32
Xrgc_1 gc_1 gc_2 vss rxhigh_w0p35_l32
Xrgc_2 gc_2 gc_3 vss rxhigh_w0p35_l32
Xrgc_3 gc_3 gc_4 vss rxhigh_w0p35_l32
Xrgc_4 gc_4 vss vss rxhigh_w0p35_l32
Xmup_0 su_1 vss vdd vdd pfet_w1p14_l20
Xmup_1 su_2 vss su_1 vdd pfet_w1p14_l20
Xmup_2 su_3 vss su_2 vdd pfet_w1p14_l20
Xmup_3 su vss su_3 vdd pfet_w1p14_l20
Xmsense_1_0 su e1 su_n vss nfet_w2l2
Xmsense_1_1 su e1 su_n vss nfet_w2l2
Xmsense_8_0 su_n e8 vss vss nfetlvt_w4l1
Xmsense_8_1 su_n e8 vss vss nfetlvt_w4l1
Xmkick g1 su vss vss nfet_w2l2
.ends bandgap

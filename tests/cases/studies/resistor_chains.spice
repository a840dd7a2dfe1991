* written by: make views; awk '/^\.subckt bg_rratio /,/^\.ends bg_rratio/' build/sky130A/spice/bandgap.spice
.subckt bg_rratio R1 R2A R2B ROUT VSS
XD_0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_1 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_2 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_3 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_4 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_5 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_6 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_7 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_8 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_9 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_10 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_11 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_12 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_13 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_14 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_15 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_16 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_17 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_18 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_19 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_20 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_21 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_0 R1 R1_n1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_1 R1_n2 R1_n1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_2 R1_n2 R1_n3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_3 R1_n4 R1_n3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_4 R1_n4 R1_n5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_5 R1_n6 R1_n5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_6 R1_n6 R1_n7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_7 R1_n8 R1_n7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_0 ROUT ROUT_n1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_1 ROUT_n2 ROUT_n1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_2 ROUT_n2 ROUT_n3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_8 R1_n8 R1_n9 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_9 R1_n10 R1_n9 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_10 R1_n10 R1_n11 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_11 R1_n12 R1_n11 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_12 R1_n12 R1_n13 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_13 R1_n14 R1_n13 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_14 R1_n14 R1_n15 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_15 R1_n16 R1_n15 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_22 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_23 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_16 R1_n16 R1_n17 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_17 R1_n18 R1_n17 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_18 R1_n18 R1_n19 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_19 R1_n20 R1_n19 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_20 R1_n20 R1_n21 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_21 R1_n22 R1_n21 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_3 ROUT_n4 ROUT_n3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_4 ROUT_n4 ROUT_n5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_5 ROUT_n6 ROUT_n5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_6 ROUT_n6 ROUT_n7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_7 ROUT_n8 ROUT_n7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_8 ROUT_n8 ROUT_n9 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_22 R1_n22 R1_n23 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_23 R1_n24 R1_n23 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_24 R1_n24 R1_n25 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_25 R1_n26 R1_n25 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_26 R1_n26 R1_n27 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_27 R1_n28 R1_n27 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_28 R1_n28 R1_n29 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_24 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_25 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_29 R1_n30 R1_n29 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_30 R1_n30 R1_n31 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_31 R1_n32 R1_n31 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_32 R1_n32 R1_n33 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_33 R1_n34 R1_n33 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_34 R1_n34 R1_n35 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_9 ROUT_n10 ROUT_n9 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_10 ROUT_n10 ROUT_n11 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_0 R2A R2_n1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_1 R2_n2 R2_n1 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_2 R2_n2 R2_n3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_11 ROUT_n12 ROUT_n11 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_12 ROUT_n12 ROUT_n13 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_35 R1_n36 R1_n35 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_36 R1_n36 R1_n37 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_37 R1_n38 R1_n37 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_38 R1_n38 R1_n39 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_39 R1_n40 R1_n39 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_40 R1_n40 R1_n41 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_26 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_27 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_41 R1_n42 R1_n41 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_42 R1_n42 R1_n43 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_43 R1_n44 R1_n43 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_44 R1_n44 R1_n45 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_45 R1_n46 R1_n45 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_13 ROUT_n14 ROUT_n13 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_14 ROUT_n14 ROUT_n15 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_3 R2_n4 R2_n3 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_4 R2_n4 R2_n5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_5 R2_n6 R2_n5 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_6 R2_n6 R2_n7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_15 ROUT_n16 ROUT_n15 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_16 ROUT_n16 ROUT_n17 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_17 ROUT_n18 ROUT_n17 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_46 R1_n46 R1_n47 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_47 R1_n48 R1_n47 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_48 R1_n48 R1_n49 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_49 R1_n50 R1_n49 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_50 R1_n50 R1_n51 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_28 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_29 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_51 R1_n52 R1_n51 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_52 R1_n52 R1_n53 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_53 R1_n54 R1_n53 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_54 R1_n54 R1_n55 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_55 R1_n56 R1_n55 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_18 ROUT_n18 ROUT_n19 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_19 ROUT_n20 ROUT_n19 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_7 R2_n8 R2_n7 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_8 R2_n8 R2_n9 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_20 ROUT_n20 ROUT_n21 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_9 R2_n10 R2_n9 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_10 R2_n10 R2_n11 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_21 ROUT_n22 ROUT_n21 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_22 ROUT_n22 ROUT_n23 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_56 R1_n56 R1_n57 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_57 R1_n58 R1_n57 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_58 R1_n58 R1_n59 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_59 R1_n60 R1_n59 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_60 R1_n60 R1_n61 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_30 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_31 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_61 R1_n62 R1_n61 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_62 R1_n62 R1_n63 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_63 R1_n64 R1_n63 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_64 R1_n64 R1_n65 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_65 R1_n66 R1_n65 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_23 ROUT_n24 ROUT_n23 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_24 ROUT_n24 ROUT_n25 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_25 ROUT_n26 ROUT_n25 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_11 R2_n12 R2_n11 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_12 R2_n12 R2_n13 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_13 R2_n14 R2_n13 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_14 R2_n14 R2_n15 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_26 ROUT_n26 ROUT_n27 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_27 ROUT_n28 ROUT_n27 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_66 R1_n66 R1_n67 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_67 R1_n68 R1_n67 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_68 R1_n68 R1_n69 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_69 R1_n70 R1_n69 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_70 R1_n70 R1_n71 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_32 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_33 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_71 R1_n72 R1_n71 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_72 R1_n72 R1_n73 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_73 R1_n74 R1_n73 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_74 R1_n74 R1_n75 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_75 R1_n76 R1_n75 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_76 R1_n76 R1_n77 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_28 ROUT_n28 ROUT_n29 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_29 ROUT_n30 ROUT_n29 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_15 R2_n16 R2_n15 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_16 R2_n16 R2_n17 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR2_17 R2B R2_n17 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_30 ROUT_n30 ROUT_n31 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_31 ROUT_n32 ROUT_n31 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_77 R1_n78 R1_n77 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_78 R1_n78 R1_n79 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_79 R1_n80 R1_n79 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_80 R1_n80 R1_n81 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_81 R1_n82 R1_n81 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_82 R1_n82 R1_n83 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_34 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_35 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_83 R1_n84 R1_n83 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_84 R1_n84 R1_n85 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_85 R1_n86 R1_n85 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_86 R1_n86 R1_n87 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_87 R1_n88 R1_n87 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_88 R1_n88 R1_n89 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_89 R1_n90 R1_n89 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_32 ROUT_n32 ROUT_n33 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_33 ROUT_n34 ROUT_n33 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_34 ROUT_n34 ROUT_n35 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_35 ROUT_n36 ROUT_n35 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_36 ROUT_n36 ROUT_n37 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_37 ROUT_n38 ROUT_n37 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_90 R1_n90 R1_n91 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_91 R1_n92 R1_n91 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_92 R1_n92 R1_n93 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_93 R1_n94 R1_n93 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_94 R1_n94 R1_n95 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_95 R1_n96 R1_n95 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_36 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_37 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_96 R1_n96 R1_n97 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_97 R1_n98 R1_n97 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_98 R1_n98 R1_n99 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_99 R1_n100 R1_n99 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_100 R1_n100 R1_n101 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_101 R1_n102 R1_n101 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_102 R1_n102 R1_n103 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_103 R1_n104 R1_n103 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_38 ROUT_n38 ROUT_n39 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_39 ROUT_n40 ROUT_n39 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XROUT_40 ROUT_n40 VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_104 R1_n104 R1_n105 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_105 R1_n106 R1_n105 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_106 R1_n106 R1_n107 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_107 R1_n108 R1_n107 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_108 R1_n108 R1_n109 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_109 R1_n110 R1_n109 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_110 R1_n110 R1_n111 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XR1_111 VSS R1_n111 VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_38 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_39 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_40 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_41 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_42 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_43 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_44 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_45 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_46 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_47 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_48 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_49 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_50 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_51 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_52 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_53 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_54 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_55 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_56 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_57 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_58 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
XD_59 VSS VSS VSS sky130_fd_pr__res_xhigh_po_2p85 l=13.57
.ends bg_rratio

* resistor_chains.spice: two chains as the block writes them
.subckt bg_rout ROUT VSS
XROUT_0 ROUT ROUT_n1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=30.68
XROUT_1 ROUT_n2 ROUT_n1 VSS sky130_fd_pr__res_xhigh_po_5p73 l=30.68
XD_0 VSS VSS VSS sky130_fd_pr__res_xhigh_po_5p73 l=30.68
.ends bg_rout
.subckt bg_rbias RBA RBB VSS
XRBA_0 RBA RBA_n1 VSS sky130_fd_pr__res_high_po_0p35 l=28.14
XRBB_0 RBB RBB_n1 VSS sky130_fd_pr__res_high_po_0p35 l=28.14
.ends bg_rbias

* nested.spice: two levels, a continuation line and a kit device
.subckt leaf a b
XU a b vss sky130_fd_pr__res_high_po_0p35 l=2
.ends leaf

.subckt mid p q
Xl1 p inner leaf
Xl2 inner q leaf
C1 inner 0 1p
.ends mid

.subckt top in out
Xm in out
+ mid
.ends top

* npn_bandgap_ratio.sp: emitter current ratios of the bandgap npn array at equal VBE

* ---------------------------------------------------------------- bias
* Base, collector and substrate grounded, the three emitters pulled 0.7 V
* below them by one source through 0 V current probes, so Q1, Q8 and Q2
* see exactly the same VBE.
.param vbe = 0.7

xdut e1 e8 e2 b c s npn_bandgap
ve  ve 0  dc {-vbe}
ve1 e1 ve dc 0
ve8 e8 ve dc 0
ve2 e2 ve dc 0
vb  b  0  dc 0
vc  c  0  dc 0
vs  s  0  dc 0

* ---------------------------------------------------------------- figures
.control
op
let q8_ratio = i(ve8) / i(ve1)
let q2_ratio = i(ve2) / i(ve1)
echo "q8_ratio = $&q8_ratio"
echo "q2_ratio = $&q2_ratio"
.endc

.end

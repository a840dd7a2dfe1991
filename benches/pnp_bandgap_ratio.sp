* pnp_bandgap_ratio.sp: emitter current ratios of the bandgap pnp array at equal VEB

* ---------------------------------------------------------------- bias
* Bases and collectors grounded, the three emitters driven from one source
* value, so Q1, Q8 and Q2 see exactly the same VEB.
.param veb = 0.65

xdut e1 e8 e2 b c pnp_bandgap
ve1 e1 0 dc {veb}
ve8 e8 0 dc {veb}
ve2 e2 0 dc {veb}
vb  b  0 dc 0
vc  c  0 dc 0

* ---------------------------------------------------------------- figures
.control
op
let q8_ratio = i(ve8) / i(ve1)
let q2_ratio = i(ve2) / i(ve1)
echo "q8_ratio = $&q8_ratio"
echo "q2_ratio = $&q2_ratio"
.endc

.end

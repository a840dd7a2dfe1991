* ratio.sp: emitter current ratio of the 1:8 pnp array at equal VEB

* ---------------------------------------------------------------- bias
* Base and collector grounded, both emitters driven from one source
* value, so Q8 and Q1 see exactly the same VEB.
.param veb = 0.65

xdut e1 e8 b c pnp_1x8
ve1 e1 0 dc {veb}
ve8 e8 0 dc {veb}
vb  b  0 dc 0
vc  c  0 dc 0

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(ve8) / i(ve1)
let ie1   = -1e6 * i(ve1)
echo "current_ratio = $&ratio"
echo "ie1_ua = $&ie1"
.endc

.end

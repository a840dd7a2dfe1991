* npn_ratio.sp: emitter current ratio of the 1:8 npn array at equal VBE

* ---------------------------------------------------------------- bias
* Base, collector and substrate grounded, both emitters pulled 0.7 V
* below them by one source through 0 V current probes, so Q8 and Q1 see
* exactly the same VBE.
.param vbe = 0.7

xdut e1 e8 b c s npn_1x8
ve  ve 0  dc {-vbe}
ve1 e1 ve dc 0
ve8 e8 ve dc 0
vb  b  0  dc 0
vc  c  0  dc 0
vs  s  0  dc 0

* ---------------------------------------------------------------- figures
.control
op
let ratio = i(ve8) / i(ve1)
let ie1   = 1e6 * i(ve1)
echo "current_ratio = $&ratio"
echo "ie1_ua = $&ie1"
.endc

.end

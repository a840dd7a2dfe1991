* res_ratio.sp: resistance of the two series chains of res_ratio

* ---------------------------------------------------------------- bias
* Each chain carries {vdd} from its first to its last strip, the body on
* ground, so the source currents give the two resistances.
xdut ra1 0 rb1 0 0 res_ratio
vra ra1 0 dc {vdd}
vrb rb1 0 dc {vdd}

* ---------------------------------------------------------------- figures
.control
op
let ra_kohm = -v(ra1) / i(vra) / 1e3
let rb_kohm = -v(rb1) / i(vrb) / 1e3
let ratio   = rb_kohm / ra_kohm
echo "ra_kohm = $&ra_kohm"
echo "rb_kohm = $&rb_kohm"
echo "res_ratio = $&ratio"
.endc

.end

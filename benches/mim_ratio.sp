* mim_ratio.sp: capacitance of the two MIM capacitors of mim_array

* ---------------------------------------------------------------- drive
* Each top plate is driven by its own 1 V AC source with the bottom plate
* and the other top plate at AC ground, so the source current at 1 MHz is
* j 2 pi f C of that capacitor, its wiring included. A new ac run opens a
* new plot, so the first figure is kept in a variable.
xdut ca cb bot vss mim_array
vca  ca  0 dc 0 ac 1
vcb  cb  0 dc 0 ac 0
vbot bot 0 dc 0
vss  vss 0 dc 0

* ---------------------------------------------------------------- figures
.control
ac lin 1 1meg 1meg
let ca_ff = 1e15 * mag(i(vca)) / (2 * pi * 1e6)
echo "ca_ff = $&ca_ff"
set ca_value = $&ca_ff
alter vca ac = 0
alter vcb ac = 1
ac lin 1 1meg 1meg
let cb_ff = 1e15 * mag(i(vcb)) / (2 * pi * 1e6)
let ratio = cb_ff / $ca_value
echo "cb_ff = $&cb_ff"
echo "cap_ratio = $&ratio"
.endc

.end

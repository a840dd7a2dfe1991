==============================
Bandgap on sky130A: schematic
==============================

1 Design
========

The sky130A bandgap is the block ``bandgap`` (ports ``vdd vss vref``),
described in ``designs/bandgap/sky130A/bandgap.toml`` and written into
``build/sky130A/spice/bandgap.spice`` by ``arolay block`` (``make views``).
Every instance is a unit of the kit table or an array of the catalogue
``designs/primitives/sky130A.toml``, and every one of them is signed off in
``prims_sky130``. The three OTAs are the sub-block
``designs/bandgap/sky130A/ota.toml``, whose own figures are in
the datasheet Bandgap OTA, sky130A. The block has no layout yet.

The instances and their sizes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Instance
     - Cell
     - Content
   * - q
     - pnp_bandgap
     - Q1, Q8 and Q2 at 1, 8 and 16 units of pnp_05v5 W3p40L3p40
   * - rbias
     - bg_rbias
     - RP (2 units) and two RB (30 units each) of res_high_po, 0.35 x
       28.14 um units of 29.3 kOhm at 50 C
   * - mcore
     - bg_core_mirror
     - the two core branches (IB) and the Q2 copy M3 at 2/3 of IB, 6:6:4
       cascoded units (pfet_01v8 4/2 under pfet_01v8_lvt 4/1)
   * - m56, m47
     - bg_m5m6, bg_m4m7
     - M5:M6 = 4:16 and M4:M7 = 8:8 of the same cascoded unit
   * - rratio, rout
     - bg_rratio, bg_rout
     - R1 (14 units) and R2' (65 units) in one array, and ROUT (37 units)
       apart, of res_xhigh_po 5.73 x 30.68 um units of 10.84 kOhm
   * - oa1, oa2, oa3
     - ota
     - two-stage OTA, pfet_01v8_lvt input pair of 24 units a side, nfet
       2 x 8 um load, 42 x 0.98 pF Miller capacitor, biased from the core
       gate line g1
   * - rgc, mgc
     - rxhigh_w0p35_l32, pfetlvt_w2l1
     - the cascode gate gc, one resistor drop and one pfet_01v8_lvt VSG
       below vdd
   * - mup, msense, mkick
     - pfet_w1p14_l20, nfet_w2l2 (on e1), nfetlvt_w4l1 (on e8), nfet_w2l2
     - core start-up: a weak pull-up holds su high until Q1 and Q8
       conduct, and su pulls the core gate line g1 down through mkick
   * - mup5, msense5, mkick5
     - pfet_w1p14_l20, nfetlvt_w4l1, nfet_w2l2
     - VBE2 loop start-up: su5 stays high until v rises past the sensors
       (M5 carries current), and su5 pulls g5 down through mkick5

Two choices depart from ``designs/bandgap/sky130A/sizing.toml``. The sizing
asks for R2' / R1 = 4.643, and 65 / 14 gives it to 0.01%, whereas a common
unit for all three ratio resistors would leave a 0.37% error in R1 and about
44 ppm/C of first-order slope. ROUT then takes 37 units (401.2 kOhm against
400 kOhm) in an array of its own, because a point-symmetric array holds at
most one odd count. RB is 30 units (879 kOhm against 870.5 kOhm). The
mirrors are far smaller than the sizing's mismatch allocation (section 3).

2 DC figures
============

The figures below come from
``signoff sim signoff/bandgap_sky130.toml tc --schematic --samples 0`` at
commit e262fb0 (``benches/tc.sp``: ``.dc temp 0 100 2`` at reltol 1e-4,
VREF loaded by 1 pF).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold_low
     - ff_hot_high
   * - vref_mv (50 C)
     - 401.67
     - 402.34
     - 401.04
   * - tc_ppm (0 to 100 C)
     - 3.32
     - 2.69
     - 4.51
   * - idd_ua (largest)
     - 14.67
     - 12.69
     - 17.39

The limits are 384 to 416 mV, 25 ppm/C and 25 uA, so each row holds with
more than 30% margin at every corner, and the stretch row tc_stretch
(10 ppm/C) holds too. At the default reltol of 1e-3 the same sweeps gave
6.3 ppm/C at ff_hot_high, and the runs of commit eec9168 gave 10.6 to
12.6 ppm/C. Each operating point then carried a few tenths of a mV of
error, which is why tc.sp sets reltol 1e-4.

The OTA outputs of the same runs (design review R1) are listed below at
0 and 100 C. The output range of the OTA is given in the datasheet Bandgap OTA, sky130A,
and no OTA leaves it.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - OA1 out (V), 0 / 100 C
     - OA2 out (V), 0 / 100 C
     - OA3 out (V), 0 / 100 C
   * - tt
     - 0.721 / 0.893
     - 0.766 / 0.951
     - 0.731 / 0.934
   * - ss_cold_low
     - 0.534 / 0.708
     - 0.581 / 0.768
     - 0.547 / 0.751
   * - ff_hot_high
     - 0.906 / 1.076
     - 0.949 / 1.132
     - 0.914 / 1.115

Every input difference of those runs lies within 42 uV (OA3 at
ff_hot_high and 100 C). The tc_ppm of the bench is compared with the sweep
by hand in tests/test_tc_bench.py, on a stand-in cell whose VREF follows a
resistor with a known tc1.

3 Mismatch
==========

A 40-sample Monte Carlo at tt (the mc_sigma row of
``signoff run signoff/bandgap_sky130.toml`` at commit e262fb0) gave 37
samples: VREF from 324.0 to 472.1 mV, mean 403.0 mV and sigma 30.1 mV
(7.5%). The limit is 1% (4 mV), so the row misses by a factor of 7.5 and
stays in ``signoff/pending`` with this figure. Samples 21, 23 and 36 did
not finish: their sweeps fall back to gmin stepping at every point and ran
past 25 minutes, so the tc bench now stops a run after 12 minutes and the
sample counts as failed. In the ``.ci/run`` of commit 61a87fa, 11 of the
40 runs gave no value (ngspice stopped with an out-of-range error in the
res_xhigh_po expression during gmin stepping, or a run reached 12 minutes),
so that run did not measure the row. At commit eec9168, before the OTA was resized, the
same run gave 24.5 mV over 39 samples. The OTA offset sigma doubled with
the resize (0.644 mV, the datasheet Bandgap OTA, sky130A). With the gains below, the three
OTAs account for about 2.3 mV, so the mirrors carry most of the spread.

The sensitivity run below (design review R7) gives the gain of each source
from an operating point at tt and 50 C, with +1% on each resistor and +1 mV
on each OTA through its input probe. It comes from
``python benches/studies/bandgap_sky130.py r7 --run build/studies3`` on the
schematic of commit e262fb0. The sizing's gains are given beside it.

.. list-table::
   :header-rows: 1
   :widths: 30 20 25 25

   * - Source
     - Change
     - VREF change (mV)
     - Sizing gain
   * - R1
     - +1%
     - -16.57
     - -16.73
   * - R2'
     - +1%
     - +12.60
     - +12.73
   * - ROUT
     - +1%
     - +4.00
     - +4.00
   * - RP
     - +1%
     - -0.35
     -
   * - RB
     - +1%
     - +0.26
     -
   * - OA1 offset
     - +1 mV
     - -0.69
     - 0.61 (magnitude)
   * - OA2 offset
     - +1 mV
     - -2.65
     - 2.63 (magnitude)
   * - OA3 offset
     - +1 mV
     - +2.28
     - 2.27 (magnitude)

The gains agree with the sizing to 1.1%, except the OA1 offset gain, which
is 13% above the sizing's. The Monte Carlo spread comes from the current
mirrors, whose area is a small part of the sizing's 29,413 um2. The M5/M6
copy moves VREF by 12.7 mV for 1% of error. The bandgap's M5 and M6 have
4 and 16 units of 8 um2 of gate, and the sizing asks for 12,900 um2 of
gate there. Larger units broke the LU.3 rule of the arrays, because the
tiler draws no taps inside an array, so every p+ diffusion must lie within
15 um of the ring. This is the first thing to mend.

4 Studies
=========

Each study is one command of ``benches/studies/bandgap_sky130.py`` on
``build/sky130A/spice/bandgap.spice`` of commit e262fb0, with its runs in
``build/studies3/``. It edits a copy of the netlist for the bench only, and
every deck sets reltol to 1e-4 as the sign-off does.

The study of design review T1 reruns the tc bench with the res_xhigh_po
model's own tc1 and tc2 on a resistor body that ngspice keeps
(``python benches/studies/bandgap_sky130.py t1 --run build/studies3``). The
model's coefficients lower tc_ppm by 0.44 to 0.46 ppm/C and VREF by 0.05 mV
at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - tc_ppm plain
     - tc_ppm with tc1, tc2
     - VREF change (mV)
   * - tt
     - 3.32
     - 2.88
     - -0.05
   * - ss_cold_low
     - 2.69
     - 2.23
     - -0.05
   * - ff_hot_high
     - 4.51
     - 4.06
     - -0.05

The study of design review R2 replaces M6 by an ideal copy of four times
the M5 current and M7 by an ideal copy of the M4 current
(``python benches/studies/bandgap_sky130.py r2 --run build/studies3``). The
difference stays below the 3 ppm/C that R2 allows at every corner.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Corner
     - tc_ppm real
     - tc_ppm ideal M6, M7
     - Difference
   * - tt
     - 3.32
     - 1.27
     - 2.05
   * - ss_cold_low
     - 2.69
     - 1.34
     - 1.35
   * - ff_hot_high
     - 4.51
     - 2.82
     - 1.68

The study of design review R6 and T2 measures each bias current through a
0 V source at tt and fits its exponent m from 0 and 100 C
(``python benches/studies/bandgap_sky130.py r6 --run build/studies3``). The
sizing fitted m1 = 0.828 and m2 = -0.001 from its own ideal core.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Current
     - 0 C (uA)
     - 50 C (uA)
     - 100 C (uA)
     - m
   * - IPTAT (Q1)
     - 0.8658
     - 1.0000
     - 1.1219
     - 0.8307
   * - IB (MA drain)
     - 1.7135
     - 1.7223
     - 1.7174
     - 0.0073
   * - Q2 (M3)
     - 1.1424
     - 1.1483
     - 1.1450
     - 0.0073

The supply current of design review R3 is compared in
tests/test_bandgap_budget.py. The sizing's budget at 0 C of ff_hot_high is
17.81 uA. The schematic's largest idd_ua at ff_hot_high is 17.39 uA
(``signoff sim signoff/bandgap_sky130.toml tc --schematic --samples 0
--corner ff_hot_high`` at commit e262fb0), 2.4% below the budget, and the
test records that figure.

5 Loops
=======

The block has three feedback loops, each closed by its own OTA: the core
loop (OA1, gate line g1), the VBE1 loop (OA2, g4) and the VBE2 loop (OA3,
g5). Each OTA output reaches its gate line through a probe resistor
(res_high_po 0.35 x 2 um). The loop bench ``benches/loop.py`` flattens the
netlist, finds the output probes (a probe-sized resistor between a net of
the top cell and a MOS drain), and replaces each with a Tian probe (a 0 V
source with its plus side on the gate line and a current source into the
gate line). It runs two AC analyses per loop from 0.1 Hz to 1 GHz, 20
points a decade, and prints pm_deg, the least margin over the unity-gain
crossings, and ugf_khz for each loop. It exits with an error unless it
finds exactly three probes, and tests/test_loop_bench.py removes one probe
and sees it fail.

The figures below come from the loop bench of
``signoff run signoff/bandgap_sky130.toml`` at commit e262fb0. The limit is
55 deg on every loop.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Loop (deg, kHz)
     - tt
     - ss_cold_low
     - ff_hot_high
   * - core (g1)
     - 137.1, 14.7
     - 143.5, 17.2
     - 133.8, 14.4
   * - VBE1 (g4)
     - 93.0, 18.3
     - 101.3, 19.9
     - 87.2, 18.6
   * - VBE2 (g5)
     - 70.4, 66.4
     - 73.1, 105.9
     - 63.1, 51.3

The VBE2 loop is the hardest. Beyond the OTA it has the gain of M5 into
R2', which is VBE2 / (n VT), about 19 dB, because M5 runs in weak
inversion, and node v has a pole of its own from R2' and the gate of
OA3's input pair. With the first OTA (48 pair units a side, nfet 4 x 20 um
load, 14 Miller units) this loop had -20.6 deg at tt and the VBE1 loop
41.5 deg. The OTA was resized as the datasheet Bandgap OTA, sky130A describes. The load
mirror and MC moved to the 2 x 8 um unit, whose smaller gate at the
first-stage output raises the OTA's second pole. The pair was halved, which
lowers the capacitance at v and w, and the Miller capacitor grew to
42 units. Variants run on the way, each on a flattened copy at tt, are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 64 12 12 12

   * - Variant
     - g1 (deg)
     - g4 (deg)
     - g5 (deg)
   * - first OTA
     - 129.1
     - 41.5
     - -20.6
   * - 28 Miller units
     - 129.0
     - 66.8
     - 7.5
   * - MC of 8 units at 8 times the mirror's density, 28 Miller units, 4
       second-stage units (tc then reached 35 ppm/C from the OTAs'
       systematic offset)
     - 114.7
     - 90.5
     - 53.0
   * - nfet 2 x 8 um load, 28 Miller units, pair of 24
     - 135.6
     - 89.5
     - 54.6
   * - nfet 2 x 8 um load, 42 Miller units, pair of 24 (built)
     - 137.1
     - 93.0
     - 70.9

One margin is computed a second way by
``python benches/studies/loop_step.py --loop g5 --corner tt``. It breaks the
same loop at the same probe with a 1 TH inductor, closed for DC, and drives
the gate line through 1 F (the loss of the gate line's loading of the OTA
is the only approximation), and it also fits a second-order loop to the
overshoot of a 1 mV step applied through OA3's input probe. At commit
459dad2 it gave 70.38 deg by the Tian probe, 72.21 deg by the inductor
break and 74.37 deg from a 0.041% overshoot. tests/test_loop_bench.py
requires the first two to agree within 5 deg on every run. The step is
nearly free of overshoot, so its second-order fit is only a rough check.

6 Start-up
==========

6.1 Start-up paths
------------------

The core loop has two zero-current states: the gate line g1 at VDD with no
current, and the RB state, in which IB flows only in the two RB resistors,
both OA1 inputs sit at IB RB below VBE, and Q1 and Q8 are off. A weak
pull-up (four pfet_01v8 1.14 x 20 um in series, about 0.3 uA) holds su high
until the series sensors on e1 and e8 conduct, and su turns on mkick, which
pulls g1 down. The sensor on e1 is a regular-threshold nfet_01v8, and the
one on e8 a low-threshold nfet_01v8_lvt, because e8 falls to about 0.47 V
at 100 C. With two low-threshold sensors, sample 23 of the Monte Carlo held
the RB state at 0 C (e1 at 0.44 V, su at 0.56 V, VREF at 0 V). With two
regular-threshold sensors, su did not fall far enough at 100 C and tc_ppm
rose to 730 ppm/C at ff_hot_high.

The VBE2 loop has its own zero-current state: M5 off with v at 0 V, which an
adverse OA3 offset holds even with the core running. A second pull-up holds
su5 high until v rises past two low-threshold sensors, that is until M5
carries current, and su5 turns on mkick5, which pulls g5 down.

6.2 Figures
-----------

``benches/startup.py`` flattens the netlist and runs each case as its own
transient, with a window of 100 us after the end of the supply ramp.
settle_us is the last time VREF lies outside 1% of its value at the end of
the window, less the end of the ramp, and is the window length (100 us)
where that value lies outside 384 to 416 mV. The cases are listed below.

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Case
     - Start
   * - ramp_1us, ramp_1ms
     - VDD ramps from 0 V in 1 us or 1 ms, from zero state (uic)
   * - core_zero
     - g1 (both ends of its probe) held at VDD through the operating point
       and released at t = 0
   * - core_rb_plus, core_rb_minus
     - e1, b and e8 held at 0.3 V and g1 where the core mirror carries
       0.3 V / RB, OA1 at +3 and -3 sigma through its input probe
   * - vbe2_zero_plus, vbe2_zero_minus
     - g5 held at VDD with the other nets set to their running values,
       OA3 at +3 and -3 sigma

Sigma is the OTA's offset sigma of 0.644 mV (Bandgap OTA, sky130A, 40
samples), so 3 sigma is 1.93 mV. The offset raises the gate of inp above
its net. The figures below come from
``signoff sim signoff/bandgap_sky130.toml startup --schematic --corner C``
at commit 034e6f6. The limit is 50 us.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - settle_us (final VREF, mV)
     - tt
     - ss_cold_low
     - ff_hot_high
   * - ramp_1us
     - 71.80 (403.5)
     - 62.57 (402.9)
     - 66.00 (402.1)
   * - ramp_1ms
     - 39.31 (402.2)
     - 8.58 (402.8)
     - 29.71 (401.2)
   * - core_zero
     - 100.00 (1780.4)
     - 100.00 (634.4)
     - 100.00 (1957.9)
   * - core_rb_plus
     - 100.00 (0.0)
     - 100.00 (0.0)
     - 100.00 (0.0)
   * - core_rb_minus
     - 100.00 (0.0)
     - 100.00 (0.0)
     - 100.00 (0.0)
   * - vbe2_zero_plus
     - 100.00 (712.1)
     - 100.00 (1604.7)
     - 100.00 (532.8)
   * - vbe2_zero_minus
     - 100.00 (1791.9)
     - 100.00 (980.3)
     - 100.00 (546.7)

ramp_1ms meets the row at every corner. Every other case misses: the fast
ramp by 12 to 22 us, and every zero-state case by the whole window, because
VREF at its end lies outside 384 to 416 mV.

6.3 Why the cases miss
----------------------

Every case that misses is limited by the OTA's slew rate. The rate is the
tail current over the Miller capacitor, 0.21 uA over 41 pF, and comes to
3.3 to 5.2 mV/us at the block's own bias (Bandgap OTA, sky130A), so a gate
line that must move by 1 V takes 200 to 300 us. The fast ramp settles in
63 to 72 us because the OA2 and OA3 outputs start at 0 V under uic and must
rise to their running values, and VREF needs g4 within 0.3 mV of its final
value. In core_zero the OTAs have no bias while g1 is held at VDD, so OA2
and OA3 outputs start near 0 V and VREF sits at VDD. In the RB cases OA2's
output starts at VDD and VREF stays near 0 V. In the VBE2 cases mkick5
pulls g5 down within microseconds, v overshoots, and OA3 must pull g5 back.
The design review R8 study (``python benches/studies/startup_r8.py``,
commit 8cbe0cb) runs ramp_1us at ss_cold_low with M5 and M6 at the sizing's
12,900 um2 of gate: settle_us is the window (100 us) and g5 needs 94 us,
against 62.6 us and 14.7 us as drawn.

These changes were run on flattened copies and did not meet the row. Each
is recorded here with what it showed.

.. list-table::
   :header-rows: 1
   :widths: 48 52

   * - Change
     - Result at tt
   * - mkick and mkick5 as source followers into the first-stage output of
       OA1 and OA3, so the kick acts through the OTA's own second stage
     - core_zero still held VREF at VDD for 100 us; the core crept in the
       RB state after the kick let go
   * - 14 Miller units in OA1 and OA2, 42 in OA3
     - margins held (g4 72 deg), but in the fast ramp g4 ran to VDD while
       g5 was slow and VREF was still 0 V at 70 us
   * - g1, g4 and g5 switched to a diode replica of the core mirror while
       su is high
     - the OTAs' second stages overpower the switches; VREF never settled
   * - the pair's n-well on VDD instead of its common source, to take its
       well capacitance off the tail
     - core_zero unchanged, ramp_1us 73.2 us

The fault startup_removed deletes mkick. Because the design misses the
startup row already, the fault's failure does not show that the start-up
device is needed. The operating points of the bench startup_dc (the same
script with ``--dc``) set each zero state by nodeset without mkick and
print 1 where the state holds and 0 where it does not. At every corner
each of them reached the running state only by gmin stepping, which
discards the nodeset, so each prints -1 (undecided) and shows nothing
(``signoff sim signoff/bandgap_sky130.toml startup_dc --schematic`` at
commit 8cbe0cb, where the figure still read 0).

7 PSRR and noise
================

The supply rejection and the output noise of VREF are measured on the
schematic by ``benches/psrr.sp`` (``.ac`` with 1 V of AC on VDD, rejection
= -20 log10 of VREF over VDD) and ``benches/noise.sp`` (``.noise`` at VREF
with VDD as the input source). Both start from the nodesets of the tc
bench and stop with an error unless VREF at the operating point lies in
384 to 416 mV, so a zero-current state never gives a figure.

The figures below come from the psrr and noise benches of
``signoff run signoff/bandgap_sky130.toml`` at commit e262fb0.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold_low
     - ff_hot_high
   * - VREF at the operating point (mV)
     - 401.67
     - 402.40
     - 400.94
   * - psrr_dc_db (at 0.01 Hz)
     - 80.16
     - 68.11
     - 84.28
   * - psrr_1k_db
     - 16.97
     - 15.29
     - 19.01
   * - psrr_100k_db
     - -7.57
     - 3.92
     - -11.41
   * - noise_uv (RMS, 0.1 to 10 Hz)
     - 147.59
     - 178.42
     - 118.75
   * - noise_nv_rthz (at 1 kHz)
     - 2442.4
     - 2871.0
     - 2053.4

The stretch row psrr (at least 45 dB at 1 kHz) misses at every corner by
26 to 30 dB. At commit b1f0cee, before the OTA was resized, it was 25.0 to
28.9 dB. The slower OTAs lose loop gain at 1 kHz, and at 100 kHz VREF moves
by up to 3.7 times the supply ripple at tt and ff_hot_high. The rows noise_lf and noise_density
carry no limit.

The density at 1 kHz is computed a second time by
``benches/studies/noise_check.py``. Every kit device of the flattened
block is copied alone and held at its own operating point by ideal
sources, and ngspice gives the noise current into its drain (into its
emitter for a BJT). An AC current between the same two nets of the block
gives the transfer to VREF. The devices that hold 99% of the noise power
in ngspice's own summary of the block are added in power. Both
computations use the kit's noise models, so the check does not test
those. tests/test_noise_check.py runs it at tt and requires agreement
within 10%. The results of
``python benches/studies/noise_check.py --corner CORNER`` at commit
e262fb0 are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Second computation (nV/rtHz)
     - noise_nv_rthz (nV/rtHz)
     - Ratio
   * - tt
     - 2430.7
     - 2442.5
     - 0.995
   * - ss_cold_low
     - 2859.5
     - 2871.0
     - 0.996
   * - ff_hot_high
     - 2043.9
     - 2053.5
     - 0.995

The largest contributions of that run at tt are listed below. Each is the
square root of the unit count times the noise of one unit times its
transfer. The cascode devices above the pfet_01v8 units add little. The table is of commit b1f0cee, before the OTA was
resized. At e262fb0 the M5, M6, M4 and M7 rows are within 0.3% of it, and
the OA2 and OA3 loads come to 437 to 440 and 376 to 379 nV/rtHz. For M5 that is 2 x 592.1 fA/rtHz x 1.601 MOhm = 1896 nV/rtHz.
Every row equals ngspice's summary figure for the same devices to within
0.1 nV/rtHz.

.. list-table::
   :header-rows: 1
   :widths: 28 10 18 16 16 12

   * - Devices
     - Units
     - Noise of one unit (fA/rtHz)
     - Transfer (MOhm)
     - At VREF (nV/rtHz)
     - Share of power
   * - M5, its pfet_01v8 4/2 devices
     - 4
     - 592.1
     - 1.601
     - 1896.2
     - 63.3%
   * - M6, its pfet_01v8 4/2 devices
     - 16
     - 592.1
     - 0.400
     - 947.9
     - 15.8%
   * - M4, its pfet_01v8 4/2 devices
     - 8
     - 407.4
     - 0.400
     - 461.3
     - 3.7%
   * - M7, its pfet_01v8 4/2 devices
     - 8
     - 407.5
     - 0.400
     - 461.3
     - 3.7%
   * - Q1 (emitter)
     - 1
     - 4344.9
     - 0.091
     - 394.5
     - 2.7%
   * - OA2 load, each side
     - 8
     - 89.2
     - 1.33
     - 336.3 and 333.9
     - 4.0%

The M5/M6 mirror of the VBE2 loop carries 79% of the noise power at
1 kHz.

8 Open items
============

These items of the schematic are not met or not built, and each stands in
``signoff/pending``:

- mc_sigma misses (7.5% against 1%), section 3.
- startup misses in most cases, section 6. The OTAs slew their gate lines
  at 3.3 to 5.2 mV/us, and the core's RB state (design review S1) ends
  with VREF at 0 V.
- psrr misses (15.3 to 19.0 dB against 45 dB at 1 kHz), section 7.
- The block has no layout, so every binding row is open on the layout.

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
doc/ota_sky130.rst. The block has no layout yet.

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
     - two-stage OTA, pfet_01v8_lvt input pair, biased from the core gate
       line g1
   * - rgc, mgc
     - rxhigh_w0p35_l32, pfetlvt_w2l1
     - the cascode gate gc, one resistor drop and one pfet_01v8_lvt VSG
       below vdd
   * - mup, msense, mkick
     - pfet_w1p14_l20, nfetlvt_w4l1, nfet_w2l2
     - start-up: a weak pull-up holds su high until Q1 and Q8 conduct,
       and su pulls the core gate line down through the kick device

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
commit eec9168 (``benches/tc.sp``: ``.dc temp 0 100 2``, VREF loaded by
1 pF). The last column is the same run at the ff_hot_high corner with the
supply at 1.62 V (``--corner ff_hot_high --at vdd=1.62``).

.. list-table::
   :header-rows: 1
   :widths: 28 12 18 18 24

   * - Figure
     - tt
     - ss_cold_low
     - ff_hot_high
     - ff, 1.62 V
   * - vref_mv (50 C)
     - 401.54
     - 402.25
     - 400.87
     - 400.91
   * - tc_ppm (0 to 100 C)
     - 12.13
     - 10.57
     - 12.57
     - 13.10
   * - idd_ua (largest)
     - 14.37
     - 12.52
     - 16.92
     - 16.37

The limits are 384 to 416 mV, 25 ppm/C and 25 uA, so each row holds with
more than 20% margin at every corner. The stretch row tc_stretch (10 ppm/C)
misses at every corner.

The OTA outputs and input differences (design review R1) are listed below
for the same runs, at 0 and 100 C. The output range of the OTA is 0.08 to
1.68 V (doc/ota_sky130.rst), so no OTA leaves its range.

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
     - 0.948 / 1.132
     - 0.913 / 1.115
   * - ff, 1.62 V
     - 0.546 / 0.716
     - 0.589 / 0.771
     - 0.554 / 0.755

Every input difference of those runs lies within 66 uV (OA3 at
ff_hot_high and 100 C). The tc_ppm of the bench is compared with the sweep
by hand in tests/test_tc_bench.py, on a stand-in cell whose VREF follows a
resistor with a known tc1.

3 Mismatch
==========

A 40-sample Monte Carlo at tt
(``signoff sim signoff/bandgap_sky130.toml tc --schematic --samples 40
--corner tt --out build/signoff/mc40`` at commit eec9168) gave 39 samples
within the run: VREF from 363.8 to 468.3 mV, mean 401.5 mV and sigma
24.5 mV (6.1%). The limit is 1% (4 mV). The row misses by a factor of six
and stays in ``signoff/pending`` with this figure.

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

5 Open items
============

These items of the schematic are not met or not built, and each stands in
``signoff/pending``:

- mc_sigma misses (6.1% against 1%), section 3.
- tc_stretch misses (10.6 to 12.6 ppm/C against 10 ppm/C). The R2 study
  shows up to 1.9 ppm/C from the M6 and M7 copies.
- The loop and start-up benches are not written.
- psrr misses (25.0 to 28.8 dB against 45 dB at 1 kHz), section 6.
- The OTA tail is a pfet_01v8 2/2 unit on the core gate line, whose core
  units (4/2) carry IB/6, about 0.29 uA. By the W/L ratio the tail carries
  about 0.14 uA, a quarter of the 0.6 uA at which doc/ota_sky130.rst
  measured the OTA, so its bandwidth and slew in the block are lower than
  there. This was found by reading the two descriptions, not by a run.

6 PSRR and noise
================

The supply rejection and the output noise of VREF are measured on the
schematic by ``benches/psrr.sp`` (``.ac`` with 1 V of AC on VDD, rejection
= -20 log10 of VREF over VDD) and ``benches/noise.sp`` (``.noise`` at VREF
with VDD as the input source). Both start from the nodesets of the tc
bench and stop with an error unless VREF at the operating point lies in
384 to 416 mV, so a zero-current state never gives a figure.

The figures below come from
``signoff sim -j 2 signoff/bandgap_sky130.toml psrr --schematic`` and
``signoff sim -j 2 signoff/bandgap_sky130.toml noise --schematic`` at
commit b1f0cee.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold_low
     - ff_hot_high
   * - VREF at the operating point (mV)
     - 401.54
     - 402.40
     - 400.88
   * - psrr_dc_db (at 0.01 Hz)
     - 80.40
     - 68.14
     - 79.29
   * - psrr_1k_db
     - 26.72
     - 25.03
     - 28.85
   * - psrr_100k_db
     - -23.46
     - -30.90
     - -19.04
   * - noise_uv (RMS, 0.1 to 10 Hz)
     - 146.16
     - 177.19
     - 116.98
   * - noise_nv_rthz (at 1 kHz)
     - 2383.6
     - 2822.7
     - 1980.6

The stretch row psrr (at least 45 dB at 1 kHz) misses at every corner by
16 to 20 dB. At 100 kHz the rejection is negative, so VREF moves by 9 to
35 times the supply ripple there. The rows noise_lf and noise_density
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
b1f0cee are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Corner
     - Second computation (nV/rtHz)
     - noise_nv_rthz (nV/rtHz)
     - Ratio
   * - tt
     - 2374.4
     - 2383.6
     - 0.996
   * - ss_cold_low
     - 2811.0
     - 2822.7
     - 0.996
   * - ff_hot_high
     - 1970.8
     - 1980.6
     - 0.995

The largest contributions of that run at tt are listed below. Each is the
square root of the unit count times the noise of one unit times its
transfer. The cascode devices above the pfet_01v8 units add little. For M5 that is 2 x 592.1 fA/rtHz x 1.601 MOhm = 1896 nV/rtHz.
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

====================
Bandgap OTA, sky130A
====================

1 Design
========

The OTA of the sky130A bandgap is a two-stage Miller amplifier built
only from kit units and catalogue arrays. Its block description is
``designs/bandgap/sky130A/ota.toml``, and
``python -m arolay block designs/bandgap/sky130A/ota.toml --out build``
writes ``build/sky130A/spice/ota.spice``. The first stage is a
pfet_01v8_lvt pair in its own n-well on the common source, with an NMOS
mirror load. The second stage is an NMOS common source with a PMOS
current-source load. Both PMOS sources are copies of the pfet_01v8
W=2 L=2 unit whose gate is the bias line pbias. The input inp is the
non-inverting input. In the bandgap, pbias is the core gate line g1.

The instances are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Instance
     - Cell
     - Role
   * - pair
     - ota_pair
     - input pair, 24 units of pfet_01v8_lvt W=4 L=16 a side (1536 um2)
   * - nload
     - ota_nload
     - mirror load MA and MB (8 units of nfet_01v8 W=2 L=8 each,
       128 um2 a side) and the second-stage device MC (32 units, 512 um2)
       in one array
   * - bias
     - ota_bias
     - tail (1 unit of pfet_01v8 W=2 L=2) and second-stage load (2 units)
   * - cc (cc_1 to cc_42)
     - mim_w22
     - Miller capacitor, 42 x 0.98 pF (41.2 pF), bottom plates on the
       second-stage output, one instance line with ``count = 42``
   * - rz1 to rz7
     - rhigh_w0p35_l20
     - nulling resistor, about 148 kOhm of res_high_po
   * - rin
     - rhigh_w0p35_l2
     - probe in series with the inp gate (about 3 kOhm)
   * - rout
     - rhigh_w0p35_l2
     - probe between the second stage and out (about 3 kOhm)

MC runs at the current density of the load mirror, so the systematic
offset stays in the microvolt range at every corner. The nulling
resistor lies above 1/gm of MC at both bench biases, so the compensation
zero is in the left half plane. An operating point of ``ota_loop.sp`` at
tt (commit 41dcdbb, with the gm of MC printed in addition) gives 1/gm of
40 kOhm at the 0.6 uA bias and 110 kOhm at the bandgap's bias of
0.207 uA. At 0.6 uA the zero sits near the unity-gain frequency and
lifts the follower's phase margin above 100 deg.

The sizes are set by the three bandgap loops, which close through the
OTA and load its inputs and its first-stage output. The pair has 24
units a side. Its gate capacitance loads the bandgap nodes v and w,
which drive the inp inputs of OA3 and OA2, and lowers the pole at those
nodes, so the pair was halved from 48 units. The load mirror and MC use
the nfet_01v8 2 x 8 um unit instead of the 4 x 20 um unit, in the same
8:8:32 pattern. MC's gate loads the first-stage output and sets the
OTA's second pole, and the 32 MC units now hold 512 um2 of gate in place
of 2560 um2. The Miller capacitor grew from 14 to 42 units to hold the
phase margin of the bandgap loops. The cost is the input offset,
whose sigma doubled (section 3.4).

Both arrays have four rows of units, because a fifth row would put the
middle units more than 15 um from the guard ring (LU.2 and LU.3). The
pair array is 7410 um2 and the load array 2343 um2. Each mim_w22 unit
takes 522 um2, so the Miller capacitor takes 21,910 um2.

The arrays and units are in ``signoff/prims_sky130.toml``. The run
``signoff run signoff/prims_sky130.toml`` at commit 29adac3 passed DRC,
LVS and PEX on all 39 cells, which gave the areas above. Its one failed
check was rebuilt, because the committed LEF of ota_pair and ota_nload
still held the old sizes. Both were refreshed at commit 6557a1d, and
``signoff run signoff/prims_sky130.toml --only rebuilt`` then passed.

2 Benches
=========

Every OTA figure comes from the decks ``benches/ota_loop.sp``,
``benches/ota_range.sp``, ``benches/ota_slew.sp`` and
``benches/ota_mc.sp``, run by
``PYTHONPATH=. python benches/ota_run.py`` on the block's SPICE file with
ngspice-45, one thread. The bias line pbias comes from a diode-connected
pfet_01v8 W=2 L=2 unit fed with the current given by ``--bias`` (0.6 uA
unless stated) at every corner, on a supply of its own, so the supply
current is the OTA's alone. ``--corner`` selects corners, and the Monte
Carlo run is made whenever tt is among them.

The corners are listed below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 15 15 30

   * - Corner
     - Process
     - VDD (V)
     - Temp (C)
     - Resistor and capacitor corner
   * - tt
     - tt
     - 1.80
     - 50
     - typical
   * - ss_cold_low
     - ss
     - 1.62
     - 0
     - high
   * - ff_hot_high
     - ff
     - 1.98
     - 100
     - low
   * - ff_hot_1v62
     - ff
     - 1.62
     - 100
     - typical

The loop bench closes a unity-gain follower for DC through 1 GH and opens
it for AC through 1 F, with the load on out. The range bench sweeps the
input difference open loop, and the output range is where the DC gain
stays above 60 dB. The slew bench steps a follower from 0.5 V to 0.8 V
and back into 10 pF, holds each level for 230 us, and measures from
0.56 V to 0.74 V. The input edge couples through the pair's gate
capacitance and kicks the output by about 45 mV, so the last crossing
of each threshold is taken, searched only up to the next input edge. Its
static part holds out at 0.8 V with 50 mV of input difference either
way.

In the bandgap the tail is a pfet_01v8 W=2 L=2 unit on g1 and carries
about a third of 0.6 uA (section 3.5). The loop, range, slew and Monte
Carlo benches were therefore run a second time at that current.

3 Results
=========

3.1 DC figures
--------------

The table gives the DC figures at 0.6 uA at the two ends of the input
common-mode range (0.50 V and 0.80 V), from ``ota_loop.sp`` (gain,
offset, current) and ``ota_range.sp`` (output range), made by
``PYTHONPATH=. python benches/ota_run.py`` at commit 41dcdbb.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 16 24 22

   * - Corner
     - CM (V)
     - DC gain (dB)
     - Systematic offset (uV)
     - Output range, gain above 60 dB (V)
     - Supply current (uA)
   * - tt
     - 0.50
     - 91.1
     - 1.6
     - 0.072 to 1.681
     - 1.802
   * - tt
     - 0.80
     - 92.2
     - -4.3
     - 0.069 to 1.685
     - 1.795
   * - ss_cold_low
     - 0.50
     - 91.4
     - 3.9
     - 0.063 to 1.514
     - 1.794
   * - ss_cold_low
     - 0.80
     - 91.6
     - 0.0
     - 0.062 to 1.515
     - 1.782
   * - ff_hot_high
     - 0.50
     - 88.1
     - -0.7
     - 0.088 to 1.838
     - 1.808
   * - ff_hot_high
     - 0.80
     - 92.3
     - -6.8
     - 0.077 to 1.855
     - 1.802
   * - ff_hot_1v62
     - 0.50
     - 87.8
     - 0.0
     - 0.088 to 1.478
     - 1.801
   * - ff_hot_1v62
     - 0.80
     - 91.7
     - -5.6
     - 0.077 to 1.495
     - 1.794

The input difference that holds the output at the ends of the mirror gate
range (0.50 V and 1.10 V) is given below, from ``ota_range.sp`` in the
same run.

.. list-table::
   :header-rows: 1
   :widths: 25 15 30 30

   * - Corner
     - CM (V)
     - At out = 0.50 V (uV)
     - At out = 1.10 V (uV)
   * - tt
     - 0.50
     - -1.6
     - 14.9
   * - tt
     - 0.80
     - -2.9
     - 11.7
   * - ss_cold_low
     - 0.50
     - -3.9
     - 12.3
   * - ss_cold_low
     - 0.80
     - -7.6
     - 8.0
   * - ff_hot_high
     - 0.50
     - 0.7
     - 23.7
   * - ff_hot_high
     - 0.80
     - -0.7
     - 13.7
   * - ff_hot_1v62
     - 0.50
     - 0.4
     - 25.2
   * - ff_hot_1v62
     - 0.80
     - -1.5
     - 14.0

3.2 Loop
--------

The unity-gain frequency and phase margin of the follower loop at 0.6 uA
are given below for four loads, at an input common mode of 0.65 V, from
``ota_loop.sp`` (``PYTHONPATH=. python benches/ota_run.py`` at commit
41dcdbb). The 10 pF column is the reference load.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 5 pF (kHz, deg)
     - 10 pF (kHz, deg)
     - 15 pF (kHz, deg)
     - 24 pF (kHz, deg)
   * - tt
     - 22.7, 117.9
     - 22.6, 116.1
     - 22.6, 114.2
     - 22.4, 110.8
   * - ss_cold_low
     - 25.2, 128.1
     - 25.2, 126.2
     - 25.1, 124.4
     - 24.9, 121.0
   * - ff_hot_high
     - 21.9, 109.2
     - 21.9, 107.2
     - 21.9, 105.1
     - 21.7, 101.5
   * - ff_hot_1v62
     - 20.5, 116.1
     - 20.5, 114.2
     - 20.4, 112.3
     - 20.3, 108.9

The three loops of the bandgap itself, broken at their output probes,
are given below, from
``signoff sim signoff/bandgap_sky130.toml loop --schematic --corner X``
at commit 41dcdbb. They meet the 55 deg limit at every corner run.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Core, g1 (kHz, deg)
     - VBE1, g4 (kHz, deg)
     - VBE2, g5 (kHz, deg)
   * - tt
     - 14.7, 137.1
     - 18.3, 93.0
     - 66.9, 70.9
   * - ss_cold_low
     - 17.2, 143.5
     - 19.9, 101.3
     - 107.7, 73.3
   * - ff_hot_high
     - 14.4, 133.8
     - 18.6, 87.2
     - 51.5, 63.5

3.3 Slew
--------

The slew rates of the follower into 10 pF at 0.6 uA and the static
output currents are given below, from ``ota_slew.sp``
(``PYTHONPATH=. python benches/ota_run.py`` at commit 41dcdbb).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Rise (V/us)
     - Fall (V/us)
     - Source (uA)
     - Sink (uA)
   * - tt
     - 0.0109
     - 0.0097
     - 1.199
     - 166.1
   * - ss_cold_low
     - 0.0099
     - 0.0091
     - 1.195
     - 195.0
   * - ff_hot_high
     - 0.0122
     - 0.0105
     - 1.202
     - 89.3
   * - ff_hot_1v62
     - 0.0105
     - 0.0093
     - 1.197
     - 89.1

Both edges lie below the tail current over the Miller capacitor
(0.6 uA over 41.2 pF, 0.0146 V/us), which bounds them.

3.4 Input offset
----------------

``ota_mc.sp`` holds 40 followers at an input common mode of 0.65 V on the
tt_mm models (MC_MM_SWITCH=1) at 50 C and 1.8 V, with seed 1. Each
instance draws its own mismatch, so one operating point gives the 40
samples. The results at 0.6 uA, from
``PYTHONPATH=. python benches/ota_run.py`` at commit 41dcdbb, are given
below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Largest (mV)
   * - -0.060
     - 0.644
     - -1.471
     - 2.066

The sigma is twice that of the 48-unit pair with the 4 x 20 um load
(0.316 mV), because the pair and the load mirror both have less gate
area. Note that 40 samples estimate sigma to about 11 % (one standard
error). The start-up bench must apply 3 sigma, 1.93 mV, through the rin
probe.

The study ``python benches/studies/bandgap_sky130.py r7`` at commit
41dcdbb moves VREF by -0.558, -2.522 and 2.410 mV per mV of OA1, OA2
and OA3 offset. With this sigma the three OTAs add 0.36, 1.62 and
1.55 mV to the VREF sigma, 2.28 mV together.

3.5 At the bandgap's bias
-------------------------

The tail and second-stage currents of each OTA in the bandgap are given
below, from the operating point of the block's schematic
(``python benches/studies/bandgap_sky130.py r8`` at commit 55325a2).
The study places 0 V sources in the drains of the ota_bias devices. VREF
lies between 400.9 and 402.4 mV in every row.

.. list-table::
   :header-rows: 1
   :widths: 16 8 13 13 13 13 12 12

   * - Corner
     - Temp (C)
     - OA1 tail (uA)
     - OA1 stage (uA)
     - OA2 tail (uA)
     - OA2 stage (uA)
     - OA3 tail (uA)
     - OA3 stage (uA)
   * - tt
     - 0
     - 0.2143
     - 0.4315
     - 0.2143
     - 0.4313
     - 0.2146
     - 0.4315
   * - tt
     - 50
     - 0.2071
     - 0.4152
     - 0.2071
     - 0.4149
     - 0.2074
     - 0.4151
   * - tt
     - 100
     - 0.2006
     - 0.4006
     - 0.2006
     - 0.4003
     - 0.2008
     - 0.4003
   * - ss_cold_low
     - 0
     - 0.1930
     - 0.3912
     - 0.1930
     - 0.3909
     - 0.1934
     - 0.3911
   * - ss_cold_low
     - 50
     - 0.1866
     - 0.3757
     - 0.1866
     - 0.3754
     - 0.1868
     - 0.3756
   * - ss_cold_low
     - 100
     - 0.1807
     - 0.3621
     - 0.1807
     - 0.3618
     - 0.1809
     - 0.3619
   * - ff_hot_high
     - 0
     - 0.2442
     - 0.4895
     - 0.2442
     - 0.4893
     - 0.2444
     - 0.4895
   * - ff_hot_high
     - 50
     - 0.2362
     - 0.4718
     - 0.2362
     - 0.4715
     - 0.2364
     - 0.4717
   * - ff_hot_high
     - 100
     - 0.2289
     - 0.4557
     - 0.2289
     - 0.4554
     - 0.2291
     - 0.4555

The benches were run at the least tail current at each corner's own
bench temperature: 0.207 uA at tt (50 C), 0.193 uA at ss_cold_low (0 C)
and 0.229 uA at ff_hot_high (100 C). The commands were
``PYTHONPATH=. python benches/ota_run.py --bias 0.207 --corner tt``,
``--bias 0.193 --corner ss_cold_low`` and
``--bias 0.229 --corner ff_hot_high``, at commit 41dcdbb. ff_hot_1v62 is
not a corner of the study and was not run at the bandgap's bias.

The DC figures at the bandgap's bias are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 8 14 16 24 22

   * - Corner
     - CM (V)
     - DC gain (dB)
     - Systematic offset (uV)
     - Output range, gain above 60 dB (V)
     - Supply current (uA)
   * - tt
     - 0.50
     - 88.9
     - 0.0
     - 0.066 to 1.706
     - 0.622
   * - tt
     - 0.80
     - 89.7
     - -7.5
     - 0.064 to 1.708
     - 0.620
   * - ss_cold_low
     - 0.50
     - 88.6
     - 2.9
     - 0.058 to 1.536
     - 0.578
   * - ss_cold_low
     - 0.80
     - 88.9
     - -4.4
     - 0.058 to 1.537
     - 0.575
   * - ff_hot_high
     - 0.50
     - 87.0
     - -3.5
     - 0.080 to 1.867
     - 0.691
   * - ff_hot_high
     - 0.80
     - 90.2
     - -8.1
     - 0.071 to 1.878
     - 0.689

The follower loop at the bandgap's bias is given below, at an input
common mode of 0.65 V.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 5 pF (kHz, deg)
     - 10 pF (kHz, deg)
     - 15 pF (kHz, deg)
     - 24 pF (kHz, deg)
   * - tt
     - 7.3, 90.7
     - 7.3, 89.2
     - 7.2, 87.6
     - 7.2, 84.9
   * - ss_cold_low
     - 6.5, 93.4
     - 6.5, 92.1
     - 6.5, 90.8
     - 6.5, 88.5
   * - ff_hot_high
     - 8.4, 88.1
     - 8.4, 86.3
     - 8.4, 84.5
     - 8.3, 81.3

The slew rates into 10 pF and the static output currents at the
bandgap's bias are given below.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Rise (V/us)
     - Fall (V/us)
     - Source (uA)
     - Sink (uA)
   * - tt
     - 0.0041
     - 0.0039
     - 0.414
     - 146.9
   * - ss_cold_low
     - 0.0034
     - 0.0033
     - 0.385
     - 189.8
   * - ff_hot_high
     - 0.0052
     - 0.0048
     - 0.459
     - 67.8

The Monte Carlo run at 0.207 uA (tt, 50 C, seed 1, 40 samples) is given
below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Largest (mV)
   * - -0.060
     - 0.617
     - -1.418
     - 1.960

4 Open items
============

The following figures miss their budget or were not run.

1. The slew rate misses the start-up budget. At the bandgap's bias the
   falling edge runs at 0.0033 to 0.0048 V/us, so moving a gate line by
   1.4 V takes 290 to 420 us, against the 10 us that each OTA is given
   within the 50 us start-up budget (arolay architecture, section 5.7).
   Even at 0.6 uA it takes about 150 us. The rate is bounded by the tail
   current over the 41.2 pF Miller capacitor, so only a larger start-up
   tail current or a smaller Miller capacitor can close it.
2. The offset sigma of 0.644 mV is above the 0.5 mV that the mismatch
   budget allows OA2 and OA3 (arolay architecture, section 5.3). The
   three OTAs add 2.28 mV to the VREF sigma, against a 3 mV design
   target for the whole block.
3. The Miller capacitor of each OTA takes 21,910 um2, so the three OTAs
   hold 65,730 um2 of MIM, above the block's 0.04 mm2 stretch area limit by
   themselves.
4. The bandgap's OTA currents were measured at tt, ss_cold_low and
   ff_hot_high only, so ff_hot_1v62 has no run at the bandgap's bias.

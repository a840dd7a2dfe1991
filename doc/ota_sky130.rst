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
     - mirror load MA and MB (8 units of nfet_01v8 W=3 L=12 each,
       288 um2 a side) and the second-stage device MC (32 units, 1152 um2)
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
nodes, so the pair was halved from 48 units. The Miller capacitor grew
from 14 to 42 units to hold the phase margin of the bandgap loops.

The load mirror and MC use the nfet_01v8 3 x 12 um unit in the 8:8:32
pattern. With the 2 x 8 um unit the offset sigma was 0.644 mV, and the
mirror gave most of it. The unit keeps the W/L of the 2 x 8 um unit, so
the current density, MC's gm and the DC levels are unchanged, and its
2.25 times larger gate brings the sigma to 0.453 mV (section 3.4). MC's
gate loads the first-stage output and lowers the pole that the nulling
resistor forms there, so the unit is held to the size the offset needs.
The 32 MC units hold 1152 um2 of gate, against 512 um2 with the 2 x 8 um
unit and 2560 um2 with the 4 x 20 um unit of the first version.

Both arrays have four rows of units, because a fifth row would put the
middle units more than 15 um from the guard ring (LU.2 and LU.3). The
pair array is 7410 um2 and the load array 4471 um2. Each mim_w22 unit
takes 522 um2, so the Miller capacitor takes 21,910 um2.

The arrays and units are in ``signoff/prims_sky130.toml``. The run
``signoff run signoff/prims_sky130.toml`` at commit 29adac3 passed DRC,
LVS and PEX on all 39 cells, which gave the pair's area. The 3 x 12 um
unit and the load array were checked on their own at commit 5e40d08,
with a configuration that holds only them and the locked pnp_1x8 row.
That run passed DRC, LVS, PEX and LEF and gave the load array's area.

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
``PYTHONPATH=. python benches/ota_run.py`` at commit 5e40d08.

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
     - 91.9
     - 1.6
     - 0.070 to 1.683
     - 1.802
   * - tt
     - 0.80
     - 93.0
     - -3.8
     - 0.068 to 1.687
     - 1.795
   * - ss_cold_low
     - 0.50
     - 92.3
     - 3.6
     - 0.061 to 1.516
     - 1.794
   * - ss_cold_low
     - 0.80
     - 92.6
     - 0.3
     - 0.061 to 1.517
     - 1.782
   * - ff_hot_high
     - 0.50
     - 88.9
     - -0.7
     - 0.087 to 1.839
     - 1.808
   * - ff_hot_high
     - 0.80
     - 93.0
     - -5.9
     - 0.076 to 1.856
     - 1.802
   * - ff_hot_1v62
     - 0.50
     - 88.6
     - -0.4
     - 0.087 to 1.479
     - 1.801
   * - ff_hot_1v62
     - 0.80
     - 92.4
     - -5.5
     - 0.076 to 1.497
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
     - -1.5
     - 13.5
   * - tt
     - 0.80
     - -2.7
     - 10.6
   * - ss_cold_low
     - 0.50
     - -3.6
     - 11.0
   * - ss_cold_low
     - 0.80
     - -7.1
     - 6.9
   * - ff_hot_high
     - 0.50
     - 0.7
     - 21.8
   * - ff_hot_high
     - 0.80
     - -0.7
     - 12.6
   * - ff_hot_1v62
     - 0.50
     - 0.4
     - 23.2
   * - ff_hot_1v62
     - 0.80
     - -1.4
     - 12.9

3.2 Loop
--------

The unity-gain frequency and phase margin of the follower loop at 0.6 uA
are given below for four loads, at an input common mode of 0.65 V, from
``ota_loop.sp`` (``PYTHONPATH=. python benches/ota_run.py`` at commit
5e40d08). The 10 pF column is the reference load.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 5 pF (kHz, deg)
     - 10 pF (kHz, deg)
     - 15 pF (kHz, deg)
     - 24 pF (kHz, deg)
   * - tt
     - 22.7, 116.0
     - 22.7, 114.0
     - 22.7, 112.1
     - 22.6, 108.5
   * - ss_cold_low
     - 25.3, 126.2
     - 25.4, 124.3
     - 25.4, 122.4
     - 25.3, 118.8
   * - ff_hot_high
     - 22.0, 107.0
     - 22.0, 104.9
     - 21.9, 102.8
     - 21.8, 98.9
   * - ff_hot_1v62
     - 20.5, 114.2
     - 20.5, 112.2
     - 20.5, 110.2
     - 20.4, 106.5

The three loops of the bandgap itself, broken at their output probes,
are given below, from
``signoff sim signoff/bandgap_sky130.toml loop --schematic`` at commit
5e40d08. They meet the 55 deg limit at every corner. The VBE1 loop sets
the least margin, and the larger MC gate lowered it by 8 deg at tt
against the 2 x 8 um unit (68.4 deg at commit e0670e2).

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Corner
     - Core, g1 (kHz, deg)
     - VBE1, g4 (kHz, deg)
     - VBE2, gs (kHz, deg)
   * - tt
     - 14.0, 135.5
     - 30.8, 60.1
     - 1.34, 103.8
   * - ss_cold_low
     - 16.1, 137.5
     - 32.5, 67.9
     - 1.18, 102.0
   * - ff_hot_high
     - 13.7, 132.4
     - 25.8, 64.9
     - 1.19, 101.8

3.3 Slew
--------

The slew rates of the follower into 10 pF at 0.6 uA and the static
output currents are given below, from ``ota_slew.sp``
(``PYTHONPATH=. python benches/ota_run.py`` at commit 5e40d08).

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Rise (V/us)
     - Fall (V/us)
     - Source (uA)
     - Sink (uA)
   * - tt
     - 0.0110
     - 0.0098
     - 1.199
     - 169.3
   * - ss_cold_low
     - 0.0100
     - 0.0092
     - 1.195
     - 197.2
   * - ff_hot_high
     - 0.0124
     - 0.0107
     - 1.202
     - 91.8
   * - ff_hot_1v62
     - 0.0106
     - 0.0094
     - 1.197
     - 91.6

Both edges lie below the tail current over the Miller capacitor
(0.6 uA over 41.2 pF, 0.0146 V/us), which bounds them.

3.4 Input offset
----------------

``ota_mc.sp`` holds 40 followers at an input common mode of 0.65 V on the
tt_mm models (MC_MM_SWITCH=1) at 50 C and 1.8 V, with seed 1. Each
instance draws its own mismatch, so one operating point gives the 40
samples. The results at 0.6 uA, from
``PYTHONPATH=. python benches/ota_run.py`` at commit 5e40d08, are given
below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Largest (mV)
   * - -0.048
     - 0.453
     - -1.044
     - 1.292

Note that 40 samples estimate sigma to about 11 % (one standard error).
The start-up bench must apply 3 sigma, 1.36 mV, through the rin probe.

The kit applies mismatch only as a threshold shift, scaled by
1/sqrt(l w mult), and ``mult`` enters nothing else. The share of each
array was therefore found on copies of the netlist at commit e0670e2
(2 x 8 um load unit) with ``mult=1e8`` on every device of one array,
run by ``monte_carlo`` of ``benches/ota_run.py`` with the same seed. The
results are given below. The load mirror gave most of the offset, and
the pair and the load together gave all of it.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Netlist
     - Sigma (mV)
   * - as drawn
     - 0.644
   * - no load mismatch (pair alone)
     - 0.311
   * - no pair mismatch (load alone)
     - 0.645
   * - no ota_bias mismatch
     - 0.645
   * - no pair and no load mismatch
     - 0.016

The candidate load units were run in the same way, with the unit's W and
L changed in the copy, so every sample draws the same numbers. Their
sigma and the least phase margin of the bandgap loops (the VBE1 loop at
tt, ``signoff sim signoff/bandgap_sky130.toml loop --schematic`` with the
unit in the recipe) are given below. The 3 x 12 um unit gives the least
margin loss for its sigma. The 3 x 16 um and 4 x 16 um units break the
55 deg limit.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Load unit (um)
     - Gate area a unit (um2)
     - Sigma (mV)
     - VBE1 loop at tt (deg)
   * - 2 x 8
     - 16
     - 0.644
     - 68.4
   * - 2 x 16
     - 32
     - 0.462
     - 59.0
   * - 3 x 12
     - 36
     - 0.453
     - 60.1
   * - 3 x 14
     - 42
     - 0.427
     - 57.0
   * - 3 x 16
     - 48
     - 0.407
     - 53.9
   * - 4 x 16
     - 64
     - 0.378
     - 48.7

The study ``python benches/studies/bandgap_sky130.py r7`` at commit
41dcdbb moves VREF by -0.558, -2.522 and 2.410 mV per mV of OA1, OA2
and OA3 offset. With the sigma of 0.453 mV the three OTAs add 0.25, 1.14
and 1.09 mV to the VREF sigma, 1.60 mV together.

3.5 At the bandgap's bias
-------------------------

The tail and second-stage currents of each OTA in the bandgap are given
below, from the operating point of the block's schematic
(``python benches/studies/bandgap_sky130.py r8`` at commit d4b35ac, with the
core mirror on its 8 x 4 um unit).
The study places 0 V sources in the drains of the ota_bias devices. VREF lies between 401.07 and 402.44 mV in every row.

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
     - 0.3020
     - 0.6083
     - 0.3020
     - 0.6075
     - 0.3023
     - 0.6083
   * - tt
     - 50
     - 0.2790
     - 0.5594
     - 0.2790
     - 0.5589
     - 0.2793
     - 0.5600
   * - tt
     - 100
     - 0.2602
     - 0.5199
     - 0.2602
     - 0.5197
     - 0.2605
     - 0.5210
   * - ss_cold_low
     - 0
     - 0.2684
     - 0.5443
     - 0.2684
     - 0.5437
     - 0.2689
     - 0.5429
   * - ss_cold_low
     - 50
     - 0.2482
     - 0.5000
     - 0.2482
     - 0.4998
     - 0.2486
     - 0.4993
   * - ss_cold_low
     - 100
     - 0.2317
     - 0.4646
     - 0.2317
     - 0.4646
     - 0.2320
     - 0.4644
   * - ff_hot_high
     - 0
     - 0.3475
     - 0.6969
     - 0.3475
     - 0.6957
     - 0.3478
     - 0.6984
   * - ff_hot_high
     - 50
     - 0.3213
     - 0.6421
     - 0.3213
     - 0.6413
     - 0.3215
     - 0.6440
   * - ff_hot_high
     - 100
     - 0.2998
     - 0.5973
     - 0.2998
     - 0.5969
     - 0.3001
     - 0.5997

The benches were run at the least tail current at each corner's own
bench temperature: 0.207 uA at tt (50 C), 0.193 uA at ss_cold_low (0 C)
and 0.229 uA at ff_hot_high (100 C). The commands were
``PYTHONPATH=. python benches/ota_run.py --bias 0.207 --corner tt``,
``--bias 0.193 --corner ss_cold_low`` and
``--bias 0.229 --corner ff_hot_high``, at commit 5e40d08, which were the
tail currents of the block at that commit. The core mirror's 8 x 4 um unit
(commit 1c63b18) raised them to the figures of the table above, so these
runs stand for the least tail current the OTA has seen in the block.
ff_hot_1v62 is not a corner of the study and was not run at the bandgap's
bias.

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
     - 89.6
     - -0.3
     - 0.065 to 1.707
     - 0.622
   * - tt
     - 0.80
     - 90.4
     - -6.7
     - 0.063 to 1.710
     - 0.620
   * - ss_cold_low
     - 0.50
     - 89.5
     - 2.6
     - 0.057 to 1.538
     - 0.578
   * - ss_cold_low
     - 0.80
     - 89.7
     - -3.7
     - 0.056 to 1.538
     - 0.575
   * - ff_hot_high
     - 0.50
     - 87.7
     - -3.3
     - 0.078 to 1.869
     - 0.691
   * - ff_hot_high
     - 0.80
     - 90.8
     - -9.0
     - 0.070 to 1.879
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
     - 7.3, 89.1
     - 7.3, 87.5
     - 7.3, 85.9
     - 7.2, 83.0
   * - ss_cold_low
     - 6.5, 92.1
     - 6.5, 90.7
     - 6.5, 89.4
     - 6.5, 87.0
   * - ff_hot_high
     - 8.4, 86.3
     - 8.4, 84.3
     - 8.4, 82.4
     - 8.3, 79.0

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
     - 0.0042
     - 0.0040
     - 0.414
     - 151.3
   * - ss_cold_low
     - 0.0034
     - 0.0033
     - 0.385
     - 192.3
   * - ff_hot_high
     - 0.0052
     - 0.0048
     - 0.459
     - 69.9

The Monte Carlo run at 0.207 uA (tt, 50 C, seed 1, 40 samples) is given
below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Largest (mV)
   * - -0.048
     - 0.439
     - -1.012
     - 1.223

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
2. The offset sigma of 0.453 mV meets the 0.5 mV that the mismatch
   budget allows OA2 and OA3 (arolay architecture, section 5.3) by about
   one standard error of the 40-sample estimate. The larger load unit
   cost the VBE1 loop 8 deg at the tail currents of commit 5e40d08 (60.1
   deg at tt). With the larger tails of commit 1c63b18 the VBE1 loop has
   81.9 to 90.2 deg (Bandgap on sky130A: schematic, section 5).
3. The Miller capacitor of each OTA takes 21,910 um2, so the three OTAs
   hold 65,730 um2 of MIM, above the block's 0.04 mm2 stretch area limit by
   themselves.
4. The bandgap's OTA currents were measured at tt, ss_cold_low and
   ff_hot_high only, so ff_hot_1v62 has no run at the bandgap's bias.

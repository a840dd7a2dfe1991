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
non-inverting input.

The instances are listed below.

.. list-table::
   :header-rows: 1
   :widths: 16 22 62

   * - Instance
     - Cell
     - Role
   * - pair
     - ota_pair
     - input pair, 12 units of pfet_01v8_lvt W=4 L=8 a side (384 um2)
   * - nload
     - ota_nload
     - mirror load MA and MB (4 units of nfet_01v8 W=2 L=8 each) and
       the second-stage device MC (16 units) in one array
   * - bias
     - ota_bias
     - tail (1 unit of pfet_01v8 W=2 L=2) and second-stage load (2 units)
   * - cc1 to cc4
     - mim_w22
     - Miller capacitor, 4 x 0.98 pF, bottom plates on the second-stage
       output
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
resistor is several times 1/gm of MC, so the compensation zero lies in
the left half plane and adds phase near the unity-gain frequency.

The three arrays and the four new units are in
``signoff/prims_sky130.toml``. The run
``signoff run signoff/prims_sky130.toml --only drc,lvs`` passed DRC and
LVS on all 25 cells of the catalogue.

2 Benches
=========

Every figure comes from the decks ``benches/ota_loop.sp``,
``benches/ota_range.sp``, ``benches/ota_slew.sp`` and
``benches/ota_mc.sp``, run by
``PYTHONPATH=. python benches/ota_run.py`` on the block's SPICE file with
ngspice-45, one thread. The bias line pbias comes from a diode-connected
pfet_01v8 W=2 L=2 unit fed with 0.6 uA at every corner, on a supply of
its own, so the supply current is the OTA's alone.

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
and back into 10 pF and measures from 0.56 V to 0.74 V. Its static part
holds out at 0.8 V with 50 mV of input difference either way.

3 Results
=========

3.1 DC figures
--------------

The table gives the DC figures at the two ends of the input common-mode
range (0.50 V and 0.80 V), from ``ota_loop.sp`` (gain, offset, current)
and ``ota_range.sp`` (output range).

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
     - 92.3
     - 2.3
     - 0.080 to 1.681
     - 1.802
   * - tt
     - 0.80
     - 93.9
     - -2.7
     - 0.076 to 1.687
     - 1.795
   * - ss_cold_low
     - 0.50
     - 92.9
     - 4.2
     - 0.069 to 1.515
     - 1.794
   * - ss_cold_low
     - 0.80
     - 93.3
     - 1.3
     - 0.068 to 1.517
     - 1.782
   * - ff_hot_high
     - 0.50
     - 87.0
     - 0.9
     - 0.104 to 1.829
     - 1.808
   * - ff_hot_high
     - 0.80
     - 94.0
     - -1.9
     - 0.085 to 1.857
     - 1.802
   * - ff_hot_1v62
     - 0.50
     - 86.7
     - 1.8
     - 0.104 to 1.468
     - 1.801
   * - ff_hot_1v62
     - 0.80
     - 93.3
     - -4.1
     - 0.085 to 1.497
     - 1.794

The input difference that holds the output at the ends of the mirror gate
range (0.50 V and 1.10 V) is given below, from ``ota_range.sp``.

.. list-table::
   :header-rows: 1
   :widths: 25 15 30 30

   * - Corner
     - CM (V)
     - At out = 0.50 V (uV)
     - At out = 1.10 V (uV)
   * - tt
     - 0.50
     - -2.3
     - 12.4
   * - tt
     - 0.80
     - -3.4
     - 8.9
   * - ss_cold_low
     - 0.50
     - -4.2
     - 9.7
   * - ss_cold_low
     - 0.80
     - -7.7
     - 5.5
   * - ff_hot_high
     - 0.50
     - -0.9
     - 25.4
   * - ff_hot_high
     - 0.80
     - -1.5
     - 10.6
   * - ff_hot_1v62
     - 0.50
     - -1.3
     - 27.2
   * - ff_hot_1v62
     - 0.80
     - -2.3
     - 11.0

3.2 Loop
--------

The unity-gain frequency and phase margin of the follower loop are given
below for four loads, at an input common mode of 0.65 V, from
``ota_loop.sp``. The 10 pF column is the reference load.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - 5 pF (kHz, deg)
     - 10 pF (kHz, deg)
     - 15 pF (kHz, deg)
     - 24 pF (kHz, deg)
   * - tt
     - 224.3, 85.5
     - 192.6, 69.5
     - 168.1, 59.8
     - 139.6, 49.4
   * - ss_cold_low
     - 251.3, 95.6
     - 211.4, 78.9
     - 182.3, 68.8
     - 149.7, 57.5
   * - ff_hot_high
     - 213.7, 74.9
     - 183.1, 59.6
     - 160.0, 50.7
     - 133.1, 41.4
   * - ff_hot_1v62
     - 202.3, 83.5
     - 173.9, 67.7
     - 152.0, 58.2
     - 126.4, 48.0

3.3 Slew
--------

The slew rates of the follower into 10 pF and the static output currents
are given below, from ``ota_slew.sp``. The falling edge is set by the
tail current charging the Miller capacitor, and the rising edge by the
second-stage load current.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - Rise (V/us)
     - Fall (V/us)
     - Source (uA)
     - Sink (uA)
   * - tt
     - 0.0737
     - 0.1118
     - 1.199
     - 92.4
   * - ss_cold_low
     - 0.0725
     - 0.1030
     - 1.195
     - 149.1
   * - ff_hot_high
     - 0.0753
     - 0.1226
     - 1.202
     - 44.15
   * - ff_hot_1v62
     - 0.0735
     - 0.1095
     - 1.197
     - 44.08

3.4 Input offset
----------------

``ota_mc.sp`` holds 40 followers at an input common mode of 0.65 V on the
tt_mm models (MC_MM_SWITCH=1) at 50 C and 1.8 V, with seed 1. Each
instance draws its own mismatch, so one operating point gives the 40
samples. The results are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Mean (mV)
     - Sigma (mV)
     - Least (mV)
     - Largest (mV)
   * - 0.162
     - 1.129
     - -2.234
     - 3.035

The start-up bench applies 3 sigma (3.39 mV) through the rin probe.

4 Open items
============

The following figures miss their budget.

1. The supply current is 1.80 uA, 0.3 uA above the 1.5 uA share of each
   OTA, because the second stage carries two pbias units. One unit would
   need about twice the Miller capacitor for the same phase margin.
2. The offset sigma of 1.13 mV is above the 0.5 mV allowed for OA2 and
   OA3 in the mismatch budget. The pair alone would give about 0.55 mV
   with 384 um2 a side, so the load mirror's 64 um2 a side carries most
   of the spread. Both arrays must grow to meet the budget.
3. The falling slew at ss_cold_low (0.103 V/us) moves the gate line by
   1.4 V in about 14 us, above the 10 us of the start-up budget.
4. At 24 pF the phase margin falls to 41.4 deg at ff_hot_high.

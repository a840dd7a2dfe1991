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
     - input pair, 48 units of pfet_01v8_lvt W=4 L=16 a side (3072 um2)
   * - nload
     - ota_nload
     - mirror load MA and MB (8 units of nfet_01v8 W=4 L=20 each,
       640 um2 a side) and the second-stage device MC (32 units) in one
       array
   * - bias
     - ota_bias
     - tail (1 unit of pfet_01v8 W=2 L=2) and second-stage load (2 units)
   * - cc1 to cc14
     - mim_w22
     - Miller capacitor, 14 x 0.98 pF, bottom plates on the second-stage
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

The array sizes are set by the input offset. The pair runs in weak
inversion, so its share of the offset depends only on its gate area. The
load mirror has the longest unit the leaf draws (L=20), which keeps it in
moderate inversion and lowers its transconductance against the pair's,
so its threshold mismatch is divided down at the input. Both arrays have
four rows of units, because a fifth row would put the middle units more
than 15 um from the guard ring (LU.2 and LU.3). The pair array is
13588 um2 and the load array 8960 um2 (signoff figures).

The arrays and units are in ``signoff/prims_sky130.toml``. The run
``signoff run signoff/prims_sky130.toml --only drc,lvs`` passed LVS on
all 38 cells and DRC on every cell of the OTA (ota_pair, ota_nload,
ota_bias, pfetlvt_w4l16, nfet_w4l20, mim_w22, rhigh_w0p35_l20,
rhigh_w0p35_l2). Its DRC failures are in bg_rout, bg_rratio and
rxhigh_w5p73_l30p68 (met1.3b), which the OTA does not use.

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
and back into 10 pF and measures from 0.56 V to 0.74 V. The input edge
couples through the pair's gate capacitance and kicks the output by
about 70 mV, so the last crossing of each threshold is taken. Its static part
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
     - 90.3
     - 1.6
     - 0.075 to 1.678
     - 1.802
   * - tt
     - 0.80
     - 91.6
     - -5.0
     - 0.072 to 1.684
     - 1.795
   * - ss_cold_low
     - 0.50
     - 90.6
     - 4.0
     - 0.065 to 1.512
     - 1.795
   * - ss_cold_low
     - 0.80
     - 90.9
     - -1.3
     - 0.065 to 1.513
     - 1.784
   * - ff_hot_high
     - 0.50
     - 85.8
     - -1.0
     - 0.096 to 1.830
     - 1.808
   * - ff_hot_high
     - 0.80
     - 91.7
     - -7.0
     - 0.080 to 1.853
     - 1.803
   * - ff_hot_1v62
     - 0.50
     - 85.6
     - -0.7
     - 0.096 to 1.469
     - 1.802
   * - ff_hot_1v62
     - 0.80
     - 91.2
     - -6.8
     - 0.080 to 1.493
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
     - -1.6
     - 16.8
   * - tt
     - 0.80
     - -2.9
     - 13.1
   * - ss_cold_low
     - 0.50
     - -4.0
     - 13.9
   * - ss_cold_low
     - 0.80
     - -7.1
     - 10.1
   * - ff_hot_high
     - 0.50
     - 1.0
     - 31.3
   * - ff_hot_high
     - 0.80
     - -0.6
     - 15.0
   * - ff_hot_1v62
     - 0.50
     - 0.7
     - 33.2
   * - ff_hot_1v62
     - 0.80
     - -1.3
     - 15.5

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
     - 72.1, 84.4
     - 71.3, 73.7
     - 67.9, 65.1
     - 60.7, 54.7
   * - ss_cold_low
     - 81.5, 95.2
     - 82.9, 83.4
     - 78.9, 74.0
     - 69.0, 63.3
   * - ff_hot_high
     - 68.2, 72.3
     - 66.1, 61.8
     - 62.6, 53.8
     - 55.9, 44.3
   * - ff_hot_1v62
     - 65.3, 81.5
     - 64.3, 71.0
     - 61.2, 62.5
     - 54.7, 52.3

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
     - 0.0456
     - 0.0266
     - 1.199
     - 136.5
   * - ss_cold_low
     - 0.0449
     - 0.0257
     - 1.195
     - 183.6
   * - ff_hot_high
     - 0.0464
     - 0.0274
     - 1.202
     - 62.2
   * - ff_hot_1v62
     - 0.0436
     - 0.0253
     - 1.197
     - 62.0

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
   * - 0.043
     - 0.316
     - -0.781
     - 0.832

The start-up bench applies 3 sigma (0.95 mV) through the rin probe. The
bandgap multiplies the offset of OA2 by 2.63 and that of OA3 by 2.27, so
this sigma adds 0.83 mV and 0.72 mV to the VREF sigma, within its 4 mV
limit. Note that 40 samples estimate sigma to about 11 % (one standard
error).

4 Open items
============

The following figures miss their budget.

1. The supply current is 1.80 uA, 0.3 uA above the 1.5 uA share of each
   OTA, because the second stage carries two pbias units. One unit would
   need about twice the Miller capacitor for the same phase margin.
2. The 32 MC units (2560 um2 of gate) load the first-stage output, so
   the Miller capacitor grew to 13.7 pF for the
   phase margin and the unity-gain frequency fell to 64 to 84 kHz into
   10 pF. The falling slew at ff_hot_1v62 (0.0253 V/us) moves the gate
   line by 1.4 V in about 55 us, well above the 10 us of the start-up
   budget.
3. At 15 pF the phase margin falls to 53.8 deg at ff_hot_high, and at
   24 pF to 44.3 deg.
4. Each input carries the gate area of 48 pair units (3072 um2), which
   loads the bandgap nodes that drive inp and inn.

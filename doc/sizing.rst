======
Sizing
======

1 Method
========

The bandgap forms VREF = a1 VBE1 + a2 VBE2, with Q1 biased by the PTAT
current of the core and Q2 by a copy of the Banba branch current
IB = IPTAT + VBE1/RB. The coefficients follow the sum-of-VBE method of
"Design methods of low-voltage curvature-corrected bipolar bandgap
references based on the sum of base-emitter voltages" (section "Design
methods"). Each VBE is approximated by equation (4) of that paper, whose
fitting values eta-hat and VG0-hat are found so that the approximation
meets the simulated VBE at Tmin = 273.15 K, Tr = 323.15 K and
Tmax = 373.15 K. Cancelling the curvature term and the first-order term and
fixing VREF(Tr) gives

    a1 = VREF (eta-hat - m2) / (VG0-hat (m1 - m2))
    a2 = -a1 (eta-hat - m1) / (eta-hat - m2)
    VBE1(Tr) = VG0-hat (m1 - m2) / (eta-hat - m2) + VBE2(Tr) (eta-hat - m1) / (eta-hat - m2)

where m1 and m2 are the exponents of the bias currents (I ~ T^m). With
m1 = 1 and m2 = 0 this is the paper's a1/a2 = -eta-hat/(eta-hat - 1).

``arolay size`` (module ``arolay/sizing.py``) applies the method to the
kit's own transistor and resistors in ngspice:

1. The resistor types of the design are run at two lengths and three
   temperatures, which gives resistance per micrometre, end resistance and
   the temperature coefficient that ngspice applies.
2. RP is set for the PTAT current at Tr, and RB for equal branch current
   at 0 C and 100 C.
3. The core is simulated with an ideal OA1 and ideal mirrors. Q1 and Q8
   carry equal currents, which are set again to (VBE1 - VBE8)/RP until
   they settle. This is the amplifier loop's solution without its
   zero-current state. Q2 takes a copy of IB.
4. m1 and m2 are fitted from the Q1 and Q2 currents of that run, Q1 and Q2
   are each fitted at their own current, and the closed form is solved
   with the fit of Q2. The Q2 current is moved to the density ratio that
   the closed form asks for, and the run is repeated. After eight steps
   without settling, the ratio is held at 20.
5. The Q2 copy is rounded to whole mirror units (at most 8 on either side),
   and the final run gives VBE1(T) and VBE2(T) in 2 C steps.
6. The box TC of a1 VBE1 + a2 VBE2 is reported for the closed form, and a1
   is then refined for the least box TC with VREF(Tr) held (min-max). The
   design uses the min-max coefficients.

Every temperature point is a separate operating point (``option temp`` in
a control loop, one thread). A ``.dc temp`` sweep was not used, because
without the ``ngbehavior=hsa`` setting it is path-dependent on sky130A: the
pnp VBE at 50 C came out 0.45 mV higher from a sweep started at 0 C than
from a deck run at 50 C alone. With ``hsa``, which the sizing and signoff
both set on sky130A, the two agree. ``tests/test_spice.py`` holds the loop
against a fresh deck.

The array multiple is chosen from the BJT mismatch. The 1:8:16 array
(Q1 at the centre, Q8 around it, Q2 on the outer ring) is repeated until
the VREF spread from the saturation currents of the three groups takes at
most half of the variance of the 3 mV design target.

2 Results
=========

The table below gives both kits' results at VREF = 400 mV and a PTAT
current of 1 uA at 50 C. Each column is read from
``designs/bandgap/KIT/sizing.toml``, as written by ``arolay size --kit KIT
--vref 0.4 --current 1u`` (ngspice-45, tt models) at commit 6c6a65f. Every
figure of this document comes from those two files unless another run is
named.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - sky130A
     - ihp-sg13g2
   * - Bias resistors RP and RB
     - res_high_po, 0.35 um
     - rppd, 0.5 um
   * - m1 of IPTAT, m2 of the Q2 bias
     - 0.828, -0.001
     - 0.996, -0.000
   * - Array multiple, units of Q1, Q8, Q2
     - 1: 1, 8, 16
     - 16: 16, 128, 256
   * - eta-hat, VG0-hat of Q1
     - 5.998, 1.0991 V
     - 4.466, 0.9754 V
   * - eta-hat, VG0-hat of Q2
     - 6.007, 1.0994 V
     - 5.183, 0.9618 V
   * - VBE1(Tr), VBE2(Tr)
     - 635.05 mV, 560.91 mV
     - 553.34 mV, 457.99 mV
   * - Density ratio, iterated
     - 13.96 (settled in 3 steps)
     - 29.43 (settled in 7 steps)
   * - Q2 copy of IB (reference : copy units)
     - 3 : 2
     - 7 : 2
   * - Density ratio realised by the unit counts
     - 13.88
     - 28.01
   * - Closed form a1, a2
     - 2.637, -2.273
     - 2.164, -1.749
   * - Box TC of the closed form on the simulated VBEs
     - 7.6 ppm/C
     - 82.1 ppm/C
   * - Paper's solution (m1 = 1, m2 = 0) a1, a2
     - 2.186, -1.822
     - 2.155, -1.740
   * - Min-max a1, a2 (used)
     - 2.635, -2.270
     - 2.142, -1.714
   * - Box TC of the min-max coefficients
     - 0.19 ppm/C
     - 12.3 ppm/C

One unit alone at a constant diode current of 1 uA (m = 0, the
``fit.constant`` table) gives eta-hat = 5.637 and VG0-hat = 1.1093 V on
sky130A, and 4.216 and 0.9788 V on ihp-sg13g2. The plan's starting table
gives 5.57 and 1.114 V for sky130A from an operating point at each
temperature at constant collector current, and 4.21 and 0.979 V for
ihp-sg13g2, so both kits reproduce it. Its sky130A figure from a dc
temperature sweep (6.05) carries the sweep error of design review U1.

The box TC figures are the residue of the method on the kit with ideal
amplifiers and mirrors, at tt. They hold no mirror, offset or corner term.

On ihp-sg13g2 the two transistors do not share one eta-hat (4.47 against
5.18 at the two currents), so the closed form, which assumes a common
eta-hat, leaves 82.1 ppm/C. The min-max refinement on the simulated VBEs
brings it to 12.3 ppm/C. With a multiple of 1 the same flow gives
7.6 ppm/C, but the BJT mismatch then reaches 7.0 mV (section 4). The
multiple of 16 lowers the current of each unit by 16, and the Q2 units
then run at about 2 nA each. The density ratio was not searched for the
least TC. The SG13G2 curvature term of the TC budget (about 6.6 ppm/C) is
therefore not met by the sizing at this current.

3 Resistors
===========

The resistor values follow from a1 = k ROUT/R1 and a2 = -k ROUT/R2 with
k = 1 and N = 4 (R2' = N R2), and ROUT of 400 kOhm on sky130A and
320 kOhm on ihp-sg13g2. The widths come from the mismatch allocation of
section 4 and the lengths from the simulated resistance per micrometre.
The table gives the drawn sizes.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Resistor
     - sky130A value
     - sky130A W x L (um)
     - ihp-sg13g2 value
     - ihp-sg13g2 W x L (um)
   * - R1
     - 151.8 kOhm, xhigh_po
     - 5.73 x 430.6
     - 149.4 kOhm, rppd
     - 1.0 x 578.9
   * - R2'
     - 704.9 kOhm, xhigh_po
     - 2.85 x 984.6
     - 746.8 kOhm, rppd
     - 0.5 x 1464.3
   * - ROUT
     - 400.0 kOhm, xhigh_po
     - 2.85 x 558.7
     - 320.0 kOhm, rppd
     - 0.5 x 627.3
   * - RP
     - 58.6 kOhm, high_po
     - 0.35 x 57.2
     - 59.5 kOhm, rppd
     - 0.5 x 116.4
   * - RB
     - 870.5 kOhm, high_po
     - 0.35 x 863.3
     - 553.8 kOhm, rppd
     - 0.5 x 1085.7

The resistor run of the sizing shows which types keep their temperature
coefficient in ngspice. res_xhigh_po is flat (below 1.4e-6/K at every
width), although its model states about -2.47e-3/K. res_high_po keeps
+5.5e-4/K and rppd +1.85e-4/K. ``tests/test_sizing_runs.py`` holds these
three facts.

4 Mismatch allocation
=====================

Each source of VREF spread is given a gain to VREF and a kit coefficient.
The coefficients are measured by ``arolay/matching.py`` in the same
command, from 200 equal pairs in one netlist (seed 1) at 50 C. The table
below lists them.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Coefficient
     - sky130A
     - ihp-sg13g2
   * - Ratio resistor, 2 x 100 um pair
     - 6.90 %·um (xhigh_po)
     - 2.52 %·um (rppd)
   * - OTA input, 4 x 4 um pair
     - 10.8 mV·um (pfet_01v8_lvt)
     - 5.23 mV·um (sg13_lv_nmos)
   * - Mirror, 4 x 4 um pair
     - 8.25 mV·um (pfet_01v8)
     - 3.29 mV·um (sg13_lv_pmos)
   * - Mirror gm/Id at 1 uA
     - 9.95 /V
     - 10.94 /V
   * - BJT unit pair, VBE
     - 0.098 mV
     - 3.92 mV

The plan's sky130A coefficients (4.6 %·um, 5.9 and 10.9 mV·um) are below
these measured ones, so the allocation needs more area than the plan's
18,000 um2. The npn13G2 mismatch model gives each instance an emitter-area
spread of 10% that does not scale with the device size, so only more units
lower it.

The gains below are recomputed from the min-max coefficients. The OA1 gain
and the Q2 copy gain come from runs of the ideal core with 1 mV on OA1 and
1% on the Q2 copy. The others follow from VREF = k ROUT (VBE1/R1 - VBE2/R2):
a1 for OA2, |a2| for OA3, |a2| VBE2 for the I2 copy and R2', a1 VBE1 for
R1, and VREF for the output mirror and ROUT, each per unit of relative
error.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Source
     - sky130A gain
     - sky130A area (um2), share (mV)
     - ihp-sg13g2 gain
     - ihp-sg13g2 area (um2), share (mV)
   * - OA1 offset
     - 0.608 mV/mV
     - 649, 0.37
     - 0.620 mV/mV
     - 121, 0.42
   * - OA2 offset
     - 2.635 mV/mV
     - 2812, 0.76
     - 2.142 mV/mV
     - 418, 0.77
   * - OA3 offset
     - 2.270 mV/mV
     - 2423, 0.71
     - 1.714 mV/mV
     - 335, 0.69
   * - I2 copy M6/M5
     - 12.73 mV/%
     - 12895, 1.63
     - 7.85 mV/%
     - 1320, 1.38
   * - Output mirror M7/M4
     - 4.00 mV/%
     - 3241, 0.82
     - 4.00 mV/%
     - 538, 0.88
   * - Q2 copy (M3)
     - 0.64 mV/%
     - 527, 0.33
     - 0.46 mV/%
     - 75, 0.33
   * - R1
     - 16.73 mV/%
     - 2467, 1.64
     - 11.85 mV/%
     - 579, 0.88
   * - R2'
     - 12.73 mV/%
     - 2806, 1.17
     - 7.85 mV/%
     - 732, 0.52
   * - ROUT
     - 4.00 mV/%
     - 1592, 0.49
     - 4.00 mV/%
     - 314, 0.40
   * - BJT array (not allocated)
     -
     - 0.23
     -
     - 1.94
   * - Total
     -
     - 29413, 3.00
     -
     - 4432, 3.00

Areas are allocated in proportion to gain times coefficient. The resistor
widths are then rounded to the kit's widths, and the MOS parts share what
the drawn resistors leave, so that the root sum of squares is the 3 mV
design target. An offset is modelled as the input pair's spread, without
the load mirror's share. A mirror's current spread is gm/Id times its
threshold spread, with the gm/Id of a 4 x 4 um device at 1 uA.

5 Supply current
================

The supply current is the sum of both core branches (2 IB), the Q2 copy,
M5 (I2/N), M6 (I2), M4 and M7 (VREF/(k ROUT) each), and the plan's
allowance of 4.5 uA for the amplifiers and 0.2 uA for the start-up. It is
taken at 50 C at tt, and at 0 C at the ff_hot_high corner with its
resistor corner, where ROUT and the resistors of the same type are lowest.
The limit is 25 uA.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Point
     - sky130A (uA)
     - ihp-sg13g2 (uA)
   * - tt, 50 C
     - 15.29
     - 14.84
   * - ff_hot_high corner, 0 C
     - 17.81
     - 16.70

``tests/test_sizing.py`` checks the supply function by hand, and checks the
committed sky130A total against the sum of its branches. The comparison
with idd_ua of the tc bench waits for the bandgap schematic.

6 Checks of the sizing
======================

The regression test reproduces the worked case of the paper's section
"Theoretical design using the approximation" from eta = 2.5,
VBE2(Tr) = 600 mV, VREF(Tr) = 200 mV, m1 = 1 and m2 = 0, with Varshni's
band gap (VG(0) = 1.1557 V, alpha = 7.021e-4 V/K, beta = 1108 K) and
k/q = 8.617e-5 V/K. It gives eta-hat = 4.6993044, VG0-hat = 1.1342007,
a1 = 0.8286549, a2 = -0.6523192 and VBE1(Tr) = 0.7136765, each within
1.5e-7 of the printed value (the paper prints VG0-hat as 1.1342006).

The closed form is compared with a numeric solve of equations (5) to (7)
(scipy fsolve) at two further points, with m1 and m2 other than 1 and 0.

A second simulation checks the fit. The final design is run again from
0 C to 100 C in 5 C steps, and equation (4) with the fitted values is
compared with each VBE. The largest differences are given below, from the
``fit_check`` table of each sizing.toml.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - VBE
     - sky130A
     - ihp-sg13g2
   * - VBE1
     - 8.0 uV at 20 C
     - 17.6 uV at 20 C
   * - VBE2
     - 7.8 uV at 20 C
     - -65.3 uV at 85 C

``tests/test_sizing_runs.py`` also runs the sky130A design again in 1 C
steps and requires the box TC of the min-max coefficients to lie within
1 ppm/C of the reported one, and it regenerates the sky130A sizing.toml and
compares it with the committed file.

7 Refused inputs
================

The sizing refuses every input for which the method has no valid design.
Each refusal is one line on standard error with exit code 2 from
``arolay size``, and ``tests/test_sizing.py`` holds a case just past each
limit. The refusals are listed below.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Input
     - Refused when
   * - fitted VBE
     - it does not fall from Tmin through Tr to Tmax, because a flat or
       rising VBE gives an eta-hat next to m2
   * - eta-hat
     - it lies within 0.1 of m1 or m2. Closer, a2 goes to zero or VBE1(Tr)
       grows without bound, and 0.3 mV of VBE already moves the fit by 0.5
   * - a1 and a2
     - they are not of opposite sign with a1 positive (for m1 > m2, an
       eta-hat at or below m1), because R1 and R2 realise a1 > 0 > a2
   * - VREF and VG0-hat
     - either is zero, negative or not a finite number, in ``closed_form``
       itself and not only on the command line
   * - kit
     - it has no locked bandgap limits (the made-up name ``nokit``)

The locked limits are read from the project root before the first
simulation, so a run started in another folder neither fails late nor
reads another file.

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
--vref 0.4 --current 1u`` (ngspice-45, tt models) at commit 4c8ec7d. Every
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

VREF is formed as (a1 + a2) VBE1 + abs(a2) (VBE1 - VBE2). OA2 holds node W
at VBE1, R1 runs from W to VSS, and R2 runs from W to node V, which OA3
holds at VBE2 through the sink MS. M4 carries VBE1/R1 + (VBE1 - VBE2)/R2,
and M7 copies it with ratio k into ROUT, so a1 = k ROUT (1/R1 + 1/R2) and
a2 = -k ROUT/R2. The sizing therefore sets R2 = k ROUT/abs(a2) and
R1 = k ROUT/(a1 + a2), with k = 1 and ROUT of 400 kOhm on sky130A and
320 kOhm on ihp-sg13g2.

ngspice applies only the contact heads' temperature coefficient of
res_xhigh_po, so resistors of different unit length drift against each
other in simulation. R1, R2 and ROUT are therefore drawn as whole counts
N1, N2 and NO of one unit. The count search takes the smallest total for
which N2/N1 meets (a1 + a2)/abs(a2) within 2e-4 and NO/N2 meets abs(a2)/k within
5e-3, at most 1000 units. N2/N1 sets the slope of VREF (about 1.5 ppm/C for
each 0.1% of error) and NO/N2 only its scale. The unit resistance is
ROUT/NO. Its width is the least kit width at which the NO units of ROUT
meet a sigma of 0.1% with the measured resistor coefficient (section 4),
among the widths whose N1 + N2 + NO units fit in 10,000 um2 of body (the
area estimate of the plan for the three resistors), or the width of least
sigma within that area where none meets it. The unit length follows from
the simulated R(L) line at that width, rounded to 0.01 um.

The table below gives the unit and counts of both kits.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - sky130A
     - ihp-sg13g2
   * - Unit (model, W x L)
     - res_xhigh_po, 2.85 x 13.57 um
     - rppd, 1.0 x 6.63 um
   * - Unit resistance at tt, 50 C
     - 9.754 kOhm
     - 1.779 kOhm
   * - Counts N1 : N2 : NO
     - 112 : 18 : 41
     - 421 : 105 : 180
   * - N2/N1, aimed and drawn
     - 0.160743, 0.160714 (-1.80e-4)
     - 0.249453, 0.249406 (-1.88e-4)
   * - NO/N2, aimed and drawn
     - 2.26982, 2.27778 (+3.51e-3)
     - 1.71400, 1.71429 (+1.65e-4)

The counts miss the min-max coefficients by a fraction of a unit. The
coefficients of the drawn counts are a1 = k NO (1/N1 + 1/N2) and
a2 = -k NO/N2, and the table below gives them with the box TC of
a1 VBE1(T) + a2 VBE2(T) on the sizing's own simulated VBEs (0 to 100 C in
2 C steps), beside the min-max figure.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - sky130A
     - ihp-sg13g2
   * - Min-max a1, a2
     - 2.634679, -2.269821
     - 2.141567, -1.714004
   * - Drawn a1, a2
     - 2.643849, -2.277778
     - 2.141839, -1.714286
   * - VREF(Tr) of the drawn coefficients
     - 401.36 mV
     - 400.02 mV
   * - Box TC, min-max and drawn
     - 0.19 ppm/C, 0.41 ppm/C
     - 12.26 ppm/C, 12.40 ppm/C

Each resistor is listed below with its drawn size. The total length is
the unit length times the count, and RP and RB are single res_high_po or
rppd pieces at the bias width.

.. list-table::
   :header-rows: 1
   :widths: 12 22 22 22 22

   * - Resistor
     - sky130A value, units
     - sky130A W x L, area
     - ihp-sg13g2 value, units
     - ihp-sg13g2 W x L, area
   * - R1
     - 1092.5 kOhm, 112
     - 4332, 0.17
     - 748.9 kOhm, 421
     - 1.0 x 2791.2 um, 2,791 um2
   * - R2
     - 175.6 kOhm, 18
     - 696, 0.31
     - 186.8 kOhm, 105
     - 1.0 x 696.2 um, 696 um2
   * - ROUT
     - 399.9 kOhm, 41
     - 1586, 0.49
     - 320.2 kOhm, 180
     - 1.0 x 1193.4 um, 1,193 um2
   * - RP
     - 58.6 kOhm, 1
     - 0.35 x 57.2 um, 20 um2
     - 59.5 kOhm, 1
     - 0.5 x 116.4 um, 58 um2
   * - RB
     - 870.5 kOhm, 1
     - 0.35 x 863.3 um, 302 um2
     - 553.8 kOhm, 1
     - 0.5 x 1085.7 um, 543 um2

On sky130A the measured coefficient (6.90 %·um for a pair, 4.88 %·um for
one resistor) asks for 2,381 um2 for 0.1%. At 2.85 um the unit is 13.57 um
long and the 41 units of ROUT hold 1,586 um2, which gives 0.123%. The
next kit width, 5.73 um, meets the allowance at 0.061% but puts 27,043 um2
of body into the three resistors, against 6,613 um2 at 2.85 um, for
0.25 mV less of ROUT's share of the VREF sigma. 2.85 um is therefore used,
and ROUT misses its allowance of 0.1% by this much. R1 (0.074%) and R2
(0.185%) meet theirs.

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
these measured ones. The npn13G2 mismatch model gives each instance an
emitter-area spread of 10% that does not scale with the device size, so
only more units lower it.

The gains are recomputed from the min-max coefficients. The OA1 gain and
the Q2 copy gain come from runs of the ideal core with 1 mV on OA1 and 1%
on the Q2 copy. The others follow from
VREF = k ROUT (VBE1 (1/R1 + 1/R2) - VBE2/R2): a1 for OA2, abs(a2) for OA3,
VREF for the output mirror and ROUT, (a1 + a2) VBE1 for R1 and
abs(a2) (VBE1 - VBE2) for R2, each resistor against the others per unit of
relative error. No current copy carries the subtracted term.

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
     - 150, 0.76
     - 0.620 mV/mV
     - 50, 0.65
   * - OA2 offset
     - 2.635 mV/mV
     - 650, 1.58
     - 2.142 mV/mV
     - 173, 1.21
   * - OA3 offset
     - 2.270 mV/mV
     - 560, 1.47
     - 1.714 mV/mV
     - 138, 1.08
   * - Output mirror M7/M4
     - 4.00 mV/%
     - 749, 1.70
     - 4.00 mV/%
     - 222, 1.37
   * - Q2 copy (M3)
     - 0.64 mV/%
     - 122, 0.68
     - 0.46 mV/%
     - 31, 0.51
   * - R1
     - 2.32 mV/%
     - 17713, 0.08
     - 2.37 mV/%
     - 2791, 0.08
   * - R2
     - 1.68 mV/%
     - 2847, 0.15
     - 1.63 mV/%
     - 696, 0.11
   * - ROUT
     - 4.00 mV/%
     - 6484, 0.24
     - 4.00 mV/%
     - 1193, 0.21
   * - BJT array (not allocated)
     -
     - 0.23
     -
     - 1.94
   * - Total
     -
     - 8844, 3.00
     -
     - 5295, 3.00

The shares of R1, R2 and ROUT are computed from their drawn areas. The MOS
parts then share what the drawn resistors and the BJT array leave, in
proportion to gain times coefficient, so that the root sum of squares is
the 3 mV design target. An offset is modelled as the input pair's spread,
without the load mirror's share. A mirror's current spread is gm/Id times
its threshold spread, with the gm/Id of a 4 x 4 um device at 1 uA.

5 Supply current
================

The supply current books every branch the block holds. They are listed
below.

- The core, both branches of IB, and the Q2 bias copy M3.
- M4 and M7, each VBE1/R1 + (VBE1 - VBE2)/R2 at the condition's unit
  resistance (VREF/(k ROUT)). MS sinks R2's current, which is part of
  M4's, so it is no branch of its own.
- The three OTAs, tail and output stage each, biased from the core gate
  line g1.
- The cascode gate bias chain from VDD to VSS (five resistor units, mgc
  and five more units).
- The start-up pull-up chain (four long pfet_01v8 in series).

On sky130A these come from ngspice runs of the block's own instances,
taken from the block description. The core mirror array runs under an
ideal OA1 that holds its first drain at VBE1 with IB drawn from it, its
other drains held at VBE1 and VBE2, and its cascode gate on the cascode
bias chain. Every OTA's devices on VDD run on the resulting gate line with
their drains at half the supply, which moves their current by about 0.15%
per 100 mV. The pull-up chain ends on VSS, where the sensors hold it while
the core runs. Each branch has a supply source of its own. Any instance on
VDD that falls in no branch (other than M4/M7) stops the run. IB, VBE1 and
VBE2 come from the sizing's core run at the same models and temperature.
ihp-sg13g2 has no block description yet, so its OTAs, regulated-drain
amplifier and start-up are booked at the SG13G2 current budget (5.0 and
0.6 uA) and its core branches from the ideal core run.

The table below gives the branches at tt (1.8 V, 50 C) and at the cold
end of the ff_hot_high corner (1.98 V, 0 C, ff with res low), where the
total is largest.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Branch (uA)
     - sky130A tt
     - sky130A ff_hot_high
     - ihp-sg13g2 tt
     - ihp-sg13g2 ff_hot_high
   * - Core, two branches of IB
     - 3.459
     - 3.901
     - 3.998
     - 4.424
   * - Q2 bias (M3)
     - 1.153
     - 1.300
     - 0.571
     - 0.632
   * - M4
     - 1.003
     - 1.178
     - 1.249
     - 1.388
   * - M7
     - 1.003
     - 1.178
     - 1.249
     - 1.388
   * - Three OTAs
     - 1.852
     - 2.186
     - 5.0 (booked)
     - 5.0 (booked)
   * - Cascode gate bias
     - 0.514
     - 0.678
     - 0
     - 0
   * - Start-up pull-up
     - 0.296
     - 0.470
     - 0.6 (booked)
     - 0.6 (booked)
   * - Total
     - 9.280
     - 10.891
     - 12.668
     - 13.433

The sky130A totals are compared with idd_ua of the tc bench on the
schematic, ``signoff sim signoff/bandgap_sky130.toml tc --schematic
--samples 0`` after ``make views`` at commit e0670e2. That run gave
9.267 uA at tt and 10.852 uA at ff_hot_high (the largest of each 0 to
100 C sweep), 0.1% and 0.4% below the sizing. ``tests/test_bandgap_budget.py``
holds the two within 5%.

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
steps and requires the box TC of the min-max coefficients and that of the
drawn coefficients to lie within 1 ppm/C of the reported ones, and it
regenerates both sizing.toml files and compares them with the committed
ones.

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
   * - unit counts
     - no counts of at most 1000 units meet both ratio tolerances
   * - VBE1 and VBE2 of the supply calculation
     - VBE1 is not above VBE2, because MS would then have to source R2's
       current
   * - block description
     - an instance on VDD belongs to no supply branch, or a branch has no
       instance
   * - branch run
     - the ideal OA1 leaves more than 0.1 mV at its input, or the core
       mirror's supply differs from its three drain currents by more than
       0.1%

The locked limits are read from the project root before the first
simulation, so a run started in another folder neither fails late nor
reads another file.

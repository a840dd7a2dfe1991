=============
Design review
=============

1 Findings of the design review
===============================

The design review of the architecture raised ten findings before any block
was drawn, and the plan was changed for each of them. The failing case, the
severity, the change and the test that must show it are listed below. A
status of "not built" means that the test does not exist yet, and the step
that adds it is named. Sections refer to the architecture.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - A single-stage OTA with a pfet_01v8_lvt input pair cannot lift its
       output above its tail (about 0.72 V at ff and 100 C). The pfet_01v8
       mirror gate needs 1.07 V at ff_hot_high. With a 5T OTA the VBE1 loop
       left W above VBE1 by 67 mV (tt, 100 C) and by 296 mV (ff, 100 C,
       1.98 V).
     - blocker
     - The sky130A OTAs have two stages with an output range of 0.50 V to
       1.10 V, and each loop is compensated for the added pole (section
       5.4).
     - The tc bench at tt, at ff_hot_high and at ff with 100 C and 1.62 V
       prints the output and the input difference of every OTA at 0, 50
       and 100 C. Built: benches/tc.sp prints them, and
       the datasheet Bandgap on sky130A: schematic, section 2 gives them at tt, ss_cold_low,
       ff_hot_high and ff at 1.62 V (commit eec9168). Every output stays
       within the OTA's 0.08 to 1.68 V, every input difference within
       66 uV.
   * - R2
     - Channel-length modulation makes the output mirror ratio k drift,
       because M4's drain follows VBE1 (about -1.7 mV/K) while M7's stays
       at VREF. The box TC from k alone is 50 to 55 ppm/C for pfet_01v8
       4/1, 11.5 ppm/C for 8/4 and 152 ppm/C for sg13_lv_pmos 4/1. The
       M5/M6 copy adds up to 21 ppm/C.
     - blocker
     - M4/M7, M5/M6 and the Q2 bias copy are cascoded (pfet_01v8_lvt
       cascodes on sky130A). On SG13G2 M7 has a regulated drain. The TC
       budget holds a mirror term (sections 5.1 and 5.6). Case S3 below
       extends the regulated drain to M5 on SG13G2.
     - The schematic tc bench runs once with M6 and M7 as ideal copies and
       once with the real devices, and tc_ppm must agree to within 3 ppm/C
       at every corner. Built: ``benches/studies/bandgap_sky130.py r2``.
       The difference is 1.93, 0.69 and 1.23 ppm/C at tt, ss_cold_low and
       ff_hot_high (Bandgap on sky130A: schematic, section 4, commit eec9168).
   * - R3
     - The current budget carried I2 and its copy at 2.0 uA. In fact
       I2 = abs(a2) VBE2 / ROUT = 3.4 uA, so M5 and M6 draw 6.8 uA and
       sky130A needs 14.5 uA instead of 9.7 uA. Scaled the same way,
       SG13G2 draws 26.8 to 29.6 uA at the cold end of the ff_hot_high
       sweep, which is above the 25 uA limit.
     - major
     - Per-kit budget tables are computed from the IR1, I2 and M4
       formulas. M5 runs at I2/N with R2' = N R2, SG13G2 uses
       ROUT = 320 kOhm, and the budget is taken at the cold end of the
       res-low corner (section 5.2).
     - A pytest hand calculation of the supply current from the sizing
       output, compared with idd_ua of the tc bench at ff_hot_high.
       Partly built. ``arolay size`` computes the supply current at tt and
       at 0 C of the ff_hot_high corner (17.8 uA on sky130A, 16.7 uA on
       ihp-sg13g2, the datasheet Sizing, section 5), and tests/test_sizing.py
       checks the function by hand and the committed sky130A total against
       its branches. tests/test_bandgap_budget.py compares the budget
       (17.81 uA) with the schematic's idd_ua at ff_hot_high (16.92 uA,
       commit eec9168) to 10%.
   * - R4
     - The start-up figure could not fail. Under uic the core gate line
       starts at 0 V, which is the fully-on state, so a core without its
       start-up device still started at tt, ss_cold_low and ff_hot_high.
       The settle time came out negative for a healthy slow ramp (VREF in
       band before the ramp ends) and 0 us for a dead circuit (VREF stays
       at its final value of 0 V). The startup_removed fault would have
       passed.
     - major
     - A third case starts from the zero-current state (gate line set to
       VDD by .ic without uic and released at t = 0). settle_us is
       max(0, last exit - ramp end), the window is 100 us, and the window
       length is printed when the final VREF lies outside 384 to 416 mV.
       A DC operating point with a nodeset shows whether the zero state
       exists (section 6).
     - Built. ``benches/startup.py`` runs the cases of section 6 of the
       plan at every corner (the startup row of signoff/bandgap_sky130.toml),
       with settle_us as the last time VREF lies outside 1% of its value at
       the end of the 100 us window, and the window length where that value
       lies outside 384 to 416 mV. The startup_removed fault deletes mkick.
       The schematic misses the row in most cases, so the fault is not a
       test of the start-up device yet (Bandgap on sky130A: schematic, section 6).
       The zero-state check ``benches/startup.py --dc`` holds each state's
       nets and releases them in a DC sweep. At commit 68e14f4 no zero
       state stays an operating point without mkick at any corner.
   * - R5
     - SG13G2 has no TC margin without trim. A PTAT shift common to VBE1
       and VBE2 reaches VREF with the gain a1 + a2 = VREF / VG0-hat
       (0.41), and the npn13G2 saturation-current corner (x0.74, x1.26)
       does not follow the rppd corner (±10%). This term alone gives
       19.3 ppm/C at ss_cold_low, 11.8 ppm/C at ff_hot_high, and 38.5 and
       31.0 ppm/C at the crossings of res bcs with hbt wcs and of res wcs
       with hbt bcs. On sky130A the pnp saturation current follows the
       resistor corner and the term is below 1 ppm/C.
     - major
     - A TC budget per kit (section 5.6). Both SG13G2 crossings are added
       to the crossing runs. If they miss, RP gets a one-point PTAT trim
       through the trim search of signoff, or the misses are listed with
       this analysis. No limit or corner is eased.
     - The schematic tc bench on SG13G2 at both crossings before layout,
       recorded in doc/crossings.rst. Not built. It comes with a later
       step (the crossing runs), and arolay:crossings:sg13g2 stays in the
       pending list until then.
   * - R6
     - The tc1 of res_xhigh_po was taken as -1.47e-3/K. The model gives
       -1.47e-3 - 5e-7 rs, which is -2.47e-3/K at 2000 Ohm/sq
       (±1.5e-4/K at the res corners). VBE1/RB is then nearly flat by
       itself, a flat Banba branch current cannot be made on sky130A, and
       IPTAT has m of about 1.8.
     - major
     - On sky130A Q2 is biased by a copy of VBE2/R2' and the core has no
       Banba resistors. The sizing fits m1 and m2 from the bias that is
       really applied and solves
       a1 = VREF (eta-hat - m2) / (VG0-hat (m1 - m2)), with the solution
       for m1 = 1 and m2 = 0 printed beside it (sections 4 and 5.1).
     - The sizing output lists the fitted m of every bias source, and the
       tc bench runs at the three corners. Partly built, and the fix was
       replaced by T1 and T2 below: the core has Banba resistors on both
       kits, and RP and RB are res_high_po on sky130A. Each sizing.toml
       gives m1 and m2 from the currents of its own run (0.828 and -0.001
       on sky130A, 0.996 and -0.000 on ihp-sg13g2), and
       tests/test_sizing_runs.py holds both sky130A exponents. On the
       sky130A schematic ``benches/studies/bandgap_sky130.py r6`` gives
       m1 = 0.831 and m2 = 0.007, and the tc bench runs at the three
       corners (Bandgap on sky130A: schematic, commit eec9168).
   * - R7
     - The mismatch allocation did not fit the area, and two gains were
       wrong. The allocation needed about 35,600 um2 of devices. Sized by
       the area section instead (1,750 squares of no stated width), R1 at
       1.41 um width has 0.37% sigma, which is 6.5 mV at VREF through its
       gain of 4.4 and so above the 4 mV limit. The core gain is 0.77 per
       mV of OA1 offset rather than 0.1, the resistor terms sum to
       1.13 mV rather than 0.9 mV, and the Q2 bias copy was left out.
     - major
     - Area is allocated in proportion to gain times kit coefficient
       (about 18,000 um2 for 3 mV). Resistor widths are stated, the gains
       are corrected and the design target is 3 mV (section 5.3). The area
       stretch row gives way to the binding mismatch row.
     - A DC sensitivity run (+1% on each resistor, +1 mV on each offset)
       that confirms the gains, then a 40-sample schematic Monte Carlo
       before layout. Partly built. ``arolay size`` recomputes every gain
       from the min-max coefficients, runs the ideal core with 1 mV on OA1
       (0.608 mV/mV on sky130A, 0.620 on ihp-sg13g2) and 1% on the Q2
       copy, measures the kit coefficients from 200 pairs, and allocates
       29,413 um2 on sky130A and 4,432 um2 on ihp-sg13g2 for the 3 mV
       target, with each resistor's width and length (Sizing, section 4).
       tests/test_sizing_runs.py checks the OA1 gain against a hand
       calculation to 5%. On the first sky130A schematic the 40-sample
       Monte Carlo gave 24.5 mV. Built on the revised topology under V1,
       where the sensitivity run and the Monte Carlo (2.70 mV) are
       recorded.
   * - R8
     - OA3 must slew the M5/M6 gate line (14 to 24 pF at the mismatch
       allocation) with a tail of about 1 uA, and it has no bias until the
       core starts. Pulling the line down by about 1.4 V at ss_cold_low
       takes 23 to 39 us of the 50 us budget.
     - minor
     - M5 at I2/N makes the line smaller, the start-up slew current of
       each OTA is sized for under 10 us, and the start-up time budget is
       stated (section 5.7).
     - Superseded. M5 and M6 are gone with the revised topology (V1), and
       so is the study of their mismatch-sized gate line. The study
       ``benches/studies/gate_lines.py`` runs ramp_1us on the drawn
       netlist, where M4 and M7 are at their mismatch area: at
       ss_cold_low and commit d4b35ac g1, g4 and gs stay within 10 mV of
       their final values after 26.3, 67.3 and 82.3 us. The slew of each
       OTA stays with V2 (step 6).
   * - R9
     - Two planted faults could break the build instead of their check.
       The placer refuses a 1:7 or 1:9 ratio around a centred Q1, and a
       pattern edited without its recipe, so ptat_ratio would stop the
       build. An active dummy in a resistor array passes LVS, because
       series and parallel resistors are merged and values are not
       compared.
     - minor
     - ptat_ratio changes the recipe and the pattern together to 1:4,
       which the placer accepts. dummy_active is applied to the BJT array
       or a MOS array (section 7).
     - A signoff run with each fault reports its named check as failed,
       not a build error. Partly covered. tests/test_placement.py checks
       that pattern counts which do not match the ratio are refused (1:7
       against 1:8) and that a generated 1:4 placement keeps both
       centroids at the array centre. ptat_ratio changes the ratio of
       pnp_bandgap to 1:4:16, whose generated pattern the placer accepts,
       and is listed in signoff/bandgap_sky130.toml against
       spec:tc/schematic. ``signoff run signoff/bandgap_sky130.toml`` at
       commit 0119bc9 caught it, and the build of the faulted copy did not
       fail.
       dummy_active is built on the BJT array pnp_bandgap. In
       ``signoff run signoff/prims_sky130.toml`` at commit f6a091a it was
       caught by lvs (Q8 has 8 units in the schematic and 9 in the
       layout), and the build of the faulted copy did not fail.
   * - R10
     - The CI time table had no line for the fault runs or for the
       KLayout LVS run.
     - minor
     - Both were added, for about 45 minutes in all on two cores, to be
       checked against the first CI log (section 9).
     - The first CI log of each configuration, with its times entered in
       doc/ci.rst. Not built. No CI log has been recorded yet. The
       primitive fault runs are timed once step 3 adds them, the KLayout
       LVS run once step 4 adds it, and the bandgap fault runs with a
       later step (the bandgap faults).

2 Cases from a second reading of the plan
=========================================

Four more cases were found by reading the plan against the specification.
They rest on arithmetic with the plan's own figures. None of them has been
simulated, because the bandgap has not been drawn yet. Each rule below is
part of the bandgap design description, and each case keeps its row in the
pending list until its bench passes.

.. list-table::
   :header-rows: 1
   :widths: 5 40 33 22

   * - No.
     - Failing case
     - Rule adopted
     - Status
   * - S1
     - On SG13G2 the start-up can let go while Q1 and Q8 are both still
       off. IB also flows in RB (about 620 kOhm), and below about 0.48 V
       neither transistor conducts. Both OA1 inputs then sit at IB x RB and
       only the offset of OA1 steers the loop. An adverse offset of 1 mV
       pulls the current down to about 0.77 uA, which is 36% of 2.15 uA. A
       start-up released by a copy of the total core current at 20% lets
       go, and the core hangs with no PTAT current. The startup bench has
       no mismatch, so it cannot see this.
     - On SG13G2 the start-up is released only once Q1 and Q8 conduct,
       never on the total core current. The startup bench adds runs with
       the OA1 offset at +3 sigma and at -3 sigma.
     - Not built on SG13G2, because its bandgap is not drawn. Pending row
       bandgap_sg13g2:startup:oa1_offset_3sigma. On sky130A, where the core
       also carries RB, the cases core_rb_plus and core_rb_minus run at 3
       sigma (1.93 mV) and miss (Bandgap on sky130A: schematic, section 6).
       At 0 C the sensors still conduct in the RB state: 7 of 80 samples of
       the startup_rb bench keep it. Three repairs with a comparator on
       b - e8 made the start-up cycle or stall; rb_state_left stays unmet.
   * - S2
     - On sky130A the VBE2 loop can stay dead after the core has released
       the shared start-up. Q2 is biased by a copy of M5, so the VBE2 loop
       has its own zero-current state (M5 off, V = VBE2 = 0). An adverse
       OA3 offset of 0.5 mV (one sigma) makes that state stable. The core
       can start first, because M5 and M6 hang on a gate line of 14 to
       24 pF. The start-up then lets go, I2 stays at zero and VREF rises to
       about 0.9 V. The uic ramps start with the PMOS gates at 0 V, which
       turns the mirrors on, so the bench misses the case.
     - The VBE2 loop gets a start-up path of its own, released by its own
       M5 current. The startup bench adds a case with the core running,
       the gate of M5 at VDD and the OA3 offset at +3 sigma and at
       -3 sigma.
     - Built on sky130A: su5 is held high by a weak pull-up until v rises
       past two sensors, that is until M5 carries current, and mkick5 pulls
       g5 down meanwhile. The cases vbe2_zero_plus and vbe2_zero_minus
       still miss, because OA3 slews g5 back too slowly after the kick
       (Bandgap on sky130A: schematic, section 6).
   * - S3
     - SG13G2 has no room for a plain cascode on M5/M6. The drain of M5
       sits at VBE2 and that of M6 at VBE1, and their difference
       VT ln(density ratio) grows from about 65 mV at 0 C to 100 mV at
       100 C. Scaled from the 50 to 150 ppm/C that M4/M7 showed at 110 mV,
       M5/M6 drift by 16 to 48 ppm/C. Through a gain of 2.1 to VREF this
       is 33 to 100 ppm/C, against a budget share of 2 ppm/C and a total
       limit of 25 ppm/C.
     - On SG13G2 the drain of M5 is held at V(W) by a second regulated
       common-gate device that feeds node V. Its amplifier is counted in
       the current budget, and its loop is measured by the loop bench.
     - Not built. Pending row bandgap_sg13g2:tc:m5_m6_drain_regulation.
   * - S4
     - The regulated-drain loop on SG13G2 has no probe, so its phase
       margin is never measured. The loop bench finds loops by their probe
       resistors and would print three figures. A fourth loop with 30 deg
       of margin would go unseen.
     - Every regulated-drain amplifier is counted as a loop and has a
       probe resistor at its output. The expected loop count of each kit
       is written in the kit table of the loop bench, and the bench fails
       unless it prints exactly that many figures. On SG13G2 the count
       holds the OTA loops and every regulated-drain amplifier.
     - Built for sky130A: ``benches/loop.py`` finds the output probes of
       the flat netlist, replaces each with a Tian probe and exits with 2
       unless it finds the kit's loop count (3 on sky130A), and
       tests/test_loop_bench.py removes one probe and sees it fail. The
       SG13G2 count of 5 waits for its bandgap. Pending row
       bandgap_sg13g2:phase_margin:regulated_drain_loops.

3 Cases found by simulation of the kit models
=============================================

Three cases came from ngspice runs of the kit devices with ideal
amplifiers and mirrors, after the first step. They replace the fix of R6.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - No.
     - Failing case
     - Rule adopted
     - Status
   * - T1
     - ngspice drops the tc1 and tc2 of res_xhigh_po, whose body
       resistance is an expression. Bias currents through it would follow
       1/R(T) in silicon only, and VBE1 and VBE2 would move together by
       about 60 ppm/C at VREF, which no run here would show.
     - RP and RB use res_high_po on sky130A, whose temperature coefficient
       ngspice keeps. R1, R2', ROUT stay res_xhigh_po, because only their
       ratios reach VREF. An own study reruns the tc bench with the
       model's tc1 and tc2 applied.
     - Built in step 2 for the sizing. The sizing's resistor run gives
       res_xhigh_po below 1.4e-6/K at every width, res_high_po +5.5e-4/K
       and rppd +1.85e-4/K, and tests/test_sizing_runs.py holds the three.
       ``benches/studies/bandgap_sky130.py t1`` reruns the sky130A tc
       bench with the model's tc1 and tc2 on res_xhigh_po: tc_ppm moves by
       0.4 ppm/C or less at each corner (Bandgap on sky130A: schematic, section 4,
       commit eec9168).
   * - T2
     - Q2 biased by a copy of VBE2/R2' has m of about -1.1 in ngspice,
       which asks for a density ratio above 2,000.
     - Q2 takes a copy of the Banba branch current on both kits.
     - Built in the sizing. The fitted m2 is -0.001 on sky130A and -0.000
       on ihp-sg13g2, and 0.007 for the Q2 current of the sky130A
       schematic (Bandgap on sky130A: schematic, section 4). The restart case of
       the sky130A VBE2 loop (S2) is a case of the start-up bench.
   * - T3
     - eta-hat depends on the current, and the three-point fit is
       ill-conditioned, so the closed form alone leaves a large residue.
     - Each transistor is fitted at its own current, the density ratio is
       iterated a fixed number of times (else held at 20), and a1 is
       refined for the least box TC with VREF held.
     - Built. The closed form leaves 7.6 ppm/C on sky130A and
       82.1 ppm/C on ihp-sg13g2, and the min-max coefficients 0.19 and
       12.3 ppm/C (Sizing, section 2). tests/test_sizing_runs.py
       requires the sky130A residue to lie within 1 ppm/C of a separate
       sweep in 1 C steps.

4 Cases found in the sizing step
================================

The sizing runs of step 2 found three more cases. Each is recorded with
the figure of its run.

.. list-table::
   :header-rows: 1
   :widths: 5 40 30 25

   * - No.
     - Failing case
     - Rule adopted
     - Status
   * - U1
     - Without ``ngbehavior=hsa``, a ``.dc temp`` sweep in ngspice is
       path-dependent. The sky130A pnp at 1 uA gave a VBE at 50 C 0.45 mV
       higher from a sweep started at 0 C than from a deck run at 50 C
       alone, and ihp-sg13g2 MOS currents differed by up to 3.7e-4 under
       the kit's own start-up file, which signoff also uses for that kit.
       The fits of the plan's sky130A table that name a dc sweep may carry
       this error.
     - The sizing solves one operating point per temperature. The tc bench
       of each kit either does the same or is shown to agree with it at
       one corner before its figures are used.
     - Built in the sizing; tests/test_spice.py holds the loop against a
       fresh deck. The tc bench comes with a later step, and its rule is
       part of the bandgap_sg13g2 and bandgap_sky130 pending rows.
   * - U2
     - The npn13G2 mismatch model spreads the emitter area of every
       instance by 10%, whatever its size. A pair of units differs by
       3.9 mV in VBE, so a single-unit Q1 alone puts about 7 mV of spread
       on VREF, above the 4 mV limit.
     - The 1:8:16 array is repeated 16 times on ihp-sg13g2 (16, 128 and
       256 units), which brings the BJT term to 1.94 mV.
     - Built in the sizing. The units then run at lower current, and the
       min-max residue rises from 7.6 to 12.3 ppm/C (U3).
   * - U3
     - With the 16-fold array at 1 uA of PTAT current, the ihp-sg13g2
       min-max residue at tt is 12.3 ppm/C with ideal amplifiers and
       mirrors, above the 6.6 ppm/C of the TC budget and the 10 ppm/C
       stretch row, before any corner or mirror term.
     - No limit is eased. The density ratio and the PTAT current are
       open for a search in the schematic step.
     - Open, within the bandgap_sg13g2 pending rows.

5 Cases found on the first sky130A schematic
============================================

The sign-off runs and layout probes of the first sky130A schematic raised
seven cases (V1 to V7), and the plan was changed for each of them. The
sky130A schematic was then redrawn on the revised topology (R2 from W to V
with the sink MS, M5, M6 and R2' removed). A status of "not built yet"
names the step that adds the test.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - V1
     - The M5/M6 copy of I2 carried the subtracted term, so a copy error
       reached VREF with about 13 mV per 1%, and R1 and R2' with 16.6 and
       12.6 mV per 1%. The 40-sample Monte Carlo gave 30.1 mV sigma
       (7.5%) against 4 mV.
     - blocker
     - VBE2 is subtracted as a voltage across R2 from W to V, with the
       NMOS sink MS at V driven by OA3. M5, M6 and R2' are removed,
       R2 = k ROUT/abs(a2) and R1 = k ROUT/(a1 + a2) (sections 5.1, 5.3).
     - Built. The sky130A schematic is redrawn on this topology. The DC
       sensitivity run ``benches/studies/bandgap_sky130.py r7`` at commit
       d4b35ac agrees with the formulas of section 5.3, evaluated at the
       block's own a1, a2, VBE1 and VBE2, within 0.1% for R1, R2, ROUT,
       OA2 and OA3, 1.4% for OA1 and 6.3% for k, and the study fails unless
       every row agrees within 10%. The 40-sample Monte Carlo of
       ``signoff sim signoff/bandgap_sky130.toml tc --schematic`` at
       commit 1c63b18 gives 2.70 mV (0.67%) with 40 of 40 samples
       (Bandgap on sky130A: schematic, section 3).
   * - V2
     - The OTAs were starved and over-compensated. Tails of 0.2 uA behind
       41 pF Miller capacitors slewed the gate lines at 3.3 to
       5.2 mV/us, and every zero-state case missed the startup row.
     - blocker
     - Each OTA slews its gate line at 0.1 V/us or more, preferably as a
       single stage whose output is the gate line (sections 5.1, 5.7).
     - Not built yet. The startup bench runs on the revised schematic
       and misses, with the figures of ``bandgap_sky130:spec:startup*`` in
       the pending list. A trial of single-stage OTAs met the loop rows
       but not this one (Y1).
   * - V3
     - PSRR at 1 kHz was 15 to 19 dB, because the OTA output stages held
       the PMOS gate lines to VSS at 1 kHz.
     - major
     - PMOS gate lines referred to VDD by a single-stage OTA whose output
       is the gate line (section 5.1).
     - Not built yet (step 6). The psrr bench on the revised schematic gives 9.0 to
       11.0 dB at 1 kHz (``signoff run`` at commit d4b35ac), listed as
       ``arolay:stretch:psrr``.
   * - V4
     - 11 of 40 Monte Carlo samples gave no value in CI (out-of-range
       errors in the res_xhigh_po expression during gmin stepping, or
       the 12-minute limit).
     - major
     - Every sample converges without gmin stepping (sections 5.3, 9).
     - Built. No operating point of the tc sweep falls back to gmin or
       source stepping at any corner or in any of the 40 samples:
       ``benches/direct.py`` counts them after each run, and the own rows
       direct_solve and direct_solve_mc require 0 (``signoff run`` at
       commit d4b35ac). The cause in CI was the sweep's start from nodesets
       on the gate lines alone. The tc deck now sets every top-level net and
       the OTAs' inner nets (Bandgap on sky130A: schematic, section 2). The
       spec group's time is in the README.
   * - V5
     - The SG13G2 sizing chose the 16-fold BJT array on mismatch alone,
       which put Q2 at 2.2 nA a unit and raised the residue from 7.6 to
       12.3 ppm/C.
     - major
     - The multiple is chosen on TC and mismatch together, with the Q2
       unit current at or above about 50 nA (section 4).
     - Not built yet. The SG13G2 sizing still takes the 16-fold array
       (``designs/bandgap/ihp-sg13g2/sizing.toml`` lists multiples 1 and
       16 with 7.6 and 12.3 ppm/C), and the SG13G2 tc bench does not
       exist. The pending row ``bandgap_sg13g2:tc_stretch:curvature_residue``
       holds it.
   * - V6
     - Large MOS units could not be tiled. A probe array of 8 um pfet
       units failed Magic's LU.3 (p-diffusion more than 15 um from an
       n-tap) 16 times in its two core rows, because the tiler drew taps
       only in the ring. The bandgap's mirrors therefore stayed at 4 um
       units, far below their mismatch area.
     - major
     - The tiler draws contacted tap rows inside the array wherever the
       kit's latch-up reach needs them, placed symmetrically about the
       array centre (section 3.4).
     - Built. ``prims_sky130`` holds mirror arrays of 8 um and 20 um
       units of pfet_01v8, pfet_01v8_lvt and nfet_01v8 with one and three
       tap rows, and ``prims_sg13g2`` arrays of 8 um and 10 um units of
       sg13_lv_nmos and sg13_lv_pmos with up to two. ``signoff run`` of
       both ended SIGNOFF PASS at commit 230474e, and ``make
       check-rings`` and ``make lvs-klayout`` passed at the same commit.
       ``tests/test_taprows.py`` places tap rows for a reach just inside
       and just outside the kit value, on even and odd row counts, and
       runs the centroid, edge-dummy and ring checks on arrays that have
       them. The arrays of ``tests/cases/taprows/`` fail LU.2, LU.3, LU.a
       or the own LU.b check when drawn without tap rows.
   * - V7
     - The SG13G2 KLayout LVS deck removes devices with all terminals on
       one net from the layout netlist only (``purge_devices`` in its
       model mapping), so every array failed against a CDL view that
       listed its dummies.
     - minor
     - The CDL view leaves out devices whose terminals are all on one
       net, and the SPICE view keeps them for netgen (section 3.4).
     - Built. ``make lvs-klayout`` passed on every SG13G2 unit and array
       in the clean-clone ``.ci/run`` of commit c39daef, and
       ``tests/test_lvs_klayout.py`` requires the deck to fail
       ``npn_1x8`` drawn with the dummy_active patch and to pass it drawn
       without.

6 Cases from a review of the revised plan
=========================================

The revised plan was read against the kit figures before the schematic was
redrawn, which raised four cases.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - W1
     - On SG13G2, OA3 cannot pull MS's gate low enough (0.26 V at
       ss, hbt wcs, 0 C and 0.10 V at ff, hbt bcs, 100 C for MS at 4/1),
       below the tail of an NMOS-input stage.
     - blocker (SG13G2)
     - A second stage for OA3 and the regulated-drain amplifier, or MS
       drawn at about 0.3/20 (sections 5.2, 5.4).
     - Not built yet. The SG13G2 bandgap has no schematic, and the pending
       row ``bandgap_sg13g2:tc:ms_gate_drive`` holds it.
   * - W2
     - A pfet_01v8 output mirror at W/L 0.16 puts M4's gate at 0.09 V at
       ss_cold_low, and a cascode bias of 0.2 V left M4 at the edge of
       saturation.
     - major
     - M4/M7 in pfet_01v8_lvt at about 300 um2 a device, and a cascode
       bias that leaves about 0.45 V across M4 (sections 5.1, 5.3).
     - Built. M4 and M7 are two units each of two stacked pfet_01v8_lvt
       3.5/20 under a pfet_01v8_lvt cascode (W/L 7/40, 280 um2). The tc
       bench prints each gate line and each mirror's VSD: M4 keeps 0.457 V
       at ss_cold_low and 0 C, and g4 spans 0.59 to 1.10 V over the three
       corners (commit 1c63b18). Measured alone on the tt_mm models, the
       M7/M4 ratio has 0.32% sigma.
   * - W3
     - Two kits of 40 samples at a minute each do not fit the 60-minute
       CI on two cores.
     - major
     - About 12 s an extracted tc sample on one thread (section 9).
     - Partly built. One mismatch sample of the schematic takes 10.1 s of CPU on
       one thread (commit 1c63b18). No extracted sample exists before the
       layout (step 7), and the ``.ci/run`` time is in the README.
   * - W4
     - A capacitor from a PMOS gate line to VDD does almost nothing for
       PSRR behind a Miller OTA, whose output impedance at 1 kHz is about
       1/gm2.
     - minor (stretch row)
     - Gate lines driven by a high-impedance output referred to VDD
       (section 5.1).
     - Not built yet (step 6, with V3).

7 Cases from a trial of the revised topology
============================================

A trial of the revised topology on the first schematic's netlist raised
three more cases.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - X1
     - The VBE1 and VBE2 loops are coupled through R2. With the first
       Miller OTAs the OA2 loop had 18.6 deg at tt.
     - blocker
     - The two loops are compensated together and each is broken with
       the other closed (section 5.1).
     - Built. MS is degenerated by one resistor unit, and the loops are
       separated the other way round from the fix's example: the VBE1
       loop crosses at 40 to 48 kHz and the VBE2 loop at 4.6 to 7.5 kHz.
       The loop bench breaks each loop with the others closed and gives
       81.9 to 90.2 deg on the VBE1 loop and 121.9 to 132.5 deg on the
       VBE2 loop at the three corners (``signoff run`` at commit d4b35ac).
       Undegenerated, the VBE2 loop had 39.7 deg at ff_hot_high.
   * - X2
     - ngspice applies only the contact heads' tc of res_xhigh_po, so
       ratio resistors of different unit length drift apart in
       simulation (4.3 ppm/C at tt in the trial).
     - major
     - R1, R2 and ROUT from units of one geometry (section 5.1).
     - Built. R1, R2 and ROUT are 112, 18 and 41 units of one
       res_xhigh_po unit (2.85 x 13.57 um), from ``arolay size``. The
       study ``benches/studies/bandgap_sky130.py t1`` at commit d4b35ac
       reruns the tc bench with the model's tc1 and tc2 applied: tc_ppm
       moves from 1.72 to 2.39 ppm/C to 0.65 to 1.96 ppm/C and VREF by
       0.05 mV or less.
   * - X3
     - After a 1 us ramp, while MS's gate was still low, V followed W up
       to 1.46 V and VREF overshot to 0.87 V.
     - major
     - OA3 turns MS on before OA2 drives W up (section 5.7).
     - Not met yet (step 6). In the startup bench at commit d4b35ac every case misses at
       every corner. At ss_cold_low v still sat at w at the end of the
       1 ms ramp, with MS not yet on, and the VBE2 loop settles with a time
       constant of about 25 us (Bandgap on sky130A: schematic, section 6).

8 Cases from a trial of single-stage OTAs
=========================================

A study variant of the sky130A schematic with single-stage current-mirror
OTAs, each output being its gate line, raised one more case (the datasheet
Bandgap on sky130A: schematic, section 6.4).

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 26 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - Y1
     - The slew of 0.1 V/us and the loop margins cannot both be had from
       a single stage in weak inversion on this network. The input
       capacitance of OA2 at w, and of OA3 at v behind R2, puts the pole
       of w at 35 to 42 kHz while v floats. The VBE1 loop then crosses
       above that pole and rings in the VBE2 loop's own measurement. Such
       a stage slews at about 0.43 V times its own unity-gain frequency,
       so 0.1 V/us needs about 230 kHz. Compensated for 62 deg or more on
       every loop, the trial took 83 to 99 us to settle g4 in every case
       but the 1 ms ramp.
     - blocker
     - Not decided. Less input capacitance at w and v (the same pair at a
       sixteenth of its area moves the pole to 241 to 376 kHz, at four
       times the offset), or start-up aids that move g4 and gs and are
       released by their own loops, or an amplifier whose output current
       is not bounded by its tail (class AB).
     - Study ``python benches/studies/single_stage.py --startup`` at
       commit 583c108: the three variants' margins, the pole of w with
       the drawn and the small pair, and the start-up cases of the
       compensated variant at the three corners. Not met. The drawn
       block keeps its two-stage OTAs.

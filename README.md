# arolay

arolay is a Python library of matched layout primitives and an array compiler for SKY130 (`sky130A`) and IHP SG13G2 (`ihp-sg13g2`). A primitive is written once as a placement, a grid of unit devices with a label in every slot. The tiler draws it into GDS and the netlister writes its SPICE subcircuit from the same object, so the layout and the schematic that LVS compares are never typed apart. LEF and an xschem symbol are written from the tiler's pin list.

The first block built from the library is a low-voltage curvature-corrected bandgap, VREF = a1 VBE1 + a2 VBE2 summed in current mode, specified on both kits. Its design rules stand in `designs/bandgap/README.rst`, and its sizing on both kits in `doc/sizing.rst`. The sky130A schematic is built from library primitives on the revised topology (VBE2 subtracted as a voltage across R2, with the sink MS driven by OA3) and characterised in `doc/bandgap_sky130.rst`; it has no layout yet, and the SG13G2 bandgap is not built. Its sign-off, `signoff/bandgap_sky130.toml`, runs the benches tc (`benches/tc.sp`, the 40-sample Monte Carlo, and `benches/direct.py`, which counts the operating points that fell back to gmin or source stepping), loop (`benches/loop.py`, a Tian probe at each OTA output), startup and startup_dc (`benches/startup.py`), startup_rb (the same script with `--rb`: the core's RB state held and slowly released with the start-up device in place, in each of 40 mismatch samples at 0 C at ss_cold_low and tt), psrr and noise at tt, ss_cold_low and ff_hot_high, and the faults ptat_ratio and startup_removed. VREF, TC, supply current, the Monte Carlo sigma and the loop margins meet the specification on the schematic, with every sample solved without gmin stepping; the start-up cases, the RB-state row (7 of the 80 samples keep the RB state) and the psrr stretch row miss, and each stands in `signoff/pending`. The zero-state check finds no zero-current state that holds without the start-up device at any corner, so the startup_removed fault cannot be shown there either.

## 1 Cells

Every unit of the sky130A kit table is built alone, and every array of the catalogue `designs/primitives/sky130A.toml` is built from its units, by `make all`. All of them are signed off in `prims_sky130`. The figures below come from `signoff run signoff/prims_sky130.toml` (SIGNOFF PASS, every cell clean in DRC, LVS, PEX and LEF) at commit f6a091a, and those of the cells added with the tap rows (the 8 um and 20 um units, `pfetlvtcasc_w3p5_l2x20` and their arrays) from the same command at commit 230474e (SIGNOFF PASS, 53 cells clean in DRC, LVS, PEX and LEF, both faults caught). The size is the LEF size, and the wiring is the capacitance of the extracted wiring (no wire resistance is extracted). The `pnp_w3p40` row comes from the same command at commit c65c240 (SIGNOFF PASS, 52 cells clean in DRC, LVS, PEX and LEF, both faults caught): the unit's collector psdm reaches 0.125 um past its 7.42 um pitch, so that it encloses the collector tap on the lone cell's outer edge (psd.5a), and the arrays keep the pitch and their sizes. `signoff`'s DRC did not report that enclosure on the lone cell, so `tests/test_leaf_pnp.py` checks the implant enclosure of the lone `pnp_w3p40`; no other cell is checked for it by the project's tests.

The units are listed below. Each is drawn from kit layers by a leaf module in `arolay/leaves/`.

| Unit | Device | Size W x L (um) | Cell (um) | Wiring (fF) |
|---|---|---|---|---|
| `pnp_w3p40` | pnp_05v5 W3p40L3p40 | emitter 3.40 x 3.40 | 7.67 x 7.67 | 3.40 |
| `nfet_w2l2` | nfet_01v8 | 2 x 2 | 3.08 x 3.44 | 2.06 |
| `pfet_w2l2` | pfet_01v8 | 2 x 2 | 3.19 x 3.67 | 3.80 |
| `pfetlvt_w2l1` | pfet_01v8_lvt | 2 x 1 | 2.19 x 3.67 | 2.85 |
| `pfet_w8l8` | pfet_01v8 | 8 x 8 | 9.19 x 9.67 | 17.04 |
| `pfet_w20l20` | pfet_01v8 | 20 x 20 | 21.19 x 22.26 | 73.84 |
| `pfetlvt_w8l8` | pfet_01v8_lvt | 8 x 8 | 9.19 x 9.67 | 17.04 |
| `pfetlvt_w20l20` | pfet_01v8_lvt | 20 x 20 | 21.19 x 22.26 | 73.84 |
| `nfet_w8l8` | nfet_01v8 | 8 x 8 | 9.08 x 9.44 | 5.57 |
| `nfet_w20l20` | nfet_01v8 | 20 x 20 | 21.08 x 22.10 | 14.75 |
| `pfetcasc_w2l2` | pfet_01v8 under a pfet_01v8_lvt cascode | 2 x 2 and 2 x 1 | 4.61 x 3.67 | 5.75 |
| `pfetcasc_w4l2` | pfet_01v8 under a pfet_01v8_lvt cascode | 4 x 2 and 4 x 1 | 4.61 x 5.67 | 8.51 |
| `pfetlvtcasc_w3p5_l2x20` | two pfet_01v8_lvt gates in series under a pfet_01v8_lvt cascode | 3.5 x 20 twice and 3.5 x 1 | 42.77 x 5.17 | 42.35 |
| `rxhigh_w2p85_l20` | res_xhigh_po_2p85 | 2.85 x 20 | 4.37 x 24.68 | 4.09 |
| `rxhigh_w0p69_l20` | res_xhigh_po_0p69 | 0.69 x 20 | 2.31 x 24.68 | 3.02 |
| `rhigh_w0p35_l20` | res_high_po_0p35 | 0.35 x 20 | 2.31 x 24.68 | 2.84 |
| `mim_w5` | cap_mim_m3_1 | 5 x 5 | 5.84 x 6.40 | 4.92 |

The arrays are listed below. Each has one ring of dummies on every edge and a closed tap guard ring (ptap, or ntap in one n-well for the PMOS arrays), and the patterns are given with the top row first.

| Array | Unit | Devices | Core pattern | Cell (um) | Wiring (fF) |
|---|---|---|---|---|---|
| `pnp_1x8` | `pnp_w3p40` | Q1 (1), Q8 (8) | `BBB/BAB/BBB` | 42.13 x 38.35 | 48.4 |
| `pnp_bandgap` | `pnp_w3p40` | Q1 (1), Q8 (8), Q2 (16) | generated 5 x 5, Q1 at the centre | 58.27 x 53.19 | 138.9 |
| `res_ratio` | `rxhigh_w2p85_l20` | RA (2 in series), RB (4 in series) | `BABBAB` | 30.08 x 76.30 | 45.0 |
| `mirror` | `pfet_w2l2` | MA (2), MB (8) | `BBABB/BBABB` | 25.14 x 12.93 | 72.0 |
| `mirror_cascode` | `pfetcasc_w4l2` | MA (2), MB (8), each with its cascode | `BBABB/BBABB` | 38.98 x 20.93 | 176.3 |
| `mirror_long` | `pfetlvtcasc_w3p5_l2x20` | MA (2), MB (2), each with its cascode | `AB/BA` | 178.87 x 18.93 | 601.6 |
| `pair` | `pfetlvt_w2l1` | MA (4), MB (4) | `ABBA/BAAB` | 17.61 x 12.93 | 50.3 |
| `nmirror` | `nfet_w2l2` | MA (4), MB (4) | `ABBA/BAAB` | 22.26 x 12.62 | 33.5 |
| `mirror_w8l8` | `pfet_w8l8` | MA (4), MB (8) | `ABBABB/BBABBA` | 75.97 x 37.68 | 428.8 |
| `mirror_w20l20` | `pfet_w20l20` | MA (4), MB (4) | `ABBA/BAAB` | 130.31 x 87.18 | 1452.3 |
| `mirror_lvt_w8l8` | `pfetlvt_w8l8` | MA (4), MB (4) | `ABBA/BAAB` | 58.31 x 37.68 | 316.4 |
| `mirror_lvt_w20l20` | `pfetlvt_w20l20` | MA (4), MB (4) | `ABBA/BAAB` | 130.31 x 87.18 | 1452.3 |
| `nmirror_w8l8` | `nfet_w8l8` | MA (4), MB (4) | `ABBA/BAAB` | 58.26 x 37.37 | 95.9 |
| `nmirror_w20l20` | `nfet_w20l20` | MA (4), MB (4) | `ABBA/BAAB` | 130.26 x 86.87 | 218.3 |
| `mim_array` | `mim_w5` | CA (4), CB (4) on one bottom plate | `ABBA/BAAB` | 43.09 x 29.53 | 76.8 |

The Q1, Q8 and Q2 counts of `pnp_bandgap` are those of `designs/bandgap/sky130A/sizing.toml` (multiple 1), and a test keeps the two equal. The sizing does not call for the pnp_05v5 W0p68L0p68 unit, so that unit is not drawn.

The ports of each array are listed below, in subcircuit order.

| Array | Ports | Tie net (dummies and guard ring) |
|---|---|---|
| `pnp_1x8` | E1 E8 B C | C |
| `pnp_bandgap` | E1 E8 E2 B C | C |
| `res_ratio` | RA1 RA2 RB1 RB2 VSS | VSS |
| `mirror` | DA DB G VDD | VDD |
| `mirror_cascode` | DA DB MA MB GC G VDD | VDD |
| `mirror_long` | DA DB MA MB GC G VDD | VDD |
| `pair` | DA DB INP INN S | S (the pair's own n-well) |
| `nmirror` | DA DB G VSS | VSS |
| `mirror_w8l8` | DA DB G VDD | VDD |
| `mirror_w20l20` | DA DB G VDD | VDD |
| `mirror_lvt_w8l8` | DA DB G VDD | VDD |
| `mirror_lvt_w20l20` | DA DB G VDD | VDD |
| `nmirror_w8l8` | DA DB G VSS | VSS |
| `nmirror_w20l20` | DA DB G VSS | VSS |
| `mim_array` | CA CB BOT VSS | VSS |

A net that lies in one row ends in a met2 pin (met5 on the MIM array). A net that spans rows is collected by a met3 column (met4 on the MIM array) to the left of the guard ring, with its pin at the top of the column. The tie net's pin is on the guard ring in met1, and the common bottom plate BOT is pinned on met3 over the top centre slot.

Each array carries a ratio row of its own in `signoff/prims_sky130.toml` beside the locked `pnp_ratio` row. Every bench drives the extracted array at equal bias, so the hand value is the unit count ratio. The table gives the spec table of the run above (`build/signoff/prims_sky130/spec/table.md`) at the three corners.

| Row | Bench | Array | Limit | Hand value | tt | ss_cold_low | ff_hot_high |
|---|---|---|---|---|---|---|---|
| `pnp_ratio` (locked) | `ratio.sp` | `pnp_1x8` | 7.92 to 8.08 | 8 | 8 | 8 | 8 |
| `pnp_bandgap_q8` | `pnp_bandgap_ratio.sp` | `pnp_bandgap` | 7.92 to 8.08 | 8 | 8 | 8 | 8 |
| `pnp_bandgap_q2` | `pnp_bandgap_ratio.sp` | `pnp_bandgap` | 15.84 to 16.16 | 16 | 16 | 16 | 16 |
| `res_ratio` | `res_ratio.sp` | `res_ratio` | 1.98 to 2.02 | 2 | 2.0004 | 2.0003 | 2.0005 |
| `mirror_ratio` | `mirror_ratio.sp` | `mirror` | 3.96 to 4.04 | 4 | 4 | 4 | 4 |
| `cascode_ratio` | `cascode_ratio.sp` | `mirror_cascode` | 3.96 to 4.04 | 4 | 4 | 4 | 4 |
| `mirror_long_ratio` | `mirror_long_ratio.sp` | `mirror_long` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `pair_ratio` | `pair_balance.sp` | `pair` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `nmirror_ratio` | `nmirror_ratio.sp` | `nmirror` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `mirror_w8l8_ratio` | `mirror_w8l8_ratio.sp` | `mirror_w8l8` | 1.98 to 2.02 | 2 | 2 | 2 | 2 |
| `mirror_w20l20_ratio` | `mirror_w20l20_ratio.sp` | `mirror_w20l20` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `mirror_lvt_w8l8_ratio` | `mirror_lvt_w8l8_ratio.sp` | `mirror_lvt_w8l8` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `mirror_lvt_w20l20_ratio` | `mirror_lvt_w20l20_ratio.sp` | `mirror_lvt_w20l20` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `nmirror_w8l8_ratio` | `nmirror_w8l8_ratio.sp` | `nmirror_w8l8` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `nmirror_w20l20_ratio` | `nmirror_w20l20_ratio.sp` | `nmirror_w20l20` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `mim_array_ratio` | `mim_ratio.sp` | `mim_array` | 0.99 to 1.01 | 1 | 1.0008 | 1.0007 | 1.0009 |

The unit `pfetlvtcasc_w3p5_l2x20` and the array `mirror_long` draw the bandgap's output mirror (M4 and its copy M7) at its mismatch area. The kit's pfet_01v8_lvt models stop at L = 20.2 um, so each unit holds two 20 um gates in series on one diffusion strip. Their poly is joined above the diffusion under one head and one gate bar, and the 0.21 um of diffusion between them carries no contact. Two units in parallel make a device of W/L = 7/40 = 0.175 and 280 um2 of gate. The bench holds both gates 1.1 V below VDD, which an ngspice run of the schematic puts at least 0.48 V above the threshold at every corner, so both devices run in strong inversion. MA then carries 1.83 uA at tt, 1.25 uA at ss_cold_low and 2.40 uA at ff_hot_high in the sign-off run. The farthest diffusion of the array lies 8.8 um from the centre of a tap contact of the guard ring, against the 15 um of LU.3, as a script measured it on the built GDS.

The node between two gates in series is listed as internal in the kit table. Each slot has a net of its own for it, named after its instance (`MA_0_n`, and `D_3_n` in a dummy), and it is neither a port nor a recipe pin. Magic extracts it as one node in each unit, and netgen matches the array with 23 nets on both sides. The two long gates of a dummy lie in parallel between VDD and the dummy's own node, and netgen merges them on both sides.

The units of 8 x 8 um and 20 x 20 um draw the large mirrors and OTA input pairs of the bandgap. Four 8 um units make 256 um2 of gate, near the 300 um2 of a device of the output mirror, and four 20 um units make 1,600 um2, near the 1,500 um2 of a side of an OTA input pair. Each array is a common-centroid core of two rows with one ring of dummies.

The tiler put the tap rows listed below into the six arrays. They were counted in the built GDS as row steps larger than the row pitch. Each 8 um array has one tap row, between its two core rows. Each 20 um array has one in every gap, so every row of units, dummies included, lies between two taps. `arolay.checks.rings`, `arolay.checks.centroid` and `arolay.checks.edge_dummies` pass on all six arrays.

| Array | Rows with dummies | Row pitch (um) | Step at a tap row (um) | Tap rows |
|---|---|---|---|---|
| `mirror_w8l8` | 4 | 8.83 | 9.58 | 1 |
| `mirror_w20l20` | 4 | 20.83 | 21.58 | 3 |
| `mirror_lvt_w8l8` | 4 | 8.83 | 9.58 | 1 |
| `mirror_lvt_w20l20` | 4 | 20.83 | 21.58 | 3 |
| `nmirror_w8l8` | 4 | 8.78 | 9.53 | 1 |
| `nmirror_w20l20` | 4 | 20.78 | 21.53 | 3 |

The benches of the new arrays bias them as the benches of `mirror` and `nmirror` do. The PMOS gates sit 1.1 V below VDD with both drains at the gate voltage, and the NMOS gates sit at 0.7 V with both drains at half the supply. MA of `mirror_w8l8` carries 1.81 uA at tt, 0.46 uA at ss_cold_low and 4.31 uA at ff_hot_high, and MA of `mirror_w20l20` carries 1.72 uA, 0.43 uA and 4.13 uA. MA of each low-vt and NMOS array carries between 10.9 uA and 56.9 uA at every corner.

A unit drawn alone has its bulk tap below its diffusion. Where the diffusion reaches farther than the kit's latch-up reach above the centre of that tap (the 20 um units, whose diffusion top lies 20.57 um above it), the leaf draws a second tap above the unit. Without it Magic reported LU.2 on `nfet_w20l20` and LU.3 on `pfet_w20l20` and `pfetlvt_w20l20` at the top of the diffusion beside the gate. In an array the tap rows take its place.

The extraction holds no wire resistance and the runs hold no mismatch, so a ratio row shows a miscounted, miswired or missing unit, not a gradient. The resistor chain RA measures 28.70 kOhm at tt, which agrees with the 14.36 kOhm that a lone `rxhigh_w2p85_l20` gives in ngspice at tt (two strips in series). The MIM capacitor CA measures 246.9 fF at tt. By hand, four 5 um plates give 4 x (2.0 fF/um2 x 25 um2 + 0.19 fF/um x 20 um) = 215.2 fF with the typical camimc and cpmimc of the kit, and the extracted netlist of the same run holds 34.7 fF of wiring from CA to BOT, CB and VSS, which makes 249.9 fF, 1.2% above the simulated figure.

The SG13G2 cells are built the same way from `designs/primitives/ihp-sg13g2.toml` and signed off in `prims_sg13g2`. Their devices are drawn by the kit's own SG13_dev PCells, which `arolay/leaves/sg13g2_pcell.py` runs under `klayout -zz` with string parameters, and each leaf adds the metal, contacts, implant and well that let the unit tile. The figures below come from `signoff run signoff/prims_sg13g2.toml` (SIGNOFF PASS, both faults caught) at commit 2c0c88a.

| Unit | Device | Size W x L (um) | Cell (um) | Wiring (fF) |
|---|---|---|---|---|
| `npn13g2_1` | npn13G2, Nx = 1 | emitter 0.07 x 0.90 | 6.72 x 7.13 | 1.02 |
| `lvnmos_w2l1` | sg13_lv_nmos | 2 x 1 | 1.95 x 3.11 | 0.98 |
| `lvnmos_w4l1` | sg13_lv_nmos | 4 x 1 | 1.95 x 5.11 | 1.65 |
| `lvpmos_w2l2` | sg13_lv_pmos | 2 x 2 | 3.52 x 3.44 | 1.38 |
| `lvnmos_w8l8` | sg13_lv_nmos | 8 x 8 | 8.95 x 9.11 | 8.53 |
| `lvnmos_w10l10` | sg13_lv_nmos | 10 x 10 | 10.95 x 11.11 | 12.36 |
| `lvpmos_w8l8` | sg13_lv_pmos | 8 x 8 | 9.52 x 9.44 | 8.90 |
| `lvpmos_w10l10` | sg13_lv_pmos | 10 x 10 | 11.52 x 11.44 | 12.83 |
| `rppd_w1l10` | rppd | 1 x 10 | 2.07 x 11.22 | 3.91 |
| `cmim_w5` | cap_cmim | 5 x 5 | 8.10 x 8.00 | 3.06 |

The SG13G2 arrays are listed below, with their ports in subcircuit order and the tie net last.

| Array | Unit | Devices | Core pattern | Cell (um) | Wiring (fF) | Ports |
|---|---|---|---|---|---|---|
| `npn_1x8` | `npn13g2_1` | Q1 (1), Q8 (8) | `BBB/BAB/BBB` | 36.15 x 33.03 | 42.1 | E1 E8 B C S |
| `npn_bandgap` | `npn13g2_1` | Q1 (16), Q8 (128), Q2 (256) | generated 20 x 20, concentric | 136.05 x 138.60 | 1714 | E1 E8 E2 B C S |
| `res_ratio` | `rppd_w1l10` | RA (2 in series), RB (4 in series) | `BABBAB` | 14.21 x 35.40 | 79.4 | RA1 RA2 RB1 RB2 VSS |
| `mirror` | `lvpmos_w2l2` | MA (2), MB (8) | `BBABB/BBABB` | 26.56 x 12.66 | 37.5 | DA DB G VDD |
| `pair` | `lvnmos_w4l1` | MA (4), MB (4) | `ABBA/BAAB` | 19.09 x 20.32 | 47.6 | DA DB INP INN S VSS |
| `mim_array` | `cmim_w5` | CA (4), CB (4) on one bottom plate | `ABBA/BAAB` | 57.91 x 34.26 | 55.0 | CA CB BOT VSS |
| `nmirror_w8l8` | `lvnmos_w8l8` | MA (8), MB (8) | `ABBA/BAAB/BAAB/ABBA` | 58.49 x 54.56 | 267.6 | DA DB G VSS |
| `mirror_w8l8` | `lvpmos_w8l8` | MA (4), MB (8) | `ABBABB/BBABBA` | 77.60 x 36.66 | 188.2 | DA DB G VDD |
| `nmirror_w10l10` | `lvnmos_w10l10` | MA (4), MB (4) | `ABBA/BAAB` | 70.49 x 45.04 | 184.2 | DA DB G VSS |
| `mirror_w10l10` | `lvpmos_w10l10` | MA (6), MB (6) | `ABBA/BAAB/ABBA` | 71.52 x 56.70 | 273.7 | DA DB G VDD |

The npn13G2 has a collector of its own, so C is strapped like the emitter and base, and the substrate pin S is the tie net with the ptap guard ring. The Q1, Q8 and Q2 counts of `npn_bandgap` are those of `designs/bandgap/ihp-sg13g2/sizing.toml` (multiple 16). The NMOS pair sits on the substrate, so its bulk is VSS and its common source S is a net of its own, and its unit is 4 um wide to hold the six nets of a row.

The ratio rows of `prims_sg13g2` are listed below, with the locked `npn_ratio` row first. The figures are the spec table of the run above.

| Row | Bench | Array | Limit | Hand value | tt | ss_cold_low | ff_hot_high |
|---|---|---|---|---|---|---|---|
| `npn_ratio` (locked) | `npn_ratio.sp` | `npn_1x8` | 7.92 to 8.08 | 8 | 8 | 8 | 8 |
| `npn_bandgap_q8` | `sg13g2/npn_bandgap_ratio.sp` | `npn_bandgap` | 7.98 to 8.02 | 8 | 8 | 8 | 8 |
| `npn_bandgap_q2` | `sg13g2/npn_bandgap_ratio.sp` | `npn_bandgap` | 15.96 to 16.04 | 16 | 16 | 16 | 16 |
| `res_ratio` | `res_ratio.sp` | `res_ratio` | 1.98 to 2.02 | 2 | 1.99999 | 1.99999 | 1.99999 |
| `mirror_ratio` | `sg13g2/mirror_ratio.sp` | `mirror` | 3.96 to 4.04 | 4 | 4 | 4 | 4 |
| `pair_ratio` | `sg13g2/pair_balance.sp` | `pair` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `mim_array_ratio` | `mim_ratio.sp` | `mim_array` | 0.99 to 1.01 | 1 | 1.00098 | 1.00091 | 1.00107 |
| `nmirror_w8l8_ratio` | `sg13g2/nmirror_w8l8_ratio.sp` | `nmirror_w8l8` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `mirror_w8l8_ratio` | `sg13g2/mirror_w8l8_ratio.sp` | `mirror_w8l8` | 1.98 to 2.02 | 2 | 2 | 2 | 2 |
| `nmirror_w10l10_ratio` | `sg13g2/nmirror_w10l10_ratio.sp` | `nmirror_w10l10` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |
| `mirror_w10l10_ratio` | `sg13g2/mirror_w10l10_ratio.sp` | `mirror_w10l10` | 0.99 to 1.01 | 1 | 1 | 1 | 1 |

The capacitor CA of the SG13G2 MIM array measures 175.67 fF at tt. By hand, four 5 um cap_cmim plates give 4 x (1.5 fF/um2 x 25 um2 + 0.04 fF/um x 20 um) = 153.2 fF with the kit's typical cap_carea and its sidewall term, and the extracted netlist of the same run holds 22.45 fF of wiring from CA to BOT, CB and VSS, which makes 175.65 fF.

The SG13G2 units of 8 x 8 um and 10 x 10 um draw the large mirrors and OTA input pairs of the bandgap. The 20 um unit is drawn at 10 x 10 um, because the kit's PCell technology parameters (nmos_maxW, nmos_maxL, pmos_maxW and pmos_maxL in `sg13g2_tech_mod.json`) cap W and L at 10 um. The NMOS arrays sit on the substrate in a ptap ring and the PMOS arrays in one NWell in an ntap ring, each with one ring of dummies.

The tiler put the tap rows listed below into the four arrays, wherever a unit's Activ would lie more than the 20 um of LU.a and LU.b from a tap. They were counted in the built GDS as row steps larger than the row pitch. The last column gives the farthest Activ of a unit from the nearest contacted tap diffusion, measured in a straight line by a script on the built GDS. `mirror_w8l8` is low enough to need no tap row. `mirror_w10l10` has an odd row count, so it takes a pair of tap rows, one on each side of its middle row.

| Array | Slots with dummies (rows x columns) | Row pitch (um) | Step at a tap row (um) | Tap rows | Farthest Activ (um) |
|---|---|---|---|---|---|
| `nmirror_w8l8` | 6 x 6 | 8.76 | 9.48 | 1 | 13.25 |
| `mirror_w8l8` | 4 x 8 | 8.76 | none | 0 | 17.29 |
| `nmirror_w10l10` | 4 x 6 | 10.76 | 11.48 | 1 | 10.57 |
| `mirror_w10l10` | 5 x 6 | 10.76 | 11.40 | 2 | 10.53 |

`arolay.checks.ihp_lu_b`, `arolay.checks.ihp_wide_metal`, `arolay.checks.rings`, `arolay.checks.centroid` and `arolay.checks.edge_dummies` pass on all four arrays. `arolay.checks.ihp_lu_b` reads only N+ Activ on the substrate, so on the PMOS arrays LU.a rests on the kit deck's LU.a rule in the sign-off's DRC and on the script above. The kit's KLayout LVS deck matches each of the eight new cells against its CDL view.

The PMOS benches bias their arrays as `sg13g2/mirror_ratio.sp` does, with the gate 0.6 V below VDD and both drains at the gate voltage. The NMOS benches hold the gate at 0.6 V and both drains at half the supply. Across the four arrays and the three corners, MA carries between 7.18 uA (`mirror_w8l8` at ss_cold_low) and 238.4 uA (`nmirror_w8l8` at ff_hot_high).

The figures of the eight new SG13G2 cells and their four ratio rows come from `signoff run signoff/prims_sg13g2.toml` at commit 230474e (SIGNOFF PASS, 20 cells clean in DRC, LVS, PEX and LEF, both faults caught). `make check-rings` and `make lvs-klayout` passed on every array and cell of both kits at the same commit. No mismatch was simulated.

The BJT ratio rows of both kits hold 0.25% rather than 1%, because LVS compares merged device sizes to 1%. One dummy of `npn_bandgap` drawn as a Q8 unit (129 units against 128) passed `signoff`'s LVS in a run of the dummy_active patch moved to that array, while `npn_bandgap_q8` read 8.0625 at all three corners and failed. The dummy_active fault is therefore planted on `npn_1x8` in SG13G2, where one unit is 12% of Q8, and on `pnp_bandgap` in SKY130.

The kit's KLayout LVS deck (`make lvs-klayout`) matches every SG13G2 unit and array against the netlister's CDL view (the deck reads devices by element letter, so the build writes `build/ihp-sg13g2/cdl/` beside the SPICE view). The deck's model mapping ends with `purge_devices` on the layout netlist only, so it drops every device whose terminals are all on one net from the layout and never from the schematic. The CDL view therefore leaves out such devices (the dummies, and the MIM dummies shorted to the bottom plate), while the SPICE view keeps them for netgen. A dummy made active has its terminals on different nets, so it is kept on both sides and still fails: `tests/test_lvs_klayout.py` draws `npn_1x8` from a copy of the library with the dummy_active patch and requires the deck to fail it, and to pass the same array drawn without the patch.

## 2 Set-up

Two commands do all the work on a fresh clone:

    make all     # makes .venv, builds every view into build/, then signoff run on every configuration
    make test    # makes .venv, then pytest

Both make `.venv` with `python3 -m venv` and install the project with its test extra whenever `.venv` is missing or older than `pyproject.toml`. `.ci/run` installs the apt packages, runs `make test`, `make all`, `make check-rings` and `make lvs-klayout`, and prints `signoff/pending`. On this machine (8 cores) the whole `.ci/run` took 14 min 44 s on a clean clone at commit f911c4e with an empty HOME, and pytest took 2 min 59 s of it (994 tests). The `bandgap_sky130` spec group took 3 min 38 s (the tc bench at three corners with its 40-sample Monte Carlo, every sample solved without gmin stepping, and the loop, start-up, zero-state, psrr and noise benches) and its faults 2 min 16 s. At commit 67d24b1, with the startup_rb bench added, the whole `.ci/run` took 29 min 55 s on a clean clone with an empty HOME (the machine shared with another run's tests for its first minutes): pytest 3 min 13 s (1007 tests), the `bandgap_sky130` spec group 16 min 24 s, in which the seven samples that keep the RB state each run a 10 ms supply ramp, and its faults 2 min 59 s. That run ended SIGNOFF OPEN for `bandgap_sky130` with every failure in `signoff/pending`, SIGNOFF PASS for `prims_sky130` and `prims_sg13g2`, and passed `make check-rings` and `make lvs-klayout`. That run ended SIGNOFF OPEN for `bandgap_sky130` with every failure in `signoff/pending`, SIGNOFF PASS for `prims_sky130` and `prims_sg13g2`, and passed `make check-rings` and `make lvs-klayout`. The runs of c39daef (30 min 52 s) were dominated by Monte Carlo samples that fell back to gmin stepping.

The packages come from these places:

| Package | Source |
|---|---|
| klayout (Python module) | PyPI, into `.venv` |
| pytest, scipy (the numeric solve that the closed form is tested against) | PyPI, the test extra, into `.venv` |
| make, util-linux (unshare), mount, patch | Debian packages (apt) |
| venv | the Python 3.11 on PATH, which carries it |
| `signoff`, ngspice 45, Magic, Netgen, KLayout (the application, for the SG13G2 PCells) | installed on the machine, not by the project |
| the Python with klayout that the kit's `run_lvs.py` needs (`PYTHON_EXE`, default `/opt/eda/bin/python3`) | installed on the machine, not by the project |
| sky130A and ihp-sg13g2 | `$PDK_ROOT` on the machine |

The project needs the `signoff` command. It is the project's sign-off, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## 3 Command line

The library is run as `python -m arolay` (or `arolay` inside `.venv`). The kit is one of `sky130A` and `ihp-sg13g2`; any other name is refused with a message that lists both. Both kits build and size. The SG13G2 leaves need the KLayout application on PATH, which draws the kit's PCells.

| Command | Does |
|---|---|
| `arolay build --kit KIT [--catalogue FILE] [--out DIR]` | builds GDS, SPICE, LEF and symbol of every unit and array into `DIR/KIT/{gds,spice,lef,sym}/` (default `build`) |
| `arolay block FILE [--catalogue FILE] [--out DIR]` | writes a block's SPICE file (every subcircuit it uses, then the block) and its symbol into `DIR/KIT/{spice,sym}/` |
| `arolay list --kit KIT [--catalogue FILE] [--cells]` | prints the array names of the catalogue, with `--cells` the kit's units first |
| `arolay size --kit KIT [--vref 0.4] [--current 1u] [--out DIR] [--run DIR]` | sum-of-VBE sizing of the bandgap into `DIR/KIT/sizing.toml` (default `designs/bandgap`), with its ngspice runs in `build/sizing/KIT/` |

`arolay size` took 7.5 s on sky130A and 37 s on ihp-sg13g2 at commit 8b3ee3d, one ngspice process at a time on one thread. Its method, results and checks are in `doc/sizing.rst`.

The catalogue defaults to `designs/primitives/KIT.toml`. Every recipe is read, placed, tiled and netlisted in memory before the first file is written, and the files are written into a staging folder and then moved into place. A refused catalogue leaves the output folder as it was. Every refusal is one line on standard error and exit code 2.

## 4 Recipes

A catalogue holds `kit` and one `[[recipe]]` table for each array. Any other key, in the catalogue, a recipe or a device, is refused with the recipe's name and the keys accepted. The keys of a recipe are listed below.

| Key | Meaning | Values accepted | Default |
|---|---|---|---|
| `name` | cell name of the array | letters, digits and underscore, unique in the catalogue | required |
| `unit` | unit leaf of every slot | a unit of the kit table (section 1) | required |
| `ratio` | device labels and their proportion | `"A:B = 1:8"`, labels A to Z except D | required |
| `device.<label>` | each label's device name and its pin-to-net table | `name`, `pins` (every pin of the unit) | required |
| `ports` | subcircuit and LEF pins, in order | every net of the devices and the tie net | required |
| `tie` | net of the dummies and the guard ring | a net name | required |
| `pattern` | slot labels of the core | rows as below; empty for a generated common-centroid core | generated |
| `dummy_ring` | rings of dummies around the core | a whole number of 1 or more | 1 |
| `guard_ring` | guard ring around the dummies | `ptap`, or `ntap` for units drawn in an n-well | `ptap` |
| `straps` | strap style | `rows` (tracks along each row, columns outside the ring) | `rows` |

A pattern is written row by row, top row first, with `/` between rows (`BBB/BAB/BBB`). Every row has the same length, and `D` marks a dummy. The ratio is a proportion, so a pattern may hold any whole multiple of it (`A:B = 1:2` accepts 3 A and 6 B). The placer refuses a pattern whose counts miss the ratio, an unknown label, and a device whose unit centroid misses the array centroid by half the 5 nm grid or more.

Some pins of a unit are joined by abutment across the whole array (the pnp collector, the MOS bulk, the resistor body, the MIM bottom plate). Such a pin must be on one net in every device, and where the guard ring taps it (all but the MIM bottom plate) that net must be the tie net. A dummy has every pin on the tie net, except on the MIM array, where a dummy is a capacitor shorted to the bottom plate.

A unit with gates in series (`stack` in its MOS parameters) has an internal pin for each node between them, listed under `internal` in the kit table. A recipe gives it no net and no port, and one that names it is refused. Each slot, dummies included, gets a net of its own for it, named after the slot's instance (`MA_0_n`).

A MOS array gets contacted tap rows on its tie net between core rows wherever a unit's diffusion would lie beyond the kit's latch-up reach from a tap: 15 um on sky130A (Magic's LU.2 and LU.3) and 20 um on ihp-sg13g2 (LU.a and LU.b), the value `LATCHUP` of each kit module. The reach is measured from the centre line of each tap, where its contacts lie, to the farthest point of every slot's diffusion, and a slot is within reach when the ring's sides reach it across the columns or a ring side or tap row reaches it across the rows. The tiler takes the fewest tap rows that reach every slot, spread evenly and mirrored about the array centre (an odd row count takes them in pairs), so every device's centroid stays on the array centroid, and it refuses an array whose centroids tap rows would move. A tap row is a side of the guard ring drawn across the array, with the ring's tap, implant, contacts and metal, and the rows above it move up by the ring's own gap on each side plus the ring width. The strap tracks run along the rows and the columns lie outside the ring, so no strap crosses a tap row. Resistor, BJT and MIM arrays get none. The arrays of `tests/cases/taprows/` (ten to nineteen rows on both kits) get one or two tap rows each and pass DRC and LVS in `signoff run --only drc,lvs` of a configuration under `build/`, and fail LU.2, LU.3, LU.a or the own LU.b check when drawn without them.

The units of a resistor are chained in series, in slot order, from the device's `r1` net to its `r2` net. Every other unit is turned over, so each link joins the same ends of two neighbours, and the inner nodes are named after the device (`RA_n1`). A link that stays in one row shares a track with other links where they do not overlap. A row that needs more tracks than the unit holds is refused by name.

The build time was measured on this machine at commit f6a091a, before the SG13G2 cells and the bandgap existed. `make all` from an empty `build/` took 17.4 s (the views and the whole `prims_sky130` sign-off, its two faults included). `arolay build` of the single 16 x 16 array in `tests/cases/timing/sixteen.toml` (a 14 x 14 core and one ring of dummies) took 0.37 s. A `signoff run --only drc,lvs,pex` of that array, from a configuration under `build/` that is not committed, passed all three checks in 10.6 s.

The build time of an array of 8 um units was measured on this machine on 2026-12-25, on the uncommitted working tree above commit c39daef. `arolay build` of the single 16 x 16 array of `pfet_w8l8` units in `tests/cases/timing/sixteen_pfet.toml` (a generated 14 x 14 core of 4 and 192 units, one ring of dummies and five tap rows) took 0.42 s. The same command on `tests/cases/timing/sixteen.toml` took 0.42 s. Each figure is one run after a warm-up run, and each run also draws every unit of the kit alone. Other jobs ran on the machine at the time (load average 9.2 on 8 cores), and two earlier runs of the pfet case under that load took 0.70 s and 1.08 s. The 16 x 16 array of 8 um units was not signed off.

## 5 Open items

Every figure not met and every cell, row and fault of the specification not built yet stands in `signoff/pending`, which CI prints. No release is cut while it holds a row.

## 6 Own checks

These checks are product code with their own tests in `tests/`. Each exits 0 on a pass, 1 on a fail and 2 where it cannot judge.

| Command | Checks |
|---|---|
| `python3 -m arolay.checks.centroid GDS TOP` | every device's unit centroid lies on the array centroid to half the 5 nm grid |
| `python3 -m arolay.checks.edge_dummies GDS TOP` | every slot on the outer edge of the array is a dummy |
| `python3 -m arolay.checks.rings GDS TOP [--kit KIT]` (`make check-rings`) | the tap and each conductor of the guard ring (tap, li1 and met1 on sky130A, Activ and Metal1 on ihp-sg13g2) close around the array (the box around every slot's drawing, leaving out the ring's implants and well, which a unit may draw past its pitch; tap rows inside the box are not taken for the ring), with contacts on all four sides |
| `python3 -m arolay.checks.ihp_lu_b GDS TOP` | every point of N+ Activ outside NWell lies within 20 um of a contacted P+ tap (LU.b), measured Euclidean, the farthest point reported |
| `python3 -m arolay.checks.ihp_wide_metal GDS TOP` | the space beside wide Metal1 to Metal5 and TopMetal2 lines (M1.e, Mn.e, M1.f, Mn.f, TM2.bR), worst first |
| `python3 -m arolay.checks.lvs_klayout GDS CDL TOP --run DIR` (`make lvs-klayout`) | the kit's KLayout LVS deck (`run_lvs.py` under `$PYTHON_EXE`) matches the layout with the netlister's CDL view; the deck exits 0 either way, so the verdict is read from its log of the cell |

The two `ihp_` checks work on the flattened top cell, take `--kit ihp-sg13g2` by default and read their layers and rule values from `arolay/kits/sg13g2.py`. The kit's own KLayout deck judges LU.b per N+ polygon and flags only a polygon that lies wholly out of reach, whereas `ihp_lu_b` also flags an N+ area that is only partly out of reach.

`ihp_wide_metal` counts the run of a space beside the wide part of a line, which it finds by shrinking the merged metal by half the width threshold and growing it back. On a line drawn off the axes that step rounds the wide part's corners to whole database units, so an edge of the wide part within one 5 nm grid step across the drawn edge counts as lying on it. The case `m1_e_off_angle` in `tests/cases/ihp_rules/wide_metal.toml` (a 0.322 um Metal1 line at nearly 45 degrees with a neighbour 0.212 um away over 2 um) fails M1.e in both the check and the kit deck, and its neighbour moved to 0.223 um passes both. The kit's angle rule rejects such drawing anyway.

The test `test_kit_deck_agrees` in `tests/test_ihp_rules.py` runs one planted fail case of each check through the kit's deck (`ihp-sg13g2.drc` under `klayout -b`, one thread, flat mode, only the tables that hold the rules) and requires every deck marker of those rules to carry a finding of the check. It took 2.7 s for each check on this machine (pytest --durations).

## 7 Layout

| Path | Holds |
|---|---|
| `arolay/` | kits, leaves, placement, tiler, netlister, views, own checks, command line |
| `designs/primitives/` | the catalogue of recipes that each `prims_<kit>` signs off |
| `designs/bandgap/` | the bandgap's design rules, `KIT/sizing.toml` written by `arolay size`, and the block descriptions (`sky130A/bandgap.toml`, `sky130A/ota.toml`) |
| `benches/` | ngspice decks; `benches/studies/` holds the design-review studies of the bandgap |
| `views/` | committed LEF and symbols, compared with the built ones by `signoff` |
| `signoff/` | configurations, the locked limits and `pending` |
| `doc/` | the design review table and the sizing |
| `tests/` | pytest, with its own inputs in `tests/cases/` |

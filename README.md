# arolay

arolay is a Python library of matched layout primitives and an array compiler for SKY130 (`sky130A`) and IHP SG13G2 (`ihp-sg13g2`). A primitive is written once as a placement, a grid of unit devices with a label in every slot. The tiler draws it into GDS and the netlister writes its SPICE subcircuit from the same object, so the layout and the schematic that LVS compares are never typed apart. LEF and an xschem symbol are written from the tiler's pin list.

The first block built from the library is a low-voltage curvature-corrected bandgap, VREF = a1 VBE1 + a2 VBE2 summed in current mode, specified on both kits. Its design rules stand in `designs/bandgap/README.rst`. It is not drawn yet.

## 1 Cells

The cells below are built by `make all` and signed off in `prims_sky130`. The figures come from `signoff run signoff/prims_sky130.toml` and `make ratio` on a clean clone at commit 7218f02.

| Cell | Kit | Content | Size (um) | Area (um2) | Wiring (fF) | Sign-off |
|---|---|---|---|---|---|---|
| `pnp_w3p40` | sky130A | one pnp_05v5 W3p40L3p40, emitter, base and collector rings on met1 | 7.42 x 7.42 | 55.06 | 3.40 | DRC, LVS, PEX, LEF pass |
| `pnp_1x8` | sky130A | Q1 (1 unit) at the centre, Q8 (8 units) around it, one ring of 16 dummies, closed p+ guard ring | 42.00 x 38.35 | 1610.7 | 59.32 | DRC, LVS, PEX, LEF pass; `pnp_ratio` open (section 3) |

The ports of `pnp_1x8` are listed below.

| Port | Metal | Net |
|---|---|---|
| `E1` | met2 | emitter of Q1 |
| `E8` | met3 | emitters of Q8 |
| `B` | met3 | bases of Q1 and Q8 |
| `C` | met1 | collectors, dummies and guard ring (substrate) |

The emitter-current ratio of Q8 over Q1 at equal VEB (0.65 V) on the extracted netlist is given below. The limit is 7.92 to 8.08, and the hand value from the unit counts is exactly 8.

| Corner | current_ratio | IE of Q1 (uA) |
|---|---|---|
| tt, 50 C | 8.000 | 1.698 |
| ss_cold_low, 0 C, res high | 8.000 | 0.02886 |
| ff_hot_high, 100 C, res low | 8.000 | 36.63 |

The IE column of `make ratio` equals `signoff sim signoff/prims_sky130.toml ratio --corner C` at all three corners to four digits, which shows that the corner models and the resistor corner (the pnp saturation current follows it) are applied alike in both.

## 2 Set-up

Two commands do all the work on a fresh machine:

    make all     # builds every view into build/, then signoff run on every configuration
    make test    # pytest

`.ci/run` installs what they need, runs both, then `make check-rings` and `make ratio`, and prints `signoff/pending`. On this machine `make all` took 7.8 s of wall time on a clean clone at commit 7218f02, and the whole `.ci/run` took 45 s with an empty HOME.

The packages come from these places:

| Package | Source |
|---|---|
| numpy, scipy, klayout (Python module), pytest | PyPI, into `.venv` |
| make | Debian packages (apt) |
| `signoff`, ngspice 45, Magic, Netgen, KLayout | installed on the machine, not by the project |
| sky130A and ihp-sg13g2 | `$PDK_ROOT` on the machine |

The project needs the `signoff` command. It is the project's sign-off, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## 3 Open items

Every figure not met and every cell, row and fault of the specification not built yet stands in `signoff/pending`, which CI prints. No release is cut while it holds a row.

The `pnp_ratio` row of `prims_sky130` is open on a tool row. signoff refuses the ratio bench because the deck never uses `{vdd}`, and asks for the reason in the row, which sits in the locked limits file. The 1:8 array has no supply. `make ratio` stands in: it extracts `pnp_1x8` with `signoff extract`, runs `benches/ratio.sp` on it at each corner of the locked limits file, and fails outside 7.92 to 8.08.

## 4 Own checks

These checks are product code with their own tests in `tests/`. Each exits 0 on a pass, 1 on a fail and 2 where it cannot judge.

| Command | Checks |
|---|---|
| `python3 -m arolay.checks.centroid GDS TOP` | every device's unit centroid lies on the array centroid to half the 5 nm grid |
| `python3 -m arolay.checks.edge_dummies GDS TOP` | every slot on the outer edge of the array is a dummy |
| `python3 -m arolay.checks.rings GDS TOP` (`make check-rings`) | tap, li1 and met1 of the guard ring each close around the array, with contacts on all four sides |
| `python3 -m arolay.checks.ratio LIMITS NETLIST` (`make ratio`) | the extracted 1:8 ratio at every corner |

## 5 Layout

| Path | Holds |
|---|---|
| `arolay/` | kits, leaves, placement, tiler, netlister, views, own checks, command line |
| `designs/primitives/` | the catalogue of recipes that each `prims_<kit>` signs off |
| `designs/bandgap/` | the bandgap's design description |
| `benches/` | ngspice decks |
| `views/` | committed LEF and symbols, compared with the built ones by `signoff` |
| `signoff/` | configurations, the locked limits and `pending` |
| `doc/` | the design review table |
| `tests/` | pytest |

# arolay

arolay is a Python library of matched layout primitives and an array compiler for SKY130 (`sky130A`) and IHP SG13G2 (`ihp-sg13g2`). A primitive is written once as a placement, a grid of unit devices with a label in every slot. The tiler draws it into GDS and the netlister writes its SPICE subcircuit from the same object, so the layout and the schematic that LVS compares are never typed apart. LEF and an xschem symbol are written from the tiler's pin list.

The first block built from the library is a low-voltage curvature-corrected bandgap, VREF = a1 VBE1 + a2 VBE2 summed in current mode, specified on both kits. Its design rules stand in `designs/bandgap/README.rst`, and its sizing on both kits in `doc/sizing.rst`. It is not drawn yet.

## 1 Cells

The cells below are built by `make all` and signed off in `prims_sky130`. The figures come from `signoff run signoff/prims_sky130.toml` (SIGNOFF PASS) on a clean clone at commit 1fcc9a8.

| Cell | Kit | Content | Size (um) | Area (um2) | Wiring (fF) | Sign-off |
|---|---|---|---|---|---|---|
| `pnp_w3p40` | sky130A | one pnp_05v5 W3p40L3p40, emitter, base and collector rings on met1 | 7.42 x 7.42 | 55.06 | 3.40 | DRC, LVS, PEX, LEF pass |
| `pnp_1x8` | sky130A | Q1 (1 unit) at the centre, Q8 (8 units) around it, one ring of 16 dummies, closed p+ guard ring | 42.00 x 38.35 | 1610.7 | 59.32 | DRC, LVS, PEX, LEF and `pnp_ratio` pass |

The ports of `pnp_1x8` are listed below.

| Port | Metal | Net |
|---|---|---|
| `E1` | met2 | emitter of Q1 |
| `E8` | met3 | emitters of Q8 |
| `B` | met3 | bases of Q1 and Q8 |
| `C` | met1 | collectors, dummies and guard ring (substrate) |

The emitter-current ratio of Q8 over Q1 at equal VEB (0.65 V) is measured by `benches/ratio.sp` on the extracted netlist at every corner of the locked limits. The table gives the spec table of the run above (`build/signoff/prims_sky130/spec/table.md` and `values.csv`), with the emitter current of Q1 that the bench prints in each corner's log. The limit is 7.92 to 8.08, and the hand value from the unit counts is exactly 8 (8 units over 1).

| Corner | current_ratio | IE of Q1 (uA) |
|---|---|---|
| tt, 50 C | 8 | 1.698 |
| ss_cold_low, 0 C, res high | 8 | 0.02886 |
| ff_hot_high, 100 C, res low | 8 | 36.63 |

The extraction holds no wire resistance, and the bench is an operating point with both emitters driven from one source. The figure therefore shows a miscounted or miswired unit, not a gradient or an emitter-resistance error across the array.

## 2 Set-up

Two commands do all the work on a fresh clone:

    make all     # makes .venv, builds every view into build/, then signoff run on every configuration
    make test    # makes .venv, then pytest

Both make `.venv` with `python3 -m venv` and install the project with its test extra whenever `.venv` is missing or older than `pyproject.toml`. `.ci/run` installs the apt packages, runs `make test`, `make all` and `make check-rings`, and prints `signoff/pending`. On this machine the whole `.ci/run` took 2 min 33 s on a clean clone at commit 1fcc9a8 with an empty HOME, of which pytest took 1 min 58 s (the sizing of both kits is run again there and compared with the committed files).

The packages come from these places:

| Package | Source |
|---|---|
| klayout (Python module) | PyPI, into `.venv` |
| pytest, scipy (the numeric solve that the closed form is tested against) | PyPI, the test extra, into `.venv` |
| make, util-linux (unshare), mount | Debian packages (apt) |
| venv | the Python 3.11 on PATH, which carries it |
| `signoff`, ngspice 45, Magic, Netgen, KLayout | installed on the machine, not by the project |
| sky130A and ihp-sg13g2 | `$PDK_ROOT` on the machine |

The project needs the `signoff` command. It is the project's sign-off, and only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## 3 Command line

The library is run as `python -m arolay` (or `arolay` inside `.venv`). The kit is one of `sky130A` and `ihp-sg13g2`; any other name is refused with a message that lists both. No SG13G2 leaf is drawn yet, so `arolay build --kit ihp-sg13g2` is refused with a message that says so; `arolay size` serves both kits.

| Command | Does |
|---|---|
| `arolay build --kit KIT [--catalogue FILE] [--out DIR]` | builds GDS, SPICE, LEF and symbol of every unit and array into `DIR/KIT/{gds,spice,lef,sym}/` (default `build`) |
| `arolay list --kit KIT [--catalogue FILE]` | prints the array names of the catalogue |
| `arolay size --kit KIT [--vref 0.4] [--current 1u] [--out DIR] [--run DIR]` | sum-of-VBE sizing of the bandgap into `DIR/KIT/sizing.toml` (default `designs/bandgap`), with its ngspice runs in `build/sizing/KIT/` |

`arolay size` takes about 12 s on sky130A and 2 minutes on ihp-sg13g2, one ngspice process at a time on one thread. Its method, results and checks are in `doc/sizing.rst`.

The catalogue defaults to `designs/primitives/KIT.toml`. Every recipe is read, placed, tiled and netlisted in memory before the first file is written, and the files are written into a staging folder and then moved into place. A refused catalogue leaves the output folder as it was. Every refusal is one line on standard error and exit code 2.

## 4 Recipes

A catalogue holds `kit` and one `[[recipe]]` table for each array. Any other key, in the catalogue, a recipe or a device, is refused with the recipe's name and the keys accepted. The keys of a recipe are listed below.

| Key | Meaning | Values accepted | Default |
|---|---|---|---|
| `name` | cell name of the array | letters, digits and underscore, unique in the catalogue | required |
| `unit` | unit leaf of every slot | `pnp_w3p40` (sky130A) | required |
| `ratio` | device labels and their proportion | `"A:B = 1:8"`, labels A to Z except D | required |
| `device.<label>` | each label's device name and its pin-to-net table | `name`, `pins` (the unit's pins c, b, e) | required |
| `ports` | subcircuit and LEF pins, in order | every net of the devices and the tie net | required |
| `tie` | net of the dummies and the guard ring | a net name | required |
| `pattern` | slot labels of the core | rows as below; empty for a generated common-centroid core | generated |
| `dummy_ring` | rings of dummies around the core | a whole number of 1 or more | 1 |
| `guard_ring` | guard ring around the dummies | `ptap` | `ptap` |
| `straps` | strap style | `rows` (met2 along each row, met3 columns outside the ring) | `rows` |

A pattern is written row by row, top row first, with `/` between rows (`BBB/BAB/BBB`). Every row has the same length, and `D` marks a dummy. The ratio is a proportion, so a pattern may hold any whole multiple of it (`A:B = 1:2` accepts 3 A and 6 B). The placer refuses a pattern whose counts miss the ratio, an unknown label, and a device whose unit centroid misses the array centroid by half the 5 nm grid or more.

## 5 Open items

Every figure not met and every cell, row and fault of the specification not built yet stands in `signoff/pending`, which CI prints. No release is cut while it holds a row.

## 6 Own checks

These checks are product code with their own tests in `tests/`. Each exits 0 on a pass, 1 on a fail and 2 where it cannot judge.

| Command | Checks |
|---|---|
| `python3 -m arolay.checks.centroid GDS TOP` | every device's unit centroid lies on the array centroid to half the 5 nm grid |
| `python3 -m arolay.checks.edge_dummies GDS TOP` | every slot on the outer edge of the array is a dummy |
| `python3 -m arolay.checks.rings GDS TOP` (`make check-rings`) | tap, li1 and met1 of the guard ring each close around the array, with contacts on all four sides |

## 7 Layout

| Path | Holds |
|---|---|
| `arolay/` | kits, leaves, placement, tiler, netlister, views, own checks, command line |
| `designs/primitives/` | the catalogue of recipes that each `prims_<kit>` signs off |
| `designs/bandgap/` | the bandgap's design description, and `KIT/sizing.toml` written by `arolay size` |
| `benches/` | ngspice decks |
| `views/` | committed LEF and symbols, compared with the built ones by `signoff` |
| `signoff/` | configurations, the locked limits and `pending` |
| `doc/` | the design review table and the sizing |
| `tests/` | pytest, with its own inputs in `tests/cases/` |

# GULLS

GULLS is a library of feedforward leakage-suppression logic (FLSL) standard cells for IHP SG13G2, meant for always-on domains that sit idle most of the time. Every cell is two CMOS gates side by side. The direct rail computes Y from the true inputs and the inverted rail computes Y_N from the complement inputs, which carry the suffix _N. Each rail has an NMOS header network between VDD and its pull-up (node N_HD or N_HI) and a PMOS footer network between its pull-down and VSS (node N_LD or N_LI). The headers and footers are gated by the opposite rail's inputs, so in a steady state the off path of each rail is held in super-cutoff to suppress its leakage.

The devices are sg13_lv_nmos and sg13_lv_pmos, with a width and a channel length for each device role in `cells/sizing.tcl`. The cells are placed in the kit's 3.78 um CoreSite rows, or two of them for the double-height cells, and abut sg13g2_stdcell, so a block can use the kit's flip-flops, clock inverters and fill beside them.

## Set-up

| tool | used for |
|---|---|
| Magic | layout generators, GDS and LEF output on the kit's tech file |
| KLayout with its Python module (`$PYTHON_EXE`) | pSD bands added to Magic's GDS, the kit's DRC and LVS decks |
| ngspice | cell and chain benches, characterisation |
| Tcl 8.6 with tcllib | circuit files, schematic generator, characteriser, test suite |
| Icarus Verilog | cell models and netlist simulation |
| Yosys | block synthesis (later block flow) |
| OpenROAD | block placement and routing (later block flow) |
| IHP SG13G2 PDK | models, tech files and sg13g2_stdcell, under `$PDK_ROOT/ihp-sg13g2` |
| `signoff` | the project's sign-off command |

The characterisation tests will read the Liberty files with liberty-parser from PyPI, which serves as an independent Liberty reader once those files exist.

Only a `signoff` run whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` has failed only on items listed in `signoff/pending`. That file lists every figure that is not met yet and every cell, block and fault of the specification that is not built yet.

## Building and testing

```
make                             # every view of the library from source
make test                        # tcltest suite
signoff run signoff/flsl.toml    # sign-off, from the repository root
bash .ci/run                     # the CI run
```

`make` builds the schematics, the layouts (as `build/gds/CELL.gds`), the LEF and the routed test block (`build/block/celltest/`). `make test` runs `tclsh tests/all.tcl`, whose last line is `N passed, N failed`. A sign-off run takes minutes and is best started in the background. `.ci/run` installs the packages it needs, builds, runs the tests and the sign-off, and prints `signoff/pending`.

## Repository layout

| path | contents |
|---|---|
| `tech/template.tcl` | row template numbers (site, rails, routing grid, wells, implants, device regions) |
| `cells/CELL.tcl` | circuit of each cell, networks as series and parallel lists |
| `cells/CELL.spice` | schematic, generated from the circuit file by `scripts/schematic.tcl` |
| `cells/sizing.tcl` | width and channel length of each device role (functional NMOS and PMOS, headers, footers) |
| `layout/` | Magic Tcl layout generators |
| `lef/` | LEF written from the layout |
| `verilog/` | cell models |
| `blocks/` | structural test block `celltest` |
| `flow/` | OpenROAD place-and-route script and the DEF-to-GDS merge |
| `bench/` | chain bench of the central cells on extracted netlists, and an independent reading of its paper's delay |
| `study/` | sizing study: size-point builds, chain levels and T_min jobs, the three steps (`make study`), results in `study/results` |
| `signoff/` | `flsl.toml` and `pending` |
| `tests/` | tcltest suite, with inputs written here in `tests/cases`, files taken from elsewhere in `tests/fixtures` and the planted-fault patches in `tests/faults` |
| `doc/` | design notes |

Nothing under `build/` is committed.

## Cells

| cell | Y | Y_N | devices | rows | area (um2) |
|---|---|---|---|---|---|
| flsl_inv_1 | !A | !A_N | 8 | 1 | 39.92 |
| flsl_nand2_1 | !(A & B) | !(A_N \| B_N) | 16 | 1 | 52.62 |
| flsl_nor2_1 | !(A \| B) | !(A_N & B_N) | 16 | 1 | 54.43 |
| flsl_aoi21_1 | !((A1 & A2) \| B1) | !((A1_N \| A2_N) & B1_N) | 24 | 2 | 123.38 |
| flsl_oai21_1 | !((A1 \| A2) & B1) | !((A1_N & A2_N) \| B1_N) | 24 | 2 | 123.38 |

The cells are drawn at the sizes that the sizing study chose for V_opt = 0.30 V (headers 0.30/0.50 um, footers 0.60/0.13 um, functional devices 0.15/0.13 um; `doc/sizing.rst`), and sign-off runs them at tt 0.30 V 25 C and ss 0.27 V 0 C. The two three-input cells are double-height on FLSLDoubleSite (0.48 x 7.56 um, VSS on both outer rails), with the true-input devices in the lower row and the complement-input devices in the upper row. Their areas are given in `doc/cells.rst`.

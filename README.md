# gadtiles

gadtiles is an 8T SRAM local array on SKY130 for low-voltage memories in sensor-node chips. The array runs at 1.0 V. Half-selected columns write their own data back through a low-swing bitline driver, and the project measures how close a half-selected cell comes to flipping, the same way for every cell it draws. The design follows the low-swing write-back scheme of the 8T SRAM reference paper (A 40-nm 0.5-V 12.9-pJ/Access 8T SRAM Using Low-Energy Disturb Mitigation Scheme, Section 2).

Every layout is drawn by Magic Tcl procedures in `lib/`, and every netlist in `cells/` is hand-written SPICE, one cell per file. The benches in `benches/` are ngspice decks, and tclsh scripts in `tools/` turn their output into figures. The locked specification is `signoff/local_array.limits.toml`, and `signoff/pending` lists what is not built or not met yet.

## Tools

You need these on your PATH:

| tool | used for |
|---|---|
| Magic 8.3 | drawing the layouts, DRC and extraction |
| netgen | LVS |
| ngspice 45 | the benches and own tests |
| KLayout | the kit's DRC deck |
| tclsh 8.6 with tcllib | the build scripts, tools and tests |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |

`PDK_ROOT` must name the folder that holds `sky130A`. The benches use its combined model library.

## Setting up and testing

Two commands do all the set-up on a fresh machine:

```
make
make test
```

`make` draws every layout into `build/mag/` and `build/gds/` and extracts the netlist that the own tests simulate into `build/extracted/`. `make test` runs the own tests in `tests/` and then `signoff run signoff/local_array.toml`. The own tests end with a line such as `84 passed, 0 failed`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which holds a row for each cell, bench, fault or figure of the specification that is not built or not met yet. `make clean` removes `build/`.

## Cells

| cell | contents | signed off |
|---|---|---|
| bitcell | the 8T cell: a 6T latch and the read stack | through bitcell_tile |
| read_port | the read stack: read access and read data, both nfet_01v8_lvt | through the arrays |
| tap_strip | substrate and well ties for one row | through the arrays |
| bitcell_tile | one bitcell with its own tap strip, Q and QB labelled as ports | yes |

The sizes of the drawn cells are set once in `lib/build.tcl` and equal those in `cells/*.spice`.

| device | type | W/L (um) |
|---|---|---|
| pull-down | nfet_01v8 | 0.42/0.15 |
| pull-up | pfet_01v8 | 0.42/0.25 |
| write access | nfet_01v8 | 0.84/0.15 |
| read data, read access | nfet_01v8_lvt | 0.42/0.15 |

## Benches

| bench | cell | figures |
|---|---|---|
| bitcell | bitcell_tile | hold_snm_mv, write_margin_mv |

The bitcell bench forces Q and then QB through a DC sweep with both wordlines low, and `tools/butterfly.tcl` finds the largest square in each lobe of the butterfly and prints the smaller. It then sweeps WWL from 0 to VDD for each data value. The write margin is VDD minus the WWL level at which the cell flips, and the worse data value is printed. A cell that never flips has a margin of 0.

## Studies

`make study-pullup` sweeps the pull-up length and `make study-access` the write access width, on the extracted tile. Each writes its table into `doc/generated/`. `doc/` also holds the sizing report and the design review table.

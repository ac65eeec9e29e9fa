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
| python3 with the `klayout` module | the area bench, the guard ring check and the datasheet's floorplan (`$PYTHON_EXE` if it is set) |
| gnuplot (`gnuplot-nox` on Debian) | the datasheet's plots |
| OpenROAD | the read test of the LEF abstracts |
| OpenSTA 3.1 (`sta`) and Yosys 0.69 | `tools/check_liberty.tcl LIB...`, which parses each Liberty view, reads it into both and compares it with the LEF abstract |
| Icarus Verilog (`iverilog`, `vvp`) | the test of the behavioural model |
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table |

`PDK_ROOT` must name the folder that holds `sky130A`. The benches use its combined model library.

## Setting up and testing

Two commands do all the set-up on a fresh machine:

```
make
make test
```

`make` draws every layout into `build/mag/` and `build/gds/`, writes the LEF abstracts of the two local arrays into `build/lef/`, extracts the netlists of the bitcell tile, the two local arrays and the peer into `build/extracted/`, where the own tests simulate those of the tile, the 16x2 array and the peer, and characterises local_array_16x8 into Liberty at three corners in `build/liberty/` (three ngspice jobs at once, about 25 minutes; `LIBERTY_JOBS=1` runs them one after another). `make test` runs `make check-guard`, `make check-liberty`, the own tests in `tests/` and `signoff run signoff/local_array.toml`, and then writes `build/datasheet/datasheet.rst` from that run's values. `make check-guard` looks for a closed guard ring tied to VSS around every array (see the local array page). The own tests end with a line such as `84 passed, 0 failed`.

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which holds a row for each cell, bench, fault or figure of the specification that is not built or not met yet. `make clean` removes `build/`.

## Datasheet

`doc/datasheet.rst` is the datasheet of local_array_16x8, generated from the tables of a signoff run. After `make test` you can write it with `make datasheet RUN=build/signoff/local_array`, which draws the floorplan from `build/gds/local_array_16x8.gds`, plots the butterfly at the corner of the least hold SNM and the write-back cycle at sf_m40 into `doc/datasheet/`, and then runs `tclsh tools/datasheet.tcl RUN doc/datasheet.rst`. The write-back picture runs the run's own half_select deck at sf_m40 again with its nodes written out, and it stops unless that run prints the same flips, GRBL levels and readback_ns as the signoff run. The generator reads `spec/values.csv`, `spec/table.md` and `report.json` of the run, the pins of `views/local_array_16x8.lef`, the studies outside CI in `doc/datasheet/studies.txt` and the picture list that the plots leave in `doc/datasheet/pictures.txt`. It takes the revision from the checkout that holds the run folder and marks it where the run's record of its inputs differs from the committed files. For a run folder outside a checkout, `-revision REV` names the revision. It refuses a missing file, a missing column, a line it cannot parse and a Worst figure that is not the least of its row's values (for an at-least limit) or the greatest (for an at-most limit), and `tests/test_datasheet.tcl` holds it to the cases in `tests/cases/datasheet/`. The committed datasheet comes from the CI run at revision 5fa6ef0. Never edit it by hand, and regenerate it instead.

## Cells

| cell | contents | signed off |
|---|---|---|
| bitcell | the 8T cell: a 6T latch and the read stack | through bitcell_tile |
| read_port | the read stack: read access and read data, both nfet_01v8_lvt | through the arrays |
| tap_strip | substrate and well ties for one row | through the arrays |
| bitcell_tile | one bitcell with its own tap strip, Q and QB labelled as ports | yes |
| dummy_row | one column of a dummy row: a bitcell whose WWL and RWL are tied to VSS | through the arrays |
| dummy_column | one row of a dummy column: a bitcell with its WWL and RWL gates and its bitlines on VSS | through local_array_16x8 and peer_array_16x8 |
| local_read | RBL precharge, read inverter (RBL to RD) and GRBL pull-down (RDE, RD), low-Vt | through the arrays |
| column_logic | inverters for RDB, CLEB, WDB, EQB and WEB, and the gates LE = NOR(CLE, DRN) and WE = NOR(CLEB, DRN) | through the arrays |
| lsbd | low-swing bitline driver: four two-high nMOS stacks, the pull-ups low-Vt from VDDWB | through the arrays |
| equalizer | CMOS transmission gate between WBL and WBLN, gated by EQ and EQB | through the arrays |
| write_driver | two tristate inverters, WDB onto WBL and WD onto WBLN, enabled by WE and WEB, with low-Vt 0.84/0.15 um nMOS and 1.68/0.5 um pMOS | through the arrays |
| peer_logic | the full-swing peer's column logic: transmission gates that pass WD in the selected column and RDB in a half-selected one as D, inverters for CLEB, RDB, DB and the driver enable EN, every pMOS low-Vt | through the peers |
| wbl_precharge | one low-Vt pMOS from VDDWB to each of WBL and WBLN, gated by WPREB, in the peer only | through the peers |
| guard_ring | closed ring of p+ tap, li1 and met1 tied to VSS, sized to the array it encloses | through the arrays |
| local_array_16x2 | 16 rows by 2 columns with dummy rows, the read path, the write periphery, the column logic and a guard ring, with a LEF abstract in `views/` | yes |
| local_array_16x8 | the whole block: 16 rows by 8 columns, tiled by the same procedure with a dummy column at each edge and a middle tap strip, with a LEF abstract and a behavioural Verilog model in `views/` | yes, on its capacitance extraction |
| peer_array_16x2 | the full-swing write-back peer of local_array_16x2: the same rows of bitcells and read path, the write driver on the array, the write bitline precharge and the peer logic | yes |
| peer_array_16x8 | the whole peer: 16 rows by 8 columns, tiled with the options of local_array_16x8 | yes, on its capacitance extraction |

The views of the block are kept in `views/`:

| view | file | made by | checked by |
|---|---|---|---|
| LEF abstract | `views/local_array_16x8.lef`, `views/local_array_16x2.lef` | `make`, with Magic's `lef write -hide` | signoff's lef and rebuilt checks, and `tests/test_lef.tcl`, which reads each into OpenROAD |
| behavioural Verilog | `views/local_array_16x8.v` | written by hand | `tests/test_verilog.tcl` in Icarus Verilog, on the pattern sequence and on cycles that leave a cell or GRBL undefined |
| Liberty | `views/local_array_16x8_tt_27.lib`, `views/local_array_16x8_ss_m40.lib`, `views/local_array_16x8_ff_125.lib` | `make`, with `tools/liberty.tcl` on the extraction | signoff's rebuilt check, and `make check-liberty`, which reads each into OpenSTA and Yosys, holds it to the LEF and simulates one arc, the setup and hold of each WD direction and the leakage again (see the local array page) |

The sizes of the drawn cells are set once in `lib/build.tcl` and equal those in `cells/*.spice`. `tools/array_netlist.tcl ROWS COLUMNS` writes the netlist of an array, with `-dummy-columns` for a dummy column at each edge and `-scheme peer` for the full-swing peer. `cells/local_array_16x2.spice`, `cells/local_array_16x8.spice` (`16 8 -dummy-columns`), `cells/peer_array_16x2.spice` (`16 2 -scheme peer`) and `cells/peer_array_16x8.spice` (`16 8 -dummy-columns -scheme peer`) are its output, which a test compares with the writer. The floorplan, ports and periphery of the array are described in `doc/local_array.rst`, and those of the peer in `doc/peer.rst`.

| device | type | W/L (um) |
|---|---|---|
| pull-down | nfet_01v8 | 0.42/0.15 |
| pull-up | pfet_01v8 | 0.42/0.25 |
| write access | nfet_01v8 | 0.84/0.15 |
| read data, read access | nfet_01v8_lvt | 0.42/0.15 |

## Benches

| bench | cell | figures | run by |
|---|---|---|---|
| bitcell | bitcell_tile | hold_snm_mv, write_margin_mv | `signoff run`, at every corner and over mismatch |
| area | local_array_16x2 | bitcell_um2 | `signoff run`, for the bitcell_area stretch row |
| seevinck | bitcell_tile | snm_mv | `tests/test_agreement.tcl` at tt_27, ss_m40 and ff_125 |
| ncurve | bitcell_tile | svnm_mv, sinm_ua, wtv_mv, wti_ua | `tests/test_agreement.tcl` at tt_27 and ss_m40 |
| read | local_array_16x2 | access_ns, read1_margin_mv | `signoff run` at every corner, and `tests/test_read_bench.tcl` at tt_27 with each column reading 0 in turn |
| half_select | local_array_16x2 | flips, readback_ns | `signoff run`, at every corner and over mismatch, and `tests/test_half_select.tcl` |
| write | local_array_16x2 | write_ns, wbl_fall_mv, written_gap_mv | `signoff run` at every corner at 1.0 V and 0.9 V, and `tests/test_write.tcl` at tt_27 with both data orders |
| disturb | local_array_16x2 | margin_mv, wbl_high_mv | `signoff run`, over mismatch at ss_m40 and sf_m40 for the half_select_sigma row, and `make study-pullup_array` |
| peer_half_select | peer_array_16x2 | flips, readback_ns, swing_mv, precharge_gap_mv | `tests/test_peer.tcl` at tt_27, ss_m40 and ff_125, and `make study-peer` at every corner |
| energy | local_array_16x2 and peer_array_16x2 in one run | wbl_fj, peer_wbl_fj, wbl_ratio | `signoff run` at every corner for the wbl_energy_ratio stretch row, and `tests/test_energy.tcl` at tt_27 and ss_m40 against its hand calculation |
| pattern | local_array_16x8 | errors, read_ns | `signoff run` at tt_27, ss_m40 and ff_125 on the capacitance extraction, and `make study-pattern-rc` on the RC extraction |
| peer_pattern | peer_array_16x8 | errors, read_ns | `signoff run` at tt_27, ss_m40 and ff_125 on the capacitance extraction |

The bitcell bench forces Q and then QB through a DC sweep with both wordlines low, and `tools/butterfly.tcl` finds the largest square in each lobe of the butterfly and prints the smaller. It then sweeps WWL from 0 to VDD for each data value. The write margin is VDD minus the WWL level at which the cell flips, and the worse data value is printed. A cell that never flips has a margin of 0.

The seevinck bench measures the hold SNM a second way. Two tiles are closed into a loop by controlled sources in the bench, Q of one tile following Q of the other plus a noise voltage and QB following QB minus the same noise, both clamped to the rails. The noise is swept from each stable state until the loop flips, and the smaller of the two flip voltages is the SNM. The two tiles must be the same cell, so this bench is meant for corners without mismatch.

The ncurve bench sweeps Q from 0.1 V below VSS to 0.1 V above VDD and records the current into Q, once in hold and once with WWL high and both write bitlines at VDD. `tools/ncurve.tcl` finds the crossings A, B and C of each curve (Grossar et al., "Read Stability and Write-Ability Analysis of SRAM Cells for Nanometer Technologies", the N-curve section). SVNM is B minus A and SINM the peak current between them on the hold curve. WTV is C minus B and WTI the largest current out of Q between them on the write curve. A curve with one crossing belongs to a cell with one stable state, and its margins print as 0.

The area bench reads the bitcell's pitch from the built GDS of local_array_16x2 with `tools/area.py`. It takes the placed bounding box of every bitcell instance, the dummy rows' included, because a turned or mirrored instance has its origin on the far edge. The row pitch is the least step between neighbours in a column and the column pitch the least step between neighbours in a row, because a middle tap strip or a missing instance widens one step without changing the bitcell's share of the array. bitcell_um2 is their product. In local_array_16x2 the rows are 3.46 um apart (the 3.32 um frame height and the 0.14 um gap between mirrored rows) and the columns 3.89 um. The tool refuses a layout whose top cell is not in the netlist under test, a layout with fewer than two rows or two columns of the cell, and instances that overlap.

The read bench reads row 15 of the 16x2 array in one read cycle, with column 0 storing 0 in that row and 1 in the others and column 1 storing the reverse. access_ns runs from RWL rising to GRBL falling through half swing, with GRBL precharged by a pMOS and loaded with 150 fF in the bench. read1_margin_mv is the lowest RBL of the column that reads 1 less the trip point of its local inverter, which a DC sweep of the same deck finds with that RBL forced. The array benches set `.options klu`, because the KLU solver runs the RC extraction of the 16x2 array about seven times faster than the default one, and the capacitance extraction of the 16x8 array about twice as fast.

The half_select bench starts the extracted array from `.ic` on the storage nodes that the tiler labels in every core cell, with row 0 holding the data and the 15 other rows its inverse, and on both write bitlines of both columns at VSS. It runs one write-back cycle with both columns half-selected, with every supply at the corner's VDD, and reads row 0 back through GRBL. flips counts the bits that read back wrong and readback_ns times the read-back. The disturb bench runs the same cycle with the storage nodes probed and prints margin_mv, the least difference between the storage nodes of a half-selected cell while WWL is high, and wbl_high_mv, the weak WBL high level. `doc/local_array.rst` describes both.

The write bench runs two write cycles of row 0 on the extraction of local_array_16x2 from the same `.ic` start. Column 0 is written with the inverse of its data while column 1 is half-selected, and then column 1 while column 0, holding its new value, is half-selected. `tools/write_time.tcl` prints write_ns, the slower write, each from WWL rising through half swing until the written cell's new high node passes half the supply, and wbl_fall_mv, the lower high write bitline of the selected columns as WWL falls. The write_time row of the configuration holds write_ns to the 10 ns WWL pulse at every corner at 1.0 V and 0.9 V. `doc/local_array.rst` gives its figures.

The pattern bench starts every cell of local_array_16x8 from a checkerboard by `.ic`, writes columns 0 to 3 in rows 0 to 3 and columns 4 to 7 in rows 5 to 8 with the inverse of their start values, one column a cycle with write-back in the seven others, and reads the eight rows back through GRBL, 16 cycles of 40 ns. `tools/pattern.tcl` counts the bits read back wrong and the cells of the eight unaddressed rows whose storage nodes end away from their start values, and prints both as errors, with read_ns the slowest read. signoff extracts this array with capacitance only, because a run on its RC extraction takes far longer than the CI budget allows (see the CI budget page).

The sequence of the pattern, its start and one line a cycle, is kept in `benches/pattern_sequence.txt`. `tools/pattern.tcl` takes the written rows and the values to read back from it, `tclsh tools/pattern_stimulus.tcl > benches/pattern_stimulus.inc` writes the benches' stimulus from it, and the test of the behavioural model replays it, so the three cannot drift apart. A test compares the committed stimulus with the writer's output.

The peer_pattern bench runs the same pattern on peer_array_16x8, which signoff extracts in the same way. Both decks take their stimulus from `benches/pattern_stimulus.inc`, and add only the start of their write bitlines (VSS in the low-swing array, VDDWB in the peer), the equalizer or the peer's WPREB (low until 19 ns and again from 35 ns of every cycle), and the array. `tools/pattern.tcl RUN_DIR -scheme peer` judges the peer's tables.

The peer half-select bench runs the same write-back cycle and read-back on peer_array_16x2, whose write bitlines start at VDDWB, where its precharge holds them while idle, and whose WPREB is low until 19 ns and again from 35 ns. It also prints swing_mv, the least bitline swing of a half-selected column as WWL falls, and precharge_gap_mv, how far the lowest write bitline is below VDDWB when the next cycle starts. `doc/peer.rst` gives its figures at every corner.

The energy bench runs three write cycles of 40 ns with every column of both arrays half-selected, each array on its own VDDWB source, and integrates the charge that each source delivers over the third cycle. wbl_fj and peer_wbl_fj are the energy per column of the low-swing array and of the peer, and wbl_ratio their quotient. `tools/wbl_energy.tcl` works out both by hand, with C of each charged line taken from the extracted netlist (its capacitors and the junction and overlap capacitance of the sources and drains on it), and fails when the bench is more than 35% from either. `doc/energy.rst` gives the figures at every corner beside the disturb margin and the savings of the reference paper.

`tests/test_agreement.tcl` runs the bitcell, seevinck and ncurve benches on the extracted tile and holds each pair of methods together:

| figure | second method | tolerance |
|---|---|---|
| hold_snm_mv (butterfly) | snm_mv of the seevinck bench | 3 mV |
| sinm_ua | least DC current into a cell holding 0 that flips it | 2% |
| wti_ua | least DC current out of a cell holding 1, in the write condition, that flips it | 2% |
| svnm_mv | distance along Q from the stable to the middle crossing of the hold butterfly curves | 3 mV |
| wtv_mv | the same from the middle to the high crossing, with WWL high | 3 mV |

## Studies

`make study-pullup` sweeps the pull-up length and `make study-access` the write access width, on the extracted tile. `make study-pullup_array` sweeps the same pull-up lengths on the extracted 16x2 array with the disturb bench at sf_m40 and ss_m40, and `make study-lsbd` weakens the LSBD pull-ups on the schematic of the 16x2 array with the half_select and disturb benches at ss_m40 and sf_m40, and `make study-pattern-rc` runs the pattern bench on the RC extraction of local_array_16x8 at its three corners, each run in about 80 minutes, and leaves the table of `signoff sim` in `build/study/pattern_rc/spec`. `make study-written` runs the write bench at ss_m40 and sf_m40 with 1.0 V and 0.9 V and column 0 written with each value, for a cell written in one cycle and half-selected in the next. `make study-peer` runs the peer half-select bench on the extraction of peer_array_16x2 at every corner, with both columns half-selected in both data orders and with column 0 selected, and leaves its runs in `build/study/peer/`. `make study-supply` runs the bitcell bench at 0.9 V and 1.1 V at every corner, `make study-crossings` at the crossings of process, temperature and supply, and `make mc` with 300 mismatch samples at the corners of the mismatch rows. The sweeps and the bitcell runs write their tables into `doc/generated/`, and the last three take `CORES=N` (4 by default). `doc/` also holds the sizing report, the static characterisation of the bitcell by every method, the Monte Carlo, supply and crossings reports, the CI budget, the design review table, the page of the full-swing peer and the energy trade.

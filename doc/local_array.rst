Local array 16x2
================

local_array_16x2 is the trimmed local array: 16 rows of bitcells in two columns, a dummy row at each end of each column, the local read circuit of each column below the array, and the write periphery and column logic of each column above it. It carries the read, half-select and disturb benches. One tiling procedure, ``local_array::draw`` in ``lib/local_array.tcl``, builds it from the primitive cells. The same procedure builds local_array_16x8, the whole block, with eight columns and a dummy column at each edge of the core (see The 16x8 array below). With ``scheme peer`` it builds peer_array_16x2 and peer_array_16x8, the full-swing write-back peer, which has its own page.

Floorplan
---------

The array's frame is 9.10 um wide and 109.21 um tall (993.81 um2, from the layout log of ``make`` at revision 9142d69), and a guard ring encloses it. From the bottom up the frame holds:

.. list-table::
   :header-rows: 1
   :widths: 24 14 62

   * - Part
     - Height (um)
     - Contents
   * - local read row
     - 5.555
     - one ``local_read`` per column, turned over so that its VSS rail faces the array
   * - bitcell rows
     - 62.14
     - 18 rows at a pitch of 3.46 um: the bottom dummy row, rows 0 to 15, and the top dummy row
   * - LSBD
     - 10.10
     - one ``lsbd`` per column, in two rows of nMOS: the pull-downs, and the low-Vt pull-ups turned over above them
   * - write driver
     - 6.395
     - one ``write_driver`` per column, with its low-Vt pMOS in a 1.68 um band
   * - equalizer
     - 5.975
     - one ``equalizer`` per column, turned over so that its VSS rail meets that of the column logic
   * - column logic
     - 18.765
     - one ``column_logic`` per column, in three rows of gates

Rows are mirrored about their shared rails, and odd columns are mirrored about their shared edge, so the read ports of the two columns face each other. Each row has a tap strip at both edges. A middle tap strip is added where the core is wider than 28 um, as in local_array_16x8. The periphery rows have their own edge taps.

Mirrored rows sit 0.14 um apart, and the gap is bridged in met2 on the rails and in met1 on WBL, WBLN and RBL. The gap is needed because the bitcell's rail contacts lie 0.13 um inside its edge, so two abutting rows would place mcon cuts 0.09 um apart. The row pitch in the array is therefore 3.46 um, and the area of one bit in the array is 3.89 um by 3.46 um (13.46 um2), against 12.91 um2 for the tile. A bitcell whose rail contacts sit on its edge, shared with the row beyond, would remove the gap.

The same 0.14 um separates the array from its periphery, with VSS bridged across. A met3 strap over the left edge taps ties every VSS rail, and one over the right edge taps ties every VDD rail.

Guard ring
----------

A closed ring of p+ tap, li1 and met1, tied to VSS, encloses the frame. ``guard_ring::draw`` in ``lib/guard_ring.tcl`` draws it as a cell of its own (``local_array_16x2_guard_ring``) around the frame that the tiler computes, and the tiler places it, so every array that the tiler builds has one. The ring holds no device, and the schematic of the array does not change.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Property
     - Value
     - Reason
   * - width on tap, li1 and met1
     - 0.41 um
     - leaves the licon in each corner 0.12 um of tap on two opposite sides, as the licon rule of tap asks in one direction
   * - space from the frame to the ring's tap
     - 0.2 um
     - the n-well reaches the frame, and p+ tap must stay 0.13 um from n-well
   * - licon pitch along the centre line
     - at most 0.5 um
     - cuts are spread evenly at no more than 0.49 um, so that snapping to the 0.005 um grid can't pass 0.5 um
   * - mcon
     - halfway between licon cuts
     - skipped next to the corners on the left and right sides, where it would stand about 0.1 um from the first one of the top or bottom side
   * - join to VSS
     - via1 and via2 stacks at both ends of the VSS strap
     - the met3 strap runs on to the ring at the bottom and the top

Around local_array_16x2 the centre line of the ring is 9.91 um by 105.82 um, 231.46 um long, and holds 474 licon cuts at a largest pitch of 0.49 um, as ``make check-guard`` prints and the hand calculation in ``tests/test_guard_ring.tcl`` gives. The cell grows to 10.57 um by 106.48 um with the ring and its p+ implant, and the area that ``signoff run --only drawn`` gives rises from 955.59 um2 to 1125.5 um2 (revision 364cb25), or 17.8%. The ring costs less of a wider array, because its width does not grow with the column count.

The ring adds 1181 resistors to the VSS net of the RC extraction (628 before, 1809 after, in ``build/extracted/local_array_16x2.spice`` of revision 364cb25) and 17 nodes. The extraction joins the ring to each p+ tap of the edge strips through the substrate, with a resistor of 430 ohm to 610 ohm for each (760 ohm to 950 ohm with the ring moved out to 1.0 um), in the ``flat.res.ext`` that ``signoff extract`` leaves. Removing the ring's own nodes from the network then joins every one of those taps, and the nMOS bodies beside them, to every other. Half as many licon cuts still leaves 3391 resistors, so the count comes from the substrate and not from the cuts. The cost in run time is on the CI budget page.

``make check-guard`` runs ``tools/check_guard.py`` with ``$PYTHON_EXE`` on the GDS of every array that ``make`` builds, and ``make test`` runs it before the own tests. On the flattened layout it looks for a ring that:

- is closed on tap, li1 and met1, so that each is one polygon with a hole;
- encloses every diffusion, tap and n-well of the array in that hole;
- is p+ tap outside every n-well;
- is at least 0.41 um wide on each layer and rectangular;
- has licon cuts no more than 0.5 um apart along its centre line, corners and the closing gap included;
- reaches the VSS label of the top cell through its cuts and metals, and no other label of the top cell.

It prints the width of each layer, the length of the centre line, the licon count and the largest pitch, then a ``PASS`` or ``FAIL`` line for each array, and exits with 1 on any fail. A missing file, a file that KLayout can't read and a layout with more than one top cell fail. ``tests/test_guard_ring.tcl`` runs it on synthetic rings written by ``tests/cases/guard_ring/make_rings.py`` into ``build/test/guard_ring``: a closed ring, cuts exactly 0.5 um and 0.505 um apart (at the start of the ring and across its closing corner), sides 0.405 um wide on the left and on the right, a gap in each layer, a diffusion and an n-well outside, rings joined to nothing, to VDD and to both supplies, an n+ ring, a ring with a step in one side, a garbled and a missing GDS, and a closed ring and a broken one in both orders.

Without the ring (the guard_ring_removed fault, ``tests/faults/guard_ring_removed.patch``), local_array_16x2 is still clean in Magic and KLayout DRC and matches in LVS, from ``signoff run --only drawn`` on a patched copy of revision 364cb25, and the edge taps still tie the substrate. Only ``make check-guard`` sees the loss.

Figures with the guard ring
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table compares the spec rows of local_array_16x2 in the CI runs on clean clones at revision 0290740, without the ring, and at revision 364cb25, with it, both on the RC extraction at 1.0 V, from ``build/signoff/local_array/spec`` of each run.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Where
     - Without the ring
     - With the ring
   * - half_select flips, 15 corners and 600 samples
     - every run
     - 0
     - 0
   * - slowest readback_ns without mismatch
     - ss_m40
     - 6.6811 ns
     - 6.6794 ns
   * - slowest readback_ns over the samples
     - ss_m40, sample 38
     - 8.0561 ns
     - 8.0545 ns
   * - slowest access_ns
     - ss_m40
     - 6.6837 ns
     - 6.6822 ns
   * - read1_margin_mv
     - ff_125
     - 417.93 mV
     - 418.00 mV
   * - least read-1 margin at any corner
     - fs_27
     - 306.34 mV
     - 306.36 mV
   * - half_select_sigma
     - sf_m40
     - 0.04838
     - 0.04908
   * - half_select_sigma
     - ss_m40
     - 0.03316
     - 0.03350
   * - least margin_mv over 40 samples
     - sf_m40
     - 734.6 mV
     - 734.1 mV
   * - least margin_mv over 40 samples
     - ss_m40
     - 818.5 mV
     - 818.1 mV

Every access and read-back time is 1 ps to 2 ps shorter with the ring, and every read-1 margin within 0.1 mV. The disturb spread grows slightly. At sf_m40 the mean margin over the 40 samples falls from 917.9 mV to 916.8 mV and the standard deviation rises from 44.4 mV to 45.0 mV, so half_select_sigma rises by 0.0007 against its limit of 0.25. The cause was not traced beyond the change in the VSS and body network of the extraction described above.


The 16x8 array
--------------

local_array_16x8 is the block that you place. ``local_array::draw`` builds it with eight columns and the option for dummy columns, from the same primitives, and its netlist ``cells/local_array_16x8.spice`` comes from ``tools/array_netlist.tcl 16 8 -dummy-columns``. Its frame is 40.88 um wide and 105.01 um tall, the same height as local_array_16x2, and 42.35 um by 106.48 um with the guard ring and its implant (4509.4 um2 in ``signoff run --only drawn`` at revision 1365ba8). It holds 1768 transistors, and its RC extraction 12850 resistors and 30339 capacitors in the same run. signoff extracts it with capacitance only (``parasitics = "c"``), 8355 capacitors and no resistors in ``build/extracted/local_array_16x8.spice`` from ``make`` at revision fcc9c6e, because a pattern run on the RC extraction takes far longer than the CI budget allows (CI budget page, Pattern run time).

- A dummy column stands at each edge of the core, in every bitcell row and both dummy rows. Its cell (``dummy_column``) is a bitcell drawn with its WWL and RWL gates tied to VSS, and its WBL, WBLN and RBL tied to the VSS rail. With every access device off any fixed level would do, and VSS holds RBL at the source of the read stack, so the stack does not leak. The row's WWL and RWL rails pass over it.
- Below and above the dummy columns a fill cell carries each periphery row's rails, n-well and crossing tracks, so the dummy columns have no periphery of their own.
- The middle tap strip sits between columns 3 and 4. In both dummy rows a met2 plate covers it, because the dummy rows' plates on either side would otherwise close the gaps between its rails into met2 holes.
- Ports are those of the table below with eight columns: CLE[7:0], WD[7:0] and GRBL[7:0].

Pattern bench
-------------

``benches/pattern.sp`` writes and reads the whole block in 16 cycles of the architecture's 40 ns write and read cycles, with every supply at the corner's VDD. Its stimulus is in ``benches/pattern_stimulus.inc``, which the peer_pattern bench of the whole peer includes too (peer page, Pattern on the whole peer). ``tools/pattern_stimulus.tcl`` writes that file from ``benches/pattern_sequence.txt``, which holds the start and one line for each cycle, and ``tools/pattern.tcl`` and the test of the behavioural model read the same file (Behavioural Verilog, below). The pattern is:

- The start state is a checkerboard set by ``.ic`` without ``uic``: the cell in row r and column c stores (r + c) mod 2, and every WBL and WBLN starts at VSS. The storage nodes are the nets ``q<row>_<column>`` and ``qb<row>_<column>`` that the tiler labels in every core cell, so the deck reaches them as ``xdut.q4_0`` on the schematic and on the extraction alike. signoff voids a run whose ``.ic`` names a node that the netlist lacks. ngspice alone only warns of such an ``.ic`` and goes on where the value is a plain number, so the deck also writes every node that it sets into its table of storage nodes, and a probe of a missing node stops the run with an error.
- Cycles 0 to 7 each write one column: column c in row c for c up to 3 and in row c + 1 from 4 on, so rows 0 to 3 and 5 to 8 are written and row 4 is not. CLE of that column is high for the cycle, and WD carries the inverse of the cell's start value: 1 into columns 0 to 3 and 0 into columns 4 to 7, so both data values are written. The other seven columns are half-selected and write their own data back through the LSBD, and they hold both values along the written row.
- Cycles 8 to 15 read the eight written rows back in the same order, with RDE high from 0 to 35 ns of each cycle.
- GRBL is precharged by a model of the level above: a low-Vt pMOS of 4/0.35 um on PREB and 150 fF to VSS. It must bring GRBL back within the 5 ns between PREB falling and the next read. In a scratch deck that charges 150 fF from 0 V at ss_m40, it reaches VDD within 1 mV in 5 ns, and the 2/0.15 um pMOS of the read and half-select benches only 0.24 V, and with it the pattern read 42 bits wrong at ss_m40 on the schematic although no stored value had changed (a scratch copy of revision 6a932df with that pMOS, ``signoff sim signoff/local_array.toml pattern --schematic --corner ss_m40``).

``tools/pattern.tcl`` reads the two tables that the deck writes. In each read cycle a column reads 0 when its GRBL, above half swing as RWL rises, is below half swing as RWL falls, and 1 when it stays above. A GRBL already below half swing as RWL rises counts as a wrong bit. errors adds the wrong bits to the cells of rows 4 and 9 to 15 whose Q or QB ends on the other side of half swing from its start value, and read_ns is the slowest time from RWL crossing half swing to GRBL crossing it, over the reads of 0. The tool fails on a missing or garbled table, a missing column, a cell that does not start at its ``.ic`` value, a write bitline that does not start at VSS (at VDD with ``-scheme peer``), or a row read other than once.

.. list-table:: Pattern figures of local_array_16x8
   :header-rows: 1
   :widths: 28 24 24 24

   * - View and run
     - tt_27
     - ss_m40
     - ff_125
   * - capacitance extraction, the pattern row (``signoff sim signoff/local_array.toml pattern --corner ss_m40,tt_27,ff_125`` at revision f8fde53)
     - errors 0, read_ns 3.903
     - errors 0, read_ns 6.311
     - errors 0, read_ns 2.883
   * - RC extraction (``make study-pattern-rc`` at revision 6a932df)
     - errors 0, read_ns 4.225
     - errors 0, read_ns 6.826
     - errors 0, read_ns 3.144
   * - schematic (``signoff sim signoff/local_array.toml pattern --schematic`` at revision f8fde53)
     - errors 0, read_ns 2.327
     - errors 0, read_ns 3.548
     - errors 0, read_ns 1.811

The three views agree on every bit. The runs on the RC extraction took 79 to 84 minutes each (CI budget page, Pattern run time). Their tables were judged by ``tools/pattern.tcl`` of revision 6a932df, the revision of their deck, because the tool of later revisions also reads the written rows and the write bitlines that the later deck probes. read_ns on the RC extraction is 0.26 ns to 0.52 ns, 8% to 9%, slower than on the capacitance extraction, which leaves out the resistance of the wires and of the VSS network, and the schematic, without the wiring capacitance, is faster again. At ss_m40 the pattern's read_ns on the RC extraction, 6.826 ns, lies near the readback_ns of the half_select bench on the RC extraction of local_array_16x2, 6.6794 ns in the CI run at revision 364cb25 (Guard ring, above).

Ports
-----

Every port is a Magic port on metal in the top cell. The tiler numbers the ports from 1 in the order of the schematic's ``.subckt`` line and gives each its class (input, output, or bidirectional for a supply) and use (signal, power or ground), which the LEF writer takes over. ``tests/test_ports.tcl`` reads the built ``.mag`` of all four arrays and holds their ports to the schematics. The storage-node labels ``q<row>_<column>`` and ``qb<row>_<column>`` stay plain labels, so they are no pins of the abstract.

.. list-table::
   :header-rows: 1
   :widths: 18 10 14 58

   * - Port
     - Direction
     - Layer
     - Where
   * - WWL[15:0], RWL[15:0]
     - input
     - met2
     - the row's rail at the left edge
   * - CLE[1:0], WD[1:0]
     - input
     - met3
     - the column's line at the top edge
   * - DRN, EQ
     - input
     - met2
     - a track across the column logic, labelled at the left edge
   * - PREB, RDE
     - input
     - met2
     - a track across the local read row, labelled at the left edge
   * - GRBL[1:0]
     - output
     - met3
     - the column's line at the bottom edge
   * - VDDWB
     - supply
     - met2
     - the rail between the two LSBD rows, labelled at the left edge
   * - VDD, VSS
     - supply
     - met3
     - the straps over the right and left edge taps

LEF abstract
------------

``make`` writes the abstracts ``build/lef/local_array_16x8.lef`` and ``build/lef/local_array_16x2.lef`` with Magic's ``lef write -hide`` from the built layouts. Each is a macro of class BLOCK with the size of its layout and guard ring, a pin for every port of the table above with its direction and use, and obstructions over the rest of the nwell, li1, met1, met2 and met3. A pin is the piece of its net's metal at the label, on the edge that the table gives. Nothing is drawn on met4 or above, so the level above can route over the block there.

.. list-table::
   :header-rows: 1
   :widths: 30 20 20 30

   * - Macro
     - Size (um)
     - Pins
     - Origin (um)
   * - local_array_16x8
     - 42.10 by 110.43
     - 63
     - 0.61, 0.61
   * - local_array_16x2
     - 10.32 by 110.43
     - 45
     - 0.61, 0.61

The origin lies 0.61 um inside the macro's lower left corner, because the guard ring and its implant reach that far beyond the frame. The figures are those of ``signoff run signoff/local_array.toml --only lef,rebuilt`` at revision 8561261.

The committed copies in ``views/`` must equal the built ones (signoff's rebuilt check), and signoff's lef check judges them against the layouts. Magic heads the file with NOWIREEXTENSIONATPIN, which LEF 5.6 made obsolete and which OpenROAD warns about, so the build drops that line. ``tests/test_lef.tcl`` reads each abstract into OpenROAD after the kit's technology LEF (``sky130_fd_sc_hd__nom.tlef``) with ``tools/check_lef.tcl``, which fails on any warning or error that OpenROAD prints and on pins that differ from the schematic's ports in name, order, direction or use.

Behavioural Verilog
-------------------

``views/local_array_16x8.v`` models the whole block at its ports, with zero delay, for simulating the level above. Its ports are those of the schematic, in the same order. The cells start undefined, and a testbench sets them through the model's register ``q`` (bit 8 times the row plus the column) where the benches would use ``.ic``.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Inputs
     - Model
   * - PREB low
     - RBL of every column is precharged
   * - PREB high, RWL of one row high
     - RBL falls in a column whose addressed cell stores 0 and otherwise keeps its level
   * - RDE high
     - GRBL is pulled low where RBL fell and left undriven (z) where it stayed high, for the level above to hold
   * - RDE low
     - GRBL is undriven (z)
   * - DRN low
     - the write bitlines are driven: with WD in the column whose CLE is high, and with the value read from the RWL row in every other column (the write-back)
   * - DRN high
     - the write bitlines float, and EQ joins them
   * - WWL of one row high, DRN low
     - the cells of that row take the values of their write bitlines

The model gives x where the transistor array would write or read an undefined value:

- two or more WWL high, x in every cell of those rows
- WWL high while DRN is high, so that the cells see floating bitlines, x in that row
- a write-back with no RWL or more than one RWL high, x in the half-selected cells of the written row
- EQ high while DRN is low, which joins driven bitlines, x in the written row
- a read stack on while PREB is low, x on that RBL
- RDE high with no RWL or more than one RWL high, x on GRBL
- x or z on an input, x wherever that input acts

Two of these cases differ from the transistor array on purpose. With no RWL high, RBL stays precharged, so the array would leave GRBL high on a read and write 1 into the half-selected cells on a write. Neither is a cycle of the architecture, so the model gives x. With RWL on another row than WWL, the half-selected cells take the data of the RWL row, as they do in the array.

``tests/test_verilog.tcl`` compiles the model with the testbenches in ``tests/cases/verilog/`` (``iverilog -g2005 -Wall``, and any warning fails) and holds its ports to the schematic. ``pattern_tb.v`` replays ``benches/pattern_sequence.txt`` with the architecture's 40 ns write and read cycles from the checkerboard, with a pull-up on each GRBL for the level above. Every read must give the values that ``tools/pattern.tcl`` expects, and after every write the written column must hold its data and the seven half-selected columns their own. A copy of the sequence with the data of the first write flipped, replayed on the model alone, must then fail that comparison at that bit and no other. ``hazard_tb.v`` runs each case of the list above, and a defined cycle beside several of them.

Liberty views
-------------

``make`` characterises local_array_16x8 into ``build/liberty/local_array_16x8_CORNER.lib`` at tt_27, ss_m40 and ff_125 with 1.0 V, one corner a job (``tools/liberty.tcl``). Every run simulates the netlist that ``signoff extract`` writes, ``build/extracted/local_array_16x8.spice``, with capacitance only as the pattern bench sees it, under the kit's combined models and the start-up settings of signoff's own runs. The committed copies in ``views/`` must equal the built ones (signoff's rebuilt check). Each file holds one macro cell with the area, pins, bus order and directions of the LEF abstract, and VDD, VDDWB and VSS as power pins. Delays are taken from 50% to 50% of the swing and slews from 20% to 80%, with straight input ramps.

.. list-table::
   :header-rows: 1
   :widths: 22 46 32

   * - Group
     - Contents
     - Deck
   * - RWL to GRBL
     - cell_fall and fall_transition, negative unate, from every RWL bit to every GRBL bit (``related_bus_pins``), over RWL slews of 0.1, 0.4 and 1.0 ns and GRBL loads of 0.05, 0.15 and 0.4 pF
     - ``benches/liberty_read.sp``
   * - WD to WWL falling
     - setup_falling and hold_falling, rise and fall constraints, over WWL slews of 0.1 and 0.8 ns and WD slews of 0.1 and 0.8 ns
     - ``benches/liberty_write.sp``
   * - input capacitance
     - rise, fall and their mean, by charge over swing, for bit 0 of each bus and for each single pin
     - ``benches/liberty_pins.sp``
   * - leakage
     - each supply at the operating point of the idle array, with the cells in a checkerboard and every dummy cell's latch at the rails
     - ``benches/liberty_pins.sp``

GRBL is declared open drain. The block only pulls it low, and the level above precharges it, so it has no rise arc.

The read deck stores 0 in row 0 of columns 1, 3 and 5 and 1 in every other cell, and puts one load of the table on each of those three GRBLs. Three windows, one for each RWL slew, release the precharges, assert RDE and raise RWL[0]. A switch with no capacitance precharges each GRBL between windows, so that the load is exactly the table's. The columns between the loaded ones read 1 and stay still. A first version loaded the adjacent columns 0 to 2 and read 3.3% to 3.7% faster than the second simulation below, because neighbours that fall together couple less.

The write deck runs the block's write cycle of one column. The RWL of the written row reads it, so that the seven other columns are half-selected and write their own data back, with DRN and EQ low and the RBL precharge off. CLE of the written column is high, and only its WD moves, as in the block, because write bitlines that swing together with their neighbours couple less and write sooner. Each try starts from the operating point of this cycle, with the rest of the written row in its pattern, every other row in a checkerboard, every dummy cell's latch at the rails and each RBL at the level that it reads. Four nanoseconds after the WWL fall, the cell counts as holding a value where Q and QB are at least half the supply apart in that sense, with the low node within 10% of the supply of VSS, and as holding neither otherwise. A write still under way at that time is therefore not complete. The tries of the two checks differ in their cell, start and pulse:

- A setup try writes cell (15, 6), with 0 in the rest of row 15. The cell starts with the old value, and WD[6] waits at it. WWL[15] rises at 1 ns and is high for 1 ns before WD[6] moves, the try's offset ahead of the WWL fall. Of the cells and row patterns tried, a cell with a column on either side that writes back 0 needed the longest setup in both directions, so column 6 is taken rather than an edge column or one beside the middle tap strip.
- A hold try writes cell (15, 4), with row 15 in a checkerboard. The cell starts with the value of the WD edge, with its RBL at the level that this value reads, while WD[4] carries the other value. WWL[15] is high for 10 ns, the architecture's pulse, so the cell is first written with WD's value in the same pulse, and WD[4] moves the try's offset ahead of the fall. A cell just written, whose RBL still sits at the level of the earlier value, loses the value to edges closer to the fall than a cell that held it before the pulse. So does a write that has had less time to settle, which is why the pulse is fixed and not the time before WD moves. Of the cells and row patterns tried, cell (15, 4), beside the middle tap strip, with the row in a checkerboard, lost a value just written to the edge closest to the fall, or to one within 1.3 ps of it (see the cell study below).

The search halves the bracket of each check, direction and grid point in every round, on a 1 ps grid, from 0 ns to 8 ns before the fall, until every bracket is 20 ps wide or less. A setup bracket runs from the latest edge that did not write to the earliest later edge that wrote. A hold bracket runs from the latest edge that kept the value just written to the earliest later edge that did not. Setup is the earliest edge that wrote, and hold is the negative of the latest edge that kept the value, each with a margin of 20 ps added. The margin covers the spread over cells and row patterns: the cells and patterns tried wrote within 10 ps of cell (15, 6), and none lost a value just written to an edge more than 1.3 ps closer to the fall than cell (15, 4) did. One ngspice run holds the tries of a round for one check and direction, and ``alter`` sets the two sources of each try before its own operating point and transient.

.. list-table:: Figures of the views made by ``tools/liberty.tcl`` at revision 9381b0a
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt_27
     - ss_m40
     - ff_125
   * - RWL to GRBL delay, 0.1 ns and 0.05 pF (ns)
     - 2.618
     - 4.462
     - 1.832
   * - RWL to GRBL delay, 1.0 ns and 0.4 pF (ns)
     - 7.157
     - 11.06
     - 5.276
   * - GRBL fall transition, 0.15 pF (ns)
     - 2.32
     - 3.41
     - 1.81
   * - setup of WD rising, 0.1 ns and 0.1 ns (ns)
     - 1.239
     - 1.958
     - 0.943
   * - setup of WD falling, 0.1 ns and 0.1 ns (ns)
     - 1.88
     - 4.88
     - 1.224
   * - hold of WD rising, 0.1 ns and 0.1 ns (ns)
     - -1.105
     - -1.449
     - -0.871
   * - hold of WD falling, 0.1 ns and 0.1 ns (ns)
     - -1.652
     - -4.184
     - -1.09
   * - WWL, RWL and DRN capacitance (fF)
     - 29.6, 13.0, 97.4
     - 29.5, 13.0, 85.1
     - 29.3, 13.0, 113.2
   * - leakage of VDD and VDDWB (nW)
     - 77.57 and 0.42
     - 0.761 and 0.056
     - 19364 and 20.6

Writing 0 takes longer than writing 1 at every corner. For a falling WD at 0.1 ns and 0.1 ns, the setup and the negative of the hold are 0.70 ns apart at ss_m40, against 0.13 ns at ff_125. An edge between them neither surely writes a cell that held the old value nor surely keeps a value just written. That fits the slow regeneration of the cell at -40 C that limits the write_time row. The leakage of VDD grows about 25,000 times from ss_m40 to ff_125.

At the operating point of the idle array the floating write bitlines sit at 0.98 V at tt_27, 1.00 V at ff_125 and 0.10 V at ss_m40. The half_select, disturb and pattern benches start them at VSS at every corner, as the architecture gives the level of floating lines after a long idle. That start holds at ss_m40 only. The leakage of VDDWB is therefore taken at the operating point. A transient average from a start at VSS counted the current that charges the bitlines, 1454 nW against 20 nW at ff_125.

``make check-liberty``, part of ``make test``, judges the committed views. ``tools/check_liberty.tcl`` parses each file strictly, reads it into OpenSTA 3.1 and Yosys, and fails on any warning from either. OpenSTA must also report the path from RWL[15] to GRBL[7] and the setup and hold checks of WD[7] against the fall of WWL[15], which shows that the bus arcs reach every bit. The pins and area must agree with the LEF abstract. ``tools/liberty_fresh.tcl`` then simulates one point of each kind again at every corner, with a 0.1 ns time step:

- the delay and transition from RWL[15] to GRBL[7] at 0.4 ns and 0.15 pF, which must agree within 5% (``benches/liberty_check_read.sp``, column 7 alone)
- the setup of a rising and of a falling WD[6] to the fall of WWL[15] at 0.1 ns and 0.1 ns, each in a run of its own of the write deck. The write of cell (15, 6) must complete with the edge exactly at the view's setup, and must not complete with it 5% (at least 10 ps) closer to the fall.
- the hold of a rising and of a falling WD[4] at the same point, each as a hold try in a run of its own. Cell (15, 4) must keep the value written in the pulse with the edge exactly at the view's hold, and must not keep it with the edge 5% (at least 10 ps) further ahead of the fall.
- the leakage of each supply, as a transient average started by ``.ic`` on the cells and the dummy cells' latches alone, which must agree within 10%

With the views of revision 9381b0a, ``tools/liberty_fresh.tcl`` found that the delays agreed within 0.8% and the transitions within 0.1%. Every write at a view's setup completed, and none completed 5% closer to the fall. Every value just written was kept at a view's hold, and none was kept 5% further ahead: at ff_125 the cell took the new value, and at tt_27 and ss_m40 it held neither value. The leakage agreed within 2.8%, the largest gap being VDD at ss_m40. ``tests/test_liberty_views.tcl`` holds the WWL capacitance of each view within 25% of a hand calculation: the wiring capacitance of WWL[0] in the extraction, 15.5 fF, plus the oxide of its 16 access gates (0.84 um by 0.15 um, with the 4.148 nm oxide of the kit's nfet_01v8), 16.8 fF. The views give 29.3 fF to 29.6 fF against 32.3 fF.

The setup cell and its row pattern were chosen with ``liberty::write_tries`` in the working tree of revision fc38680, trying edges in steps of 10 ps. At ff_125 with a falling WD, cells (15, 1) and (15, 5) with the row in a checkerboard, and cells (15, 1) and (15, 6) with 0 in the rest of the row, kept their value at 1.19 ns and wrote from 1.20 ns, while cell (15, 7) with 0 in the rest of the row and cell (15, 6) with 1 there wrote at 1.19 ns. At ss_m40 with a rising WD, cells (15, 1), (15, 5) and (15, 6) with 0 in the rest of the row and cells (15, 1) and (15, 5) in a checkerboard were not complete at 1.93 ns and wrote from 1.94 ns, while cell (15, 6) with 1 in the rest of the row wrote at 1.93 ns.

The hold cell and its row pattern were chosen by bisecting the latest edge that kept a value just written, at 0.1 ns and 0.1 ns and to about 1.3 ps, with the hold tries of ``liberty::write_tries`` in the working tree of revision 9381b0a. Ninety-four cells and patterns were compared. At ff_125 they were every column of rows 0 and 15 with the rest of the row at 0 and in a checkerboard for a falling WD, and every column of row 0 in the three patterns and columns 3 and 4 of row 15 for a rising WD. At tt_27 and ss_m40 they were columns 3, 4 and 6, with columns 3 and 4 of row 15 in every pattern. The columns on either side of the middle tap strip, 3 and 4, lost the value soonest at every corner and in both directions:

- At ff_125 with a falling WD, cell (15, 4) in a checkerboard kept the value up to 1.116 ns ahead of the fall, columns 3 and 4 otherwise up to 1.119 ns, the edge columns and columns 2 and 6 in a checkerboard up to 1.139 ns to 1.143 ns, and the other cells up to 1.160 ns. Rows 0 and 15 agreed within 1.3 ps.
- With a falling WD, cell (15, 4) in a checkerboard kept the value closest to the fall of all cells tried at each corner: 1.116 ns, 1.676 ns and 4.206 ns ahead at ff_125, tt_27 and ss_m40. Cell (15, 6) with 0 in the rest of the row, the setup cell, kept it against edges 44 ps, 61 ps and 105 ps further ahead.
- With a rising WD the cells tried spread over 5 ps at ff_125 (0.899 ns to 0.904 ns), 4 ps at tt_27 and 9 ps at ss_m40, and cell (15, 4) in a checkerboard kept the value within 1.3 ps of the closest to the fall.

``make study-liberty-columns`` then writes every column of row 15 at the setups of the first table entry of the committed views, and every column of rows 0 and 15 at their holds, each with the rest of the row at 0, at the value of the WD edge and in a checkerboard, 144 writes a corner. With the views of revision 9381b0a, every write at a setup completed and every value just written was kept at a hold, at each of tt_27, ss_m40 and ff_125 (432 writes, 7444.8 s of user time with the three corners side by side).

The views leave out the RDE to GRBL arc, the constraints of CLE, DRN and EQ, a minimum WWL pulse width, and internal power. The arcs are characterised on RWL[0] with GRBL[1], GRBL[3] and GRBL[5], the setups on cell (15, 6) and the holds on cell (15, 4), and the same tables are given to every pair of bits. The holds are taken with WWL high for the architecture's 10 ns. A shorter pulse gives a value just written less time to settle, so it is lost to edges closer to the fall than the views give. The capacitance of bit 0 of a bus is given to every bit. signoff's models checks are not run, for the reasons in the pending row gadtiles:view:liberty_models.

Periphery rows
--------------

The local read circuit and the column logic are drawn as CMOS strips by ``lib/strip.tcl``. A strip row has a VSS rail at the bottom and a VDD rail at the top, both 0.37 um tall so that a via2 to a supply strap fits. The nMOS row sits above a band of met2 tracks beside VSS, and the pMOS row below a band beside VDD. Gate contacts lie in the gap between the rows at two heights, so an nMOS gate and a pMOS gate can share a slot with their poly cut between them. Contacts are 0.4 um from the next gate, which leaves room for an li riser beside every gate contact. Each terminal reaches its met2 track through an li riser and an mcon and via1 stack.

Signals that leave a row run in met3, on six lines per column at a pitch of 0.64 um:

.. list-table::
   :header-rows: 1
   :widths: 14 16 70

   * - Line
     - x in column (um)
     - Runs
   * - WD
     - 0.32
     - from the top edge through the column logic to its lower edge, where the write driver will take it
   * - CLE
     - 0.96
     - from the top edge to the top row of the column logic. Below the column logic the same line carries RDB from the equalizer row down to the LSBD.
   * - RD
     - 1.60
     - from the local read circuit up through the array to the column logic
   * - LE
     - 2.24
     - from the top row of the column logic to its lower edge
   * - WE
     - 2.88
     - from the middle row of the column logic to its lower edge
   * - WEB
     - 3.52
     - from the middle row of the column logic to its lower edge

Odd columns are mirrored, so their lines lie at 3.89 um less these values. WD, LE, WE and WEB continue below the column logic to the rows that take them. WDB, EQB and RDB leave the lower row of the column logic in met1 at 0.26 um, 1.86 um and 3.18 um, and EQ leaves it in a narrow met1 line at 1.46 um from the EQ gate of the EQB inverter.

Column logic
------------

Each column has its own column logic, with five inverters and two NOR gates. Its nMOS are 0.42/0.15 um nfet_01v8. The pMOS of the lower row are 0.84/0.15 um pfet_01v8. In the middle and top rows the pMOS are 3.36 um wide, with the inverters in pfet_01v8 0.15 um long and the series pMOS of the two NOR gates in pfet_01v8_lvt 0.35 um long. With standard 0.84 um pMOS in the NOR stack, LE had reached only 0.23 V 2 ns after DRN fell at sf_m40 in a schematic run, so the LSBD had not started when WWL rose, and the half-selected cell storing 1 fell to 0.15 V before it recovered. On the extraction, with 0.84 um low-Vt NOR pMOS the half_select bench of the time read back wrong at ss_m40, sf_m40 and fs_m40, and a half-selected cell storing 1 fell to 0.36 V at ss_m40.

The same race returned at 0.9 V with 1.68 um low-Vt NOR pMOS. LE took about 2 ns to rise after DRN fell at sf_m40, and was at 0.76 V when WWL rose, so the half-selected cell's high node was pulled toward a weak-high line still near VSS. It recovered too slowly for the read-back, and the half_select bench read back one flip at ss_m40 and at sf_m40 with 0.9 V. Wider LSBD pull-ups made this worse, because they load LE. Runs on copies of the extraction with the four NOR pMOS of LE widened to 3.36 um read back both points without a flip, and so did WWL rising 2 ns later. The NOR pMOS are now 3.36 um wide, which keeps the architecture's cycle, and the WEB and CLEB inverters in the same rows share the wider p band. The half_select_low_supply row holds the case (Write-back at 0.9 V, below).

.. list-table::
   :header-rows: 1
   :widths: 16 20 64

   * - Row
     - Gates
     - Inputs and outputs
   * - lower
     - WDB, EQB, RDB inverters
     - WD and RD from met3, EQ from its track; the outputs leave in met1
   * - middle (turned over)
     - WE = NOR(CLEB, DRN), WEB inverter
     - CLEB and DRN reach down from the top row in li
   * - top
     - CLEB inverter, LE = NOR(CLE, DRN)
     - CLE from met3, DRN from its track

LE and WE follow the column logic table of the architecture. With DRN high both are low, and with DRN low LE is high in a column whose CLE is low (half-selected, so its LSBD writes back) and WE is high in the selected column.

Write periphery
---------------

The write periphery sits between the top dummy row and the column logic. Every chain of devices is one diffusion nine slots long, with WBL on its left end at 0.26 um, on the line that comes up from the array, and WBLN on its right end at 3.46 um. WBLN steps over from the array's line at 2.28 um on the VSS rail at the bottom of the LSBD. The upper rails of the LSBD rows and of the write driver and equalizer rows carry VDDWB, and a met1 line at 2.66 um joins them in every column. The n-wells of these rows are therefore tied to VDDWB, which is the body of every pMOS in the write driver and the equalizer.

.. list-table::
   :header-rows: 1
   :widths: 22 26 14 38

   * - Device
     - Type
     - W/L (um)
     - Connection
   * - LSBD pull-up, four
     - nfet_01v8_lvt
     - 1.68/0.15
     - VDDWB through LE and RDB to WBL, and through LE and RD to WBLN
   * - LSBD pull-down, four
     - nfet_01v8
     - 0.84/0.15
     - WBL through RD and LE to VSS, and WBLN through RDB and LE to VSS
   * - write driver nMOS, four
     - nfet_01v8_lvt
     - 0.84/0.15
     - WBL through WDB and WE to VSS, and WBLN through WD and WE to VSS
   * - write driver pMOS, four
     - pfet_01v8_lvt
     - 1.68/0.5
     - WBL through WDB and WEB to VDDWB, and WBLN through WD and WEB to VDDWB
   * - equalizer
     - nfet_01v8 and pfet_01v8
     - 0.84/0.15
     - WBL to WBLN, gates EQ and EQB

In a half-selected column (CLE low) LE rises when DRN falls, and the LSBD drives RDB onto WBL and RD onto WBLN. The pull-ups stop near VDDWB less the threshold of the low-Vt nMOS with its body effect. In the selected column WE and WEB enable the write driver, which drives WD onto WBL and its complement onto WBLN. Its pMOS are low-Vt and 0.5 um long, because the first stack of standard 0.84/0.15 um pMOS lifted the selected line only to 135 mV by WWL fall at sf_m40 (sizing report, Write driver pull-up). Its nMOS are low-Vt too, because the full-swing peer, which shares the driver, must discharge a precharged bitline with them in time at fs_m40 and 0.9 V (sizing report, Write driver pull-down). In the low-swing array the low line of the selected column already sits near VSS, so the pull-down carries little current there. The pull-up row holds gates up to 0.5 um long at its 0.4 um contact-to-gate slot. The lsbd_pullup_shrunk fault redraws it in a copy with vertical channels, 42.7 um tall for 0.42/20 um pull-ups.

No pull-up strength flips a half-selected cell. In the sizing report the pull-ups were weakened to 3*0.42/20 um on the schematic and to 0.42/20 um drawn, a W/L 1600 and 533 times smaller than the drawn 1.68/0.15 um, without a flip at any corner. The LSBD's strength margin against flips is therefore more than 1600. The pull-ups set the read-back time and the disturb margin instead. With 0.42/20 um pull-ups drawn, the least disturb margin over the 15 corners is 20.5 mV at ss_27 and readback_ns at sf_m40 is 9.29 ns, against 983.0 mV at ss_27 and 3.86 ns at sf_m40 with the drawn ones.

Local read circuit
------------------

.. list-table::
   :header-rows: 1
   :widths: 24 24 18 34

   * - Device
     - Type
     - W/L (um)
     - Connection
   * - RBL precharge
     - pfet_01v8_lvt
     - 0.84/0.35
     - VDD to RBL, gate PREB
   * - read inverter, pMOS
     - pfet_01v8_lvt
     - 0.84/0.35
     - RBL to RD
   * - read inverter, nMOS
     - nfet_01v8_lvt
     - 0.84/0.15
     - RBL to RD
   * - GRBL pull-down
     - two nfet_01v8_lvt in series
     - 0.84/0.15
     - GRBL through RDE to RD's device to VSS

RD rises when the read cell stores 0 and pulls RBL low, so a stored 0 pulls GRBL low through the stack while RDE is high, and a stored 1 leaves GRBL high. The devices are low-Vt because the standard pMOS hardly conducts at ss_m40 with 0.9 V. With standard devices RD took 15 ns to reach half swing there after RBL had fallen, and GRBL did not reach half swing within the read window. The kit's low-Vt pMOS is at least 0.35 um long.

Read figures
------------

The read bench (``benches/read.sp``) reads row 15, the row farthest from the local read circuit, in a read cycle of the architecture that starts at 5 ns. Column 0 stores 0 in row 15 and 1 in the other 15 rows, and column 1 stores the reverse, so one run gives the access time on column 0 and the read-1 margin on column 1. GRBL of each column is precharged by a 2 um pMOS in the bench and loaded with 150 fF. The trip point is taken by a DC sweep of the same deck, with RBL of the column that reads 1 forced through 1 mohm, the other RBL held at VDD and the precharge off. The sweep steps 100 mV and then 10 mV within 50 mV of the rough crossing (5 mV until revision 649ed4a). ``swap=1`` reads the other way round.

.. list-table:: Read bench on the RC extraction at 1.0 V (``signoff sim signoff/local_array.toml read -j 4`` at revision 74f2928)
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Corner
     - access_ns
     - lowest RBL reading 1 (mV)
     - trip point (mV)
     - read1_margin_mv
   * - tt_m40
     - 3.720
     - 994.6
     - 587.9
     - 406.8
   * - tt_27
     - 3.667
     - 1000.1
     - 596.7
     - 403.4
   * - tt_125
     - 3.663
     - 999.6
     - 601.8
     - 397.8
   * - ss_m40
     - 5.918
     - 988.7
     - 578.9
     - 409.9
   * - ss_27
     - 5.589
     - 994.0
     - 593.8
     - 400.2
   * - ss_125
     - 5.346
     - 999.6
     - 610.6
     - 389.0
   * - ff_m40
     - 2.570
     - 1000.9
     - 586.6
     - 414.3
   * - ff_27
     - 2.591
     - 1003.9
     - 584.5
     - 419.4
   * - ff_125
     - 2.658
     - 997.8
     - 580.0
     - 417.9
   * - sf_m40
     - 3.163
     - 984.1
     - 477.4
     - 506.7
   * - sf_27
     - 3.036
     - 989.9
     - 492.5
     - 497.4
   * - sf_125
     - 3.015
     - 984.8
     - 507.5
     - 477.3
   * - fs_m40
     - 5.694
     - 1005.2
     - 696.2
     - 308.9
   * - fs_27
     - 5.295
     - 1002.1
     - 695.8
     - 306.3
   * - fs_125
     - 5.042
     - 996.4
     - 688.5
     - 307.9

The slowest access is 5.92 ns at ss_m40, against the 20 ns of the read_access row. The read-1 margin at ff_125, the corner of the read1_margin row, is 417.9 mV against 100 mV, and the least at any corner is 306.3 mV at fs_27. The lowest RBL reading 1 lies above VDD at some corners, because RWL couples into RBL when it rises. ``tests/test_read_bench.tcl`` reads both columns both ways round at tt_27 and checks that a stored 0 pulls GRBL low and a stored 1 leaves it high. It also holds the trip point of the extracted array to a DC sweep of the schematic local read circuit, within 2 mV.

The crossings of process, temperature and supply are in the crossings report, and the run time of the extracted array is in the CI budget report.

Half-select figures
-------------------

The half_select bench (``benches/half_select.sp``) and the disturb bench (``benches/disturb.sp``) take their stimulus from ``benches/write_back_cycle.inc``. The start state is set by ``.ic`` without ``uic`` on the storage nodes of every core cell, Q and QB of each, and on WBL and WBLN of both columns:

- Row 0 holds 0 in column 0 and 1 in column 1, and the 15 other rows of each column hold the inverse, so the RBL read during the write-back sees the most leakage.
- Both write bitlines of both columns start at VSS, where floating lines settle after a long idle (case 1 of the second review in the design review table).
- The operating point holds these nodes and settles the rest of the array around them, with the equalizer on, the drivers off and RBL precharged. On the RC extraction ``.ic`` reaches every piece of a net only without ``uic``.

The tiler labels every storage node in the top cell of the array (``q<row>_<column>`` and ``qb<row>_<column>`` on li), so the names of the ``.ic`` list are in every extraction, also in one of a planted layout fault whose netlist no longer matches the schematic. signoff voids a run whose ``.ic`` names a node that the netlist lacks. ngspice alone stops on a missing storage node, whose value is a parameter, because it cannot read the rest of the line, and only warns of a missing write bitline, whose value is a plain 0. VDD and VDDWB stay at the corner's VDD for the whole run.

The measured cycle starts 1 ns after the operating point and follows the architecture's write cycle with both columns half-selected. A read cycle from 40 ns reads row 0 back through GRBL, which a 2 um pMOS precharges and 150 fF loads in the bench, and the run ends 15 ns later. Row 0 is used because it lies farthest from the LSBD. flips counts the columns whose GRBL ends on the wrong side of half swing, and readback_ns runs from RWL rising to GRBL of the column that reads 0 falling through half swing. The half_select bench sets only the storage nodes and reads only ports, so it also runs on the extraction of a planted layout fault. The disturb bench runs the same stimulus to the end of the write-back cycle. margin_mv is the least difference between the storage nodes of the two half-selected cells of row 0 while WWL is high, taken as the storing-high node less the storing-low node, and wbl_high_mv is the lower weak-high bitline of the two columns as WWL starts to fall. Both benches print at 1 ns. Against a 0.1 ns step this moved readback_ns by 0.06 ns at ss_m40 and 0.04 ns at sf_m40, and margin_mv by 0.1 mV at sf_m40, where a 0.5 ns step moved it by 0.2 mV.

``tests/test_half_select.tcl`` runs the bench at tt_27 on the extraction with the data straight and swapped, and with column 0 selected and written with its inverse while column 1 is half-selected, which must change column 0 and leave column 1. On the schematic it applies ``tests/faults/dead_pullups.patch`` to a copy of the benches, which holds VDDWB at VSS, and checks that every flipped cell is counted (one flip at tt_27 and two at tt_125). It runs the disturb bench at ss_m40 with the data both ways round, and checks that a deck without the array, with the port list from before VDDWB, or with an array whose q5_1 is named otherwise, fails and prints no count.

Write-back at 0.9 V
-------------------

The half_select_low_supply row of ``signoff/local_array.toml`` holds half_select.flips at 0 at ss_m40 and sf_m40 with 0.9 V, where the write-back first failed (Column logic, above, and the crossings report). The figures below come from ``signoff sim signoff/local_array.toml half_select disturb --corner ss_m40,sf_m40,tt_m40,fs_m40 --at vdd=0.9,1.0 --samples 0`` on the tree of revision 9142d69, beside those of revision a38dd54, whose NOR pMOS were 1.68 um wide.

.. list-table::
   :header-rows: 1
   :widths: 16 12 14 14 14 14 16

   * - Point
     - flips
     - readback_ns
     - margin_mv
     - wbl_high_mv
     - flips, a38dd54
     - margin_mv, a38dd54
   * - ss_m40, 0.9 V
     - 0
     - 13.352
     - 849.5
     - 248.8
     - 1
     - 690.8
   * - sf_m40, 0.9 V
     - 0
     - 5.977
     - 844.2
     - 354.7
     - 1
     - 481.1
   * - tt_m40, 0.9 V
     - 0
     - 6.974
     - 872.5
     - 299.1
     -
     -
   * - fs_m40, 0.9 V
     - 0
     - 14.002
     - 889.2
     - 234.5
     -
     -
   * - ss_m40, 1.0 V
     - 0
     - 6.690
     - 977.2
     - 342.3
     -
     -
   * - sf_m40, 1.0 V
     - 0
     - 3.871
     - 950.5
     - 455.5
     -
     -

The read-back at fs_m40 and ss_m40 with 0.9 V takes 14.0 ns and 13.4 ns of the bench's 15 ns window, near misses of the window. The read bench reads an undisturbed cell at ss_m40 with 0.9 V in 11.8 ns (crossings report), so most of that time is the read itself at this supply.

Write bench
-----------

The write bench (``benches/write.sp``) times the selected write on the RC extraction. It starts the array from the same ``.ic`` as the half_select bench (``benches/row_start.inc``) with both write bitlines at VSS, and runs two write cycles of row 0 with the architecture's times and every supply at the corner's VDD. Column 0 is selected in the first cycle and written with the inverse of its data while column 1 is half-selected. Column 1 is selected in the second cycle and written with the inverse of its data, while column 0, holding the value just written, is half-selected. With the data of the deck (0 in column 0 and 1 in column 1) one run writes a 1 and a 0, and ``--at data0=1 --at data1=0`` swaps them.

``tools/write_time.tcl`` reads the waveforms that the deck writes and prints these figures:

.. list-table::
   :header-rows: 1
   :widths: 24 76

   * - Figure
     - Meaning
   * - write_ns
     - the slower write, each timed from WWL rising through half swing until the written cell's new high node rises through half the supply
   * - write0_ns, write1_ns
     - the write of column 0 in the first cycle and of column 1 in the second
   * - incomplete
     - writes whose node has not crossed by the end of their cycle. Such a write is timed to the end of its cycle, a lower bound over the 10 ns limit.
   * - wbl_fall_mv
     - the lower of the two selected columns' high write bitlines where WWL falls through half swing
   * - written_gap_mv
     - the least difference between the storage nodes of column 0's cell while WWL is high in the second cycle, new high node less new low node, so a negative value is a crossing
   * - wbl_rise_ns
     - from WEB of column 0 falling through half swing to its high write bitline rising through half the supply, in the first cycle

The write_time row of ``signoff/local_array.toml`` holds write_ns to at most 10 ns, the WWL pulse, at every corner at 1.0 V and at 0.9 V, so that the write never rests on the latch regenerating after WWL falls. ``tests/test_write.tcl`` holds the tool to synthetic cases (a write that never completes, writes 9.98 ns and 10.02 ns long, each data value the slower in turn, a crossed written cell and broken tables). It runs the bench at tt_27 with the data both ways round and checks write0_ns and write1_ns against the deck's own ngspice ``meas`` of the same waveforms within 2%. Its hand estimate of wbl_rise_ns, C of WBL0 read from the extraction times VDD/2 over the mean current of the driver's pull-up stack, gives 1.18 ns against the bench's 1.81 ns (CI run at revision 5c0dacc) and is a listed miss (``tests/misses``).

The figures below come from ``signoff sim signoff/local_array.toml write --at vdd=1.0,0.9 -j 8`` on the tree of revision 9142d69, whose array and deck are those of the write_time row.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14

   * - Corner
     - write_ns 1.0 V
     - wbl_fall_mv 1.0 V
     - write_ns 0.9 V
     - wbl_fall_mv 0.9 V
   * - tt_m40
     - 2.21
     - 993.9
     - 10.879
     - 894.9
   * - tt_27
     - 0.739
     - 995.4
     - 2.055
     - 894.2
   * - tt_125
     - 0.36
     - 995.1
     - 0.717
     - 895.4
   * - ss_m40
     - 4.235
     - 965.7
     - 14.826
     - 588.4
   * - ss_27
     - 1.618
     - 995
     - 4.712
     - 853.6
   * - ss_125
     - 0.76
     - 995.3
     - 1.714
     - 892
   * - ff_m40
     - 1.363
     - 995.3
     - 5.964
     - 894.6
   * - ff_27
     - 0.517
     - 995.2
     - 1.187
     - 895.6
   * - ff_125
     - 0.275
     - 994.5
     - 0.468
     - 894.9
   * - sf_m40
     - 7.368
     - 992.6
     - 17.95 (incomplete 2)
     - 798.9
   * - sf_27
     - 1.361
     - 995
     - 3.976
     - 843
   * - sf_125
     - 0.433
     - 994.9
     - 1.036
     - 895.1
   * - fs_m40
     - 1.713
     - 995.4
     - 7.483
     - 772.7
   * - fs_27
     - 0.768
     - 995.6
     - 2.869
     - 884.3
   * - fs_125
     - 0.458
     - 994.8
     - 1.599
     - 890.5

At 1.0 V every write completes within the pulse, the slowest in 7.37 ns at sf_m40. At 0.9 V the write misses at the three cold corners whose pMOS are not fast: 10.88 ns at tt_m40, 14.83 ns at ss_m40, and at sf_m40 neither write has completed by the end of its cycle. The driver lifts its line to at least 588 mV by WWL fall everywhere, so it is not what limits these writes. The access nMOS can take the new high node only to about VDD less its threshold with body effect, and the cell's pfet_01v8 pull-up must take it past half the supply. At -40 C and 0.9 V that pull-up works near subthreshold. Stronger cell pull-ups shorten the write there, and every one tried takes the write margin at fs_m40 under the 150 mV of the write margin rows (attempt record write_time, attempt 3: the bitcell's pull-ups). None of the pull-ups tried both keeps the write margin rows met and writes within the pulse at -40 C and 0.9 V, so the write_time row is listed as out of reach in ``signoff/local_array.toml`` with its three attempts, and stays in ``signoff/pending`` with these best figures.

Rows before and after the write path mends
------------------------------------------

The write path was mended in two steps: the low-Vt write driver (revision 5e367f1) and the wider NOR pull-ups of the column logic (revision 9142d69). The table sets the worst figure of every row at 1.0 V before both, from ``signoff run signoff/local_array.toml`` on a clean clone of revision 2e1335e on six cores of the 8-core development machine, against the same figures from ``.ci/run`` on a clean clone of revision 97a387c, whose arrays are those of revision 9142d69, on six cores of the same machine. The pattern read times and the disturb margins over mismatch come from the run folders of the same two runs. The figures were copied from the printed tables and logs.

.. list-table::
   :header-rows: 1
   :widths: 30 14 18 18 20

   * - Row
     - Limit
     - 2e1335e
     - 97a387c
     - Where (after)
   * - hold_snm (mV)
     - at least 150
     - 333.63
     - 333.63
     - sf_m40
   * - write_margin (mV)
     - at least 150
     - 233.54
     - 233.54
     - fs_m40
   * - read_access (ns)
     - at most 20
     - 6.682
     - 6.700
     - ss_m40
   * - read1_margin (mV)
     - at least 100
     - 418.0
     - 417.88
     - ff_125
   * - half_select, flips in 600 samples
     - at most 0
     - 0
     - 0
     - every sample
   * - half_select_corners, flips
     - at most 0
     - 0
     - 0
     - every corner
   * - disturb margin over 40 samples, least (mV)
     - none
     - 734.1
     - 905.5
     - sf_m40
   * - half_select_sigma
     - at most 0.25
     - 0.04908
     - 0.013205
     - sf_m40
   * - pattern, errors
     - at most 0
     - 0
     - 0
     - tt_27, ss_m40, ff_125
   * - pattern read_ns at ss_m40
     - none
     - 6.311
     - 6.281
     - ss_m40
   * - peer_pattern, errors
     - at most 0
     - 0
     - 0
     - tt_27, ss_m40, ff_125
   * - hold_snm_mismatch (mV)
     - at least 150
     - 307.71
     - 307.71
     - fs_m40
   * - write_margin_mismatch (mV)
     - at least 150
     - 174.49
     - 174.49
     - fs_m40
   * - wbl_energy_ratio
     - at most 0.5
     - 0.40113 (sf_125)
     - 0.42512
     - ff_125
   * - bitcell_area (um2)
     - none
     - 13.459
     - 13.459
     - every corner

No row got worse past its limit. The bitcell tile is the same, so its rows are unchanged to the last digit. The read access grew by 0.02 ns. The disturb margin over mismatch rose at both corners of the half_select_sigma row, because LE now rises before WWL (Column logic, above): its least value at ss_m40 went from 818.1 mV to 941.9 mV. The energy ratio rose at the hot corners, where the low-Vt driver leaks onto the bitlines of the half-selected columns (energy page). Below 1.0 V the half_select_low_supply row is now met, and the write_time row is met at 1.0 V and out of reach at 0.9 V and -40 C (Write bench, above).

Figures before and after the start by ``.ic``
---------------------------------------------

Until revision 2819a1f the start state was set through the ports. At the operating point every WWL was high with VDD held at 70% and the write drivers wrote the inverse of row 0 into every row. Row 0 was then written alone with VDDWB raised to 130%, and the LSBDs pulled both bitlines to VSS with VDDWB at VSS before the measured cycle. That preset took most of each run, and it held the supplies at levels that no array in use sees.

The table sets the two stimuli side by side on the RC extraction without mismatch at 1.0 V. The first figure of each pair comes from the benches of revision 55a0fb4, run from a checkout of revision 506521e whose benches are the same, and the second from revision 2819a1f. Each set was made by ``signoff sim signoff/local_array.toml half_select --corner <the 15 corners> --samples 0`` and the same for ``disturb``. The figures before equal those of the CI run at revision 4cf19ed.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 20 12 20

   * - Corner
     - flips, before / after
     - readback_ns, before / after
     - margin_mv, before / after
     - margin change (mV)
     - wbl_high_mv, before / after
   * - tt_m40
     - 0 / 0
     - 4.231 / 4.416
     - 947.6 / 969.1
     - +21.5
     - 386.3 / 390.1
   * - tt_27
     - 0 / 0
     - 4.129 / 4.298
     - 959.5 / 976.1
     - +16.6
     - 447.4 / 448.7
   * - tt_125
     - 0 / 0
     - 4.102 / 4.192
     - 969.9 / 982.4
     - +12.5
     - 528.5 / 529.8
   * - ss_m40
     - 0 / 0
     - 6.634 / 6.681
     - 959.0 / 973.3
     - +14.3
     - 337.8 / 337.9
   * - ss_27
     - 0 / 0
     - 6.234 / 6.381
     - 968.8 / 983.4
     - +14.6
     - 396.1 / 396.8
   * - ss_125
     - 0 / 0
     - 5.917 / 6.042
     - 977.3 / 982.4
     - +5.1
     - 471.9 / 472.1
   * - ff_m40
     - 0 / 0
     - 2.933 / 2.947
     - 941.6 / 963.6
     - +22.0
     - 439.5 / 440.2
   * - ff_27
     - 0 / 0
     - 2.945 / 2.979
     - 954.7 / 971.4
     - +16.7
     - 504.6 / 504.4
   * - ff_125
     - 0 / 0
     - 2.991 / 3.026
     - 966.0 / 978.6
     - +12.5
     - 594.6 / 595.1
   * - sf_m40
     - 0 / 0
     - 3.843 / 3.863
     - 912.7 / 945.0
     - +32.3
     - 445.0 / 445.3
   * - sf_27
     - 0 / 0
     - 3.599 / 3.610
     - 941.5 / 963.6
     - +22.1
     - 507.8 / 508.8
   * - sf_125
     - 0 / 0
     - 3.485 / 3.545
     - 957.4 / 973.3
     - +15.8
     - 587.9 / 588.4
   * - fs_m40
     - 0 / 0
     - 6.196 / 6.262
     - 980.5 / 990.1
     - +9.7
     - 325.0 / 325.4
   * - fs_27
     - 0 / 0
     - 5.788 / 5.929
     - 981.7 / 991.2
     - +9.4
     - 386.0 / 386.2
   * - fs_125
     - 0 / 0
     - 5.520 / 5.573
     - 985.3 / 991.7
     - +6.4
     - 469.4 / 470.1

flips stays 0 at every corner. The weak WBL level moves by less than 4 mV, from 325.4 mV at fs_m40 to 595.1 mV at ff_125, so the bitlines now starting at VSS rather than 36 mV to 52 mV above it changes little by the time WWL falls. readback_ns grows by 0.01 ns to 0.19 ns, of which up to 0.06 ns comes from the coarser print step.

margin_mv rises at every corner, by more than 10 mV at 11 of the 15, and most at sf_m40 (912.7 mV to 945.0 mV). The change comes from the old preset and not from the write-back. With the old stimulus at sf_m40 the high storage node of each half-selected cell of row 0 was still recovering from the preset when the measured cycle began, at 0.62 V in column 0 and 0.66 V in column 1, and had reached only 0.91 V and 0.99 V when WWL rose. The least difference then fell at the instant WWL rose. With the start by ``.ic`` both cells sit at the rails when WWL rises, and the least difference of column 0 falls at the end of WWL instead. The change is largest at sf and cold and under 10 mV at the three fs corners and at ss_125. The pMOS pull-up that restores the high node is fast at fs.

Over the 40 mismatch samples of the half_select_sigma row, from ``signoff sim signoff/local_array.toml disturb --corner ss_m40,sf_m40 --samples 40`` with each set of benches:

.. list-table::
   :header-rows: 1
   :widths: 14 18 18 18 16 16

   * - Corner
     - Stimulus
     - mean margin_mv
     - standard deviation (mV)
     - sigma over mean
     - least margin_mv
   * - sf_m40
     - before (55a0fb4)
     - 843.7
     - 77.5
     - 0.092
     - 599.6
   * - sf_m40
     - after (2819a1f)
     - 917.9
     - 44.4
     - 0.048
     - 734.6
   * - ss_m40
     - before (55a0fb4)
     - 942.5
     - 27.0
     - 0.029
     - 818.4
   * - ss_m40
     - after (2819a1f)
     - 950.4
     - 31.5
     - 0.033
     - 818.5

The spread at sf_m40 falls by almost half. The old preset left the high node partly recovered in the nominal run, and that recovery probably varied with mismatch too, but the samples were not probed for it. The least sample at ss_m40 is the same in both. The least weak WBL level over the samples is 319.8 mV at ss_m40 and 428.0 mV at sf_m40, against 320.0 mV and 426.4 mV before.

The least disturb margin without mismatch is 945.0 mV at sf_m40, where the fast nMOS access pulls hardest against the slow pMOS pull-up of the cell. The weak WBL level as WWL rises, 2 ns after DRN falls, is lower than at WWL falling: 0.32 V to 0.33 V at sf_m40 on the extraction, against the 0.39 V that the architecture assumed there.

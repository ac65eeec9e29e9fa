# gadtiles build

ifndef PDK_ROOT
$(error PDK_ROOT is not set; it names the folder that holds sky130A)
endif

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CONFIG := signoff/local_array.toml
ARRAYS := local_array_16x2 local_array_16x8 peer_array_16x2 peer_array_16x8
PYTHON_EXE ?= python3
LAYOUT_SOURCES := $(wildcard lib/*.tcl)
CELL_SOURCES := $(wildcard cells/*.spice)

.PHONY: all layout netlists views check-liberty test tests signoff check-guard datasheet clean studies study-pullup study-pullup_array study-access study-lsbd study-supply study-crossings study-pattern-rc study-peer study-written study-liberty-columns mc

all: layout netlists views

# Draw every cell with the Magic procedures; one run writes every GDS file and the LEF abstracts
LEFS := build/lef/local_array_16x2.lef build/lef/local_array_16x8.lef

layout: build/gds/bitcell_tile.gds $(ARRAYS:%=build/gds/%.gds) $(LEFS)

$(ARRAYS:%=build/gds/%.gds) $(LEFS): build/gds/bitcell_tile.gds

build/gds/bitcell_tile.gds: $(LAYOUT_SOURCES)
	@echo "== drawing the layouts in Magic (log in build/layout.log)"
	@mkdir -p build
	@$(MAGIC) lib/build.tcl > build/layout.log 2>&1 </dev/null; \
	    grep -E "^(drawing|wrote|Error)" build/layout.log; \
	    grep -q "^LAYOUT DONE" build/layout.log || { echo "layout build failed; see build/layout.log"; exit 1; }

# Extract the netlists that the benches and own tests simulate
netlists: build/extracted/bitcell_tile.spice $(ARRAYS:%=build/extracted/%.spice)

build/extracted/bitcell_tile.spice: build/gds/bitcell_tile.gds $(CELL_SOURCES) $(CONFIG)
	@echo "== extracting the bitcell tile with signoff extract"
	@signoff extract $(CONFIG) bitcell_tile

build/extracted/local_array_16x2.spice: build/gds/local_array_16x2.gds $(CELL_SOURCES) $(CONFIG)
	@echo "== extracting the 16x2 local array with signoff extract"
	@signoff extract $(CONFIG) local_array_16x2

build/extracted/local_array_16x8.spice: build/gds/local_array_16x8.gds $(CELL_SOURCES) $(CONFIG)
	@echo "== extracting the 16x8 local array with signoff extract"
	@signoff extract $(CONFIG) local_array_16x8

build/extracted/peer_array_16x2.spice: build/gds/peer_array_16x2.gds $(CELL_SOURCES) $(CONFIG)
	@echo "== extracting the 16x2 full-swing peer with signoff extract"
	@signoff extract $(CONFIG) peer_array_16x2

build/extracted/peer_array_16x8.spice: build/gds/peer_array_16x8.gds $(CELL_SOURCES) $(CONFIG)
	@echo "== extracting the 16x8 full-swing peer with signoff extract"
	@signoff extract $(CONFIG) peer_array_16x8

# Characterise the 16x8 array on its extraction into Liberty, one corner a job
LIBERTY_CORNERS := tt_27 ss_m40 ff_125
LIBS := $(LIBERTY_CORNERS:%=build/liberty/local_array_16x8_%.lib)
VIEW_LIBS := $(LIBERTY_CORNERS:%=views/local_array_16x8_%.lib)
LIBERTY_SOURCES := tools/liberty.tcl benches/liberty_read.sp benches/liberty_write.sp benches/liberty_pins.sp views/local_array_16x8.lef signoff/local_array.limits.toml
LIBERTY_JOBS ?= 3

views: netlists
	@$(MAKE) --no-print-directory -j $(LIBERTY_JOBS) $(LIBS)

$(LIBS): build/liberty/local_array_16x8_%.lib: build/extracted/local_array_16x8.spice $(LIBERTY_SOURCES)
	@echo "== characterising local_array_16x8 at $* (log in build/liberty/$*.log)"
	@mkdir -p build/liberty
	@tclsh tools/liberty.tcl -corner $* -out build/liberty > build/liberty/$*.log 2>&1 || { cat build/liberty/$*.log; exit 1; }

# Read the committed Liberty views in OpenSTA and Yosys, hold them to the LEF, and simulate one arc,
# the setup and hold of each WD direction and the leakage again at every corner
FRESH := $(LIBERTY_CORNERS:%=fresh-%)
.PHONY: $(FRESH)

check-liberty: views
	@echo "== Liberty check"
	@tclsh tools/check_liberty.tcl $(VIEW_LIBS)
	@$(MAKE) --no-print-directory -j $(LIBERTY_JOBS) $(FRESH)

$(FRESH): fresh-%:
	@tclsh tools/liberty_fresh.tcl views/local_array_16x8_$*.lib

# Look for a closed guard ring, tied to VSS, around every array
check-guard: layout
	@echo "== guard ring check"
	@$(PYTHON_EXE) tools/check_guard.py $(ARRAYS:%=build/gds/%.gds)

# Run the guard ring and Liberty checks and the own tests, then the sign-off, and write the
# datasheet from the sign-off's values
test: all
	@status=0; \
	$(MAKE) --no-print-directory check-guard || status=1; \
	$(MAKE) --no-print-directory check-liberty || status=1; \
	echo "== own tests"; \
	tclsh tests/run.tcl || status=1; \
	echo "== signoff run $(CONFIG)"; \
	signoff run $(CONFIG) || status=1; \
	echo "== datasheet from this run's values (build/datasheet/datasheet.rst)"; \
	tclsh tools/datasheet.tcl build/signoff/local_array build/datasheet/datasheet.rst || status=1; \
	exit $$status

tests: all
	@tclsh tests/run.tcl

signoff: all
	@signoff run $(CONFIG)

# Draw the datasheet's pictures and write doc/datasheet.rst from the signoff run folder RUN. The
# write-back picture runs the run's half_select deck at sf_m40 again, about 15 s on one core.
RUN ?= build/signoff/local_array

datasheet: layout
	@echo "== datasheet pictures and doc/datasheet.rst from $(RUN)"
	@PYTHON_EXE=$(PYTHON_EXE) tclsh tools/datasheet_pictures.tcl $(RUN)
	@tclsh tools/datasheet.tcl $(RUN) doc/datasheet.rst

# Studies run outside CI. The sweeps write their reports under doc/, and study-pattern-rc leaves
# the table of signoff sim in build/study/pattern_rc/spec
studies: study-pullup study-pullup_array study-access study-lsbd study-supply study-crossings study-pattern-rc study-peer study-written study-liberty-columns

# Cores for mc, study-supply and study-crossings
CORES ?= 4

study-pullup: all
	@echo "== pull-up length sweep"
	@tclsh tools/sweep.tcl pullup

study-pullup_array: all
	@echo "== pull-up length sweep on the 16x2 array"
	@tclsh tools/sweep.tcl pullup_array

study-lsbd: all
	@echo "== LSBD pull-up strength sweep on the schematic of the 16x2 array"
	@tclsh tools/lsbd_sweep.tcl

study-access: all
	@echo "== write access width sweep"
	@tclsh tools/sweep.tcl access

study-supply: all
	@echo "== bitcell bench at 0.9 V and 1.1 V at every corner"
	@tclsh tools/bitcell_runs.tcl supply -j $(CORES)

study-crossings: all
	@echo "== bitcell bench at the crossings of process, temperature and supply"
	@tclsh tools/bitcell_runs.tcl crossings -j $(CORES)

study-pattern-rc: all
	@echo "== pattern bench on the RC extraction of the 16x8 array at its three corners"
	@signoff sim signoff/study_pattern_rc.toml pattern --corner tt_27,ss_m40,ff_125 -j 3 --out build/study/pattern_rc

# The peer's write-back cycle at every corner: both columns half-selected with each data value,
# and column 0 selected and written with 1. Each call leaves its table in its spec folder.
study-peer: all
	@echo "== peer half-select bench on the extraction of peer_array_16x2 at every corner"
	@signoff sim signoff/study_peer.toml peer_half_select --at select0=0,1 -j $(CORES) --out build/study/peer/straight
	@signoff sim signoff/study_peer.toml peer_half_select --at data0=1 --at data1=0 -j $(CORES) --out build/study/peer/swapped

# A cell written in one cycle and half-selected in the next, with each data value, at the cold
# corners at both ends of the supply. The table is left in build/study/written/spec.
study-written: all
	@echo "== write bench at ss_m40 and sf_m40 with 1.0 V and 0.9 V, column 0 written with 1 and with 0"
	@signoff sim signoff/local_array.toml write --corner ss_m40,sf_m40 --at vdd=1.0,0.9 --at data0=0,1 -j $(CORES) --out build/study/written

# Every column of row 15 written at the setups of the committed views, and every column of rows 0
# and 15 at their holds, with the other cells of the row at zero, at the value of the WD edge and
# in a checkerboard; one corner a job
COLUMN_STUDIES := $(LIBERTY_CORNERS:%=study-liberty-columns-%)
.PHONY: $(COLUMN_STUDIES)

study-liberty-columns: netlists
	@echo "== every column written at the setups and holds of the Liberty views"
	@$(MAKE) --no-print-directory -j $(LIBERTY_JOBS) $(COLUMN_STUDIES)

$(COLUMN_STUDIES): study-liberty-columns-%:
	@mkdir -p build/study
	@tclsh tools/liberty_columns.tcl views/local_array_16x8_$*.lib > build/study/liberty_columns_$*.txt 2>&1 || { cat build/study/liberty_columns_$*.txt; exit 1; }
	@sed -n '/setup and hold need/,$$p' build/study/liberty_columns_$*.txt

# Run the mismatch corners with more samples than CI takes
mc: all
	@echo "== bitcell bench Monte Carlo at the corners of the mismatch rows"
	@tclsh tools/bitcell_runs.tcl mc -j $(CORES)

clean:
	@echo "== removing build/"
	@rm -rf build

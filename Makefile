# CIELO-STEP build, netlists and tests

SHELL := /bin/bash
export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := att16_pi att8_pi att4_pi att2_bt att1_bt att05_bt
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all build netlists typical test clean

all: build typical

build: netlists ctrl

# xschem leaf netlists
# xschem needs a writable ~/.xschem, and CI runs with an empty HOME.
netlists: $(NETLISTS)

build/xschem/.home:
	mkdir -p $@/.xschem

build/xschem/%.spice: cells/%.sch | build/xschem/.home
	HOME=$(abspath build/xschem/.home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath build/xschem) -N $*.spice $<
	grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@

# macro sheet, for reading only: netlisted as a check, never simulated
# XSCHEM_USER_LIBRARY_PATH lets xschem find the cell symbols that the sheet places.
netlists: build/xschem/top/cielo_step.spice

build/xschem/top/cielo_step.spice: cells/cielo_step.sch $(wildcard cells/*.sym) $(CELLS:%=cells/%.sch) | build/xschem/.home
	mkdir -p build/xschem/top
	HOME=$(abspath build/xschem/.home) XSCHEM_USER_LIBRARY_PATH=$(abspath cells) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath build/xschem/top) -N cielo_step.spice $<
	grep -q '^\.subckt cielo_step ' $@ && test $$(grep -c '^\.subckt att' $@) -eq 6

# the cells' netlists at another revision against the present ones, for example
# make schematic-compare REV=a7efa59
REV ?= main
.PHONY: schematic-compare

schematic-compare: $(NETLISTS) | build/xschem/.home
	rm -rf build/compare
	mkdir -p build/compare/cells
	for cell in $(CELLS); do \
	  git show $(REV):cells/$$cell.sch > build/compare/cells/$$cell.sch || exit 1; \
	  HOME=$(abspath build/xschem/.home) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	    --tcl 'set undo_type memory; set top_is_subckt 1' -o $(abspath build/compare) -N $$cell.spice \
	    build/compare/cells/$$cell.sch || exit 1; \
	done
	status=0; for cell in $(CELLS); do \
	  echo "$$cell against $(REV):"; \
	  tclsh tcl/netlist_compare.tcl build/compare/$$cell.spice build/xschem/$$cell.spice || status=1; \
	done; exit $$status

# main job at typical: the whole circuit loads single-bit frames
typical: build
	signoff sim signoff/cielo_step.toml function --corner tt

# the real-number model against the transistors at typical
.PHONY: model
model: build
	signoff sim signoff/cielo_step.toml model --corner tt

# production trim of one die, for example make trim PROCESS=ss RES=bcs SEED=3
PROCESS ?= tt
RES ?= typ
SEED ?=
SEEDS ?= 1 2 3 4 5 6 7 8

.PHONY: trim trim-samples

trim: build
	tclsh tcl/trim_procedure.tcl -process $(PROCESS) -res $(RES) $(if $(SEED),-seed $(SEED)) \
	  -out build/trim/codes.txt

# the same on mismatch samples, RMS error at 27 C before and after trim
trim-samples: build
	for seed in $(SEEDS); do \
	  tclsh tcl/trim_procedure.tcl -process $(PROCESS) -res $(RES) -seed $$seed \
	    -out build/trim/codes_$(PROCESS)_$(RES)_seed$$seed.txt || exit 1; \
	done

# Tcl tests, then signoff on every configuration, then what is still open
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: build
	tclsh tests/all.tcl
	status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo; echo "signoff/pending:"; cat signoff/pending; exit $$status

clean:
	rm -rf build

# control logic
CTRL_NETLISTS := build/ctrl/cielo_step_ctrl.v build/ctrl/cielo_step_ctrl.spice

.PHONY: ctrl ctrl-tb

ctrl: $(CTRL_NETLISTS)

$(CTRL_NETLISTS) &: rtl/cielo_step_ctrl.sv flow/synth.tcl
	mkdir -p build/ctrl
	TMPDIR=/tmp yosys -q -l build/ctrl/synth.log -c flow/synth.tcl

# testbench on the RTL and on the netlist with the kit's cell models
# Icarus warns of every specify block in the cell models, so its messages go to a log.
CTRL_CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
ctrl-tb: $(CTRL_NETLISTS)
	iverilog -g2012 -o build/ctrl/tb_rtl.vvp tb/cielo_step_ctrl_tb.sv rtl/cielo_step_ctrl.sv
	vvp -n build/ctrl/tb_rtl.vvp | tee build/ctrl/tb_rtl.log
	iverilog -g2012 -o build/ctrl/tb_netlist.vvp tb/cielo_step_ctrl_tb.sv build/ctrl/cielo_step_ctrl.v \
	  $(CTRL_CELL_MODELS)/sg13g2_stdcell.v $(CTRL_CELL_MODELS)/sg13g2_udp.v 2> build/ctrl/tb_netlist_compile.log
	vvp -n build/ctrl/tb_netlist.vvp | tee build/ctrl/tb_netlist.log
	for log in build/ctrl/tb_rtl.log build/ctrl/tb_netlist.log; do \
	  grep -qx 'failures = 0' $$log && grep -qx 'unknown_outputs = 0' $$log || exit 1; \
	done
# end control logic

# mismatch run of the small-signal bench, once outside CI (about 75 minutes on 3 cores)
.PHONY: mismatch

MISMATCH_CORNERS := tt,slow_hot,fast_cold
MISMATCH_SAMPLES := 40
MISMATCH_JOBS ?= 3
MISMATCH_COMMAND = signoff sim signoff/cielo_step.toml smallsig --corner $(MISMATCH_CORNERS) \
  --samples $(MISMATCH_SAMPLES) -j $(MISMATCH_JOBS) --out build/mismatch

# signoff empties its folder first, so the record of the run goes in beside it afterwards.
# The summary is written even when a sample misses a limit, and fails on a missing figure.
mismatch: build
	git rev-parse HEAD > build/mismatch.commit
	git status --porcelain --untracked-files=no | grep -q . && echo "+changes" >> build/mismatch.commit || true
	date -u '+%Y-%m-%d %H:%M UTC' > build/mismatch.date
	status=0; $(MISMATCH_COMMAND) > build/mismatch.log 2>&1 || status=$$?; \
	  mv build/mismatch.log build/mismatch.commit build/mismatch.date build/mismatch/; \
	  echo '$(MISMATCH_COMMAND)' > build/mismatch/command; \
	  tclsh tcl/mismatch.tcl build/mismatch doc/mismatch.rst build/mismatch/summary.csv && exit $$status
# end mismatch run

# place and route
.PHONY: flow routed

# The routed netlist alone, for the logic bench's reset test. The flow bench routes the
# same design in its own run folder, which no other bench can read.
FLOW_HOME ?= /opt/orfs/flow
ROUTED := build/routed/results/ihp-sg13g2/cielo_step_ctrl/base/6_final.v

routed: $(ROUTED)

build: routed

# Yosys's abc hangs with a long TMPDIR and no terminal, and the stock flow must not see
# this make's flags.
$(ROUTED): rtl/cielo_step_ctrl.sv $(wildcard flow/*.mk flow/*.sdc flow/*.tcl)
	rm -rf build/routed
	mkdir -p build/routed
	cd build/routed && MAKEFLAGS= TMPDIR=/tmp FLOW_HOME=$(FLOW_HOME) make -f $(FLOW_HOME)/Makefile \
	  DESIGN_CONFIG=$(abspath flow/config.mk) NUM_CORES=2 > flow.log 2>&1 || { tail -20 flow.log; exit 1; }
	test -s $@

# ORFS flow of the control logic, then its DRC and timing at the slow and fast libraries
flow:
	tclsh flow/flow.tcl
# end place and route

# drawn cells
DRAWN := att16_pi att8_pi
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: layout drawn plots

layout: $(DRAWN:%=build/layout/%.gds)

drawn: $(DRAWN:%=build/merged/%.spice) $(DRAWN:%=build/lvs/%.spice) $(DRAWN:%=build/magic_rc/%.spice)

build: drawn

# Magic writes rppd and rhigh without EXTBlock and rhigh without nSD, so a KLayout
# script adds them to the GDS.
build/layout/%.gds: layout/%.tcl layout/resistor_marks.py
	mkdir -p build/layout
	cd build/layout && $(MAGIC) $(abspath $<) $(abspath $@) > $*.log 2>&1
	test -s $@
	klayout -zz -r layout/resistor_marks.py -rd gds=$@

# The wire loads leave the LVS view, since the extraction brings the real ones.
build/lvs/%.spice: build/xschem/%.spice
	mkdir -p build/lvs
	grep -v '^Cw_' $< > $@

.PRECIOUS: build/magic/%.spice build/magic_rc/%.spice build/lvs/%.spice

# Magic's own extraction goes to build/magic, since a signoff run writes the extracted
# key (the merged netlist) to build/extracted.
build/magic/%.spice: build/layout/%.gds build/lvs/%.spice
	signoff extract -D merged= --to build/magic signoff/$*.toml $*

# the same with wiring resistance, for the comparison bench alone
build/magic_rc/%.spice: build/layout/%.gds build/lvs/%.spice
	signoff extract -D merged= -D parasitics=rc --out build/signoff/extract_rc_$* --to build/magic_rc signoff/$*.toml $*

build/merged/%.spice: build/magic/%.spice tcl/merge_fingers.tcl
	mkdir -p build/merged
	tclsh tcl/merge_fingers.tcl $< $@
# pictures of the drawn cells for doc/
plots: $(DRAWN:%=doc/%_layout.png) datasheet-plots

doc/%_layout.png: build/layout/%.gds doc/layout_png.py
	klayout -zz -r doc/layout_png.py -rd cell=$*
# end drawn cells

# Touchstone files of the 64 states in build/touchstone/CORNER, outside CI,
# for example make touchstone CORNER=slow_hot TRIM16=3 TRIM8=5
.PHONY: touchstone

CORNER ?= tt
TRIM16 ?= 4
TRIM8 ?= 4

touchstone: build
	TRIM16=$(TRIM16) TRIM8=$(TRIM8) signoff sim benches/datasheet.toml touchstone \
	  --corner $(CORNER) --samples 0 --out build/signoff/touchstone_$(CORNER)
	ls build/touchstone/$(CORNER)/cielo_step_state63.s2p

# Datasheet curves, outside CI: the runs go to build/plots, the PNGs to doc/.
# The trim plot reads the record of make mismatch, which must have run before.
.PHONY: datasheet-plots

PLOT_CORNERS := tt,slow_hot,slow_cold,fast_cold,fast_hot

datasheet-plots: build
	signoff sim signoff/cielo_step.toml smallsig --corner $(PLOT_CORNERS) --samples 0 -j 2 \
	  --out build/plots/smallsig
	signoff sim benches/datasheet.toml power_sweep --corner tt,fast_hot --samples 0 -j 2 \
	  --out build/plots/power_sweep
	signoff sim signoff/cielo_step.toml settle --corner tt --samples 0 --out build/plots/settle
	tclsh tcl/plots.tcl build/plots build/mismatch/summary.csv doc

# pictures of the macro sheet and of one cell of each kind for doc/
SCHEMATIC_PLOTS := cielo_step att4_pi att2_bt
.PHONY: schematic-plots

schematic-plots: $(SCHEMATIC_PLOTS:%=doc/%_schematic.png)

doc/%_schematic.png: cells/%.sch $(wildcard cells/*.sym) doc/schematic_png.tcl
	tclsh doc/schematic_png.tcl $< $@ 1.0

# crossings, run once outside CI
.PHONY: crossings

CROSSING_CORNERS := ss_bcs_cold ss_bcs_hot ff_wcs_cold ff_wcs_cold_hv ff_wcs_hot
CROSSING_BENCHES := smallsig smallsig_lossy compress function idd

build/crossings/netlists: build tcl/crossings.tcl tcl/cells.tcl spice/cielo_step_core.spice
	tclsh tcl/crossings.tcl build/crossings
	touch $@

# One bench's corners in turn, because a bench's run folder is shared by its corners.
# Every corner runs even after a miss, and the summary fails the target at the end.
build/crossings/%.log: build/crossings/netlists
	rm -f $@ $@.part
	for corner in $(CROSSING_CORNERS); do \
	  signoff sim benches/crossings.toml $* --corner $$corner --samples 0 >> $@.part 2>&1; \
	  echo "exit $$? at $$corner" >> $@.part; \
	done
	mv $@.part $@

crossings: $(CROSSING_BENCHES:%=build/crossings/%.log)
	grep -h '^row\|^[a-z_0-9]* [a-z_0-9]*:\|^exit' $^ > build/crossings/summary.txt
	cat build/crossings/summary.txt
	! grep -q 'missed\|not measured\|^exit [1-9]' build/crossings/summary.txt

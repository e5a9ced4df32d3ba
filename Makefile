PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/phemul.toml
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
JOBS ?= $(shell nproc)
export TMPDIR := /tmp

.PHONY: all netlists layout layout-plot unit test signoff model swap clean flow loop-ratios

# MAIN JOB
# The whole transistor loop at the typical corner, N = 8, from the presets
# that the loop bench measures, with the logic through d_cosim; exit status
# 0 when it locks and the logic asserts lock.
all: netlists layout osdi build/cosim/phemul_ctrl_cosim.so
	tclsh tcl/main.tcl

netlists: $(NETLISTS)

# SCHEMATIC NETLISTS
# xschem comments out the top .subckt line; the levels above need it as a subcircuit.
build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x -o build/xschem/raw --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' $<
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' build/xschem/raw/$*.spice > $@

build/xschem:
	mkdir -p build/xschem/raw

# MODEL
# The behavioural loop at N = 8, and the swap of each cell for its transistors
# one at a time (about 90 minutes, so not part of the tests).
model:
	tclsh model/loop.tcl

swap: netlists
	tclsh model/swap.tcl -out build/swap

# TESTS
unit:
	tclsh tests/run.tcl

# Every configuration in signoff/ is run whole; each prints its own verdict last.
# The smaller ones run beside the main one, into a log each that is printed
# once the main run has ended.
OTHER_CONFIGS := $(filter-out $(CONFIG) %.limits.toml,$(wildcard signoff/*.toml))

signoff: netlists layout osdi build/cosim/phemul_ctrl_cosim.so
	@mkdir -p build/signoff; status=0; pids=; \
	for config in $(OTHER_CONFIGS); do \
	    signoff run -j $(JOBS) $$config > build/signoff/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	signoff run -j $(JOBS) $(CONFIG) || status=1; \
	for config in $(OTHER_CONFIGS); do \
	    set -- $$pids; pid=$$1; shift; pids="$$*"; \
	    wait $$pid || status=1; \
	    cat build/signoff/$$(basename $$config .toml).log; \
	done; exit $$status

test: unit signoff

# The loop bench's N = 5, 6 and 7 at ss and ff, which sign-off leaves out. Logs go
# to build/loop-ratios, and the exit status is 0 when every run locks.
loop-ratios: netlists layout osdi build/cosim/phemul_ctrl_cosim.so
	tclsh tcl/loop_ratios.tcl

clean:
	rm -rf build

# SUPPLY RIPPLE
# The whole transistor loop at N = 8, started in lock, with 20 mV peak to peak
# at 1 MHz on its supply (about 35 CPU-minutes a corner, outside CI). The
# corners run side by side, and their logs stay in build/ripple. ff has the
# ring's largest supply drift, but ss has the lowest loop gain and the most
# jitter, so every corner is run.
RIPPLE_CORNERS ?= tt ss ff

.PHONY: ripple

ripple: netlists layout osdi build/cosim/phemul_ctrl_cosim.so
	tclsh bench/ripple.tcl -corners "$(RIPPLE_CORNERS)"

# PHASE NOISE PLOT
# doc/phase_noise.png from the jitter bench's table of a sign-off run (tt by
# default), which the bench writes beside its budget file.
JITTER_TABLE ?= build/signoff/phemul/spec/jitter/tt/phase_noise.txt
JITTER_TITLE ?= jitter bench, tt, N = 8, schematic (model estimate)

.PHONY: phase-noise-plot

phase-noise-plot:
	python3 doc/plot_phase_noise.py $(JITTER_TABLE) --title "$(JITTER_TITLE)" --out doc/phase_noise.png

# LOGIC
# The .so is built in its own folder because vlnggen stops when an inputs.h
# from an earlier build sits in the current folder.
RTL_FILES := $(shell cat rtl/phemul_ctrl.f)

.PHONY: rtl-lint logic-reset logic-unit

rtl-lint:
	verilator --lint-only -Wall --top-module phemul_ctrl -f rtl/phemul_ctrl.f

build/logic:
	mkdir -p build/logic

logic-reset: | build/logic
	iverilog -g2012 -o build/logic/reset_test.vvp -f rtl/phemul_ctrl.f tests/logic/reset_test.sv
	vvp -n build/logic/reset_test.vvp > build/logic/reset_test.log; status=$$?; \
	cat build/logic/reset_test.log; test $$status -eq 0 \
	    && grep -qx 'reset_unknown = 0' build/logic/reset_test.log \
	    && grep -qx 'release_unknown = 0' build/logic/reset_test.log

logic-unit: | build/logic
	iverilog -g2012 -o build/logic/unit_test.vvp -f rtl/phemul_ctrl.f tests/logic/mdll_env.sv tests/logic/unit_test.sv
	vvp -n build/logic/unit_test.vvp > build/logic/unit_test.log; status=$$?; \
	cat build/logic/unit_test.log; test $$status -eq 0 \
	    && grep -qx 'failures = 0' build/logic/unit_test.log

build/cosim/phemul_ctrl_cosim.so: model/phemul_ctrl_cosim.v $(RTL_FILES)
	rm -rf build/cosim
	mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -j 1 --top-module phemul_ctrl_cosim \
	    $(CURDIR)/model/phemul_ctrl_cosim.v $(addprefix $(CURDIR)/,$(RTL_FILES))
	test -f $@

# LAYOUT
# The counter in Magic from its schematic netlist. Magic carries on after a
# script error, so the GDS is removed first and must be there afterwards.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/etspc_counter.gds

build/layout/etspc_counter.gds: layout/etspc_counter.tcl build/xschem/etspc_counter.spice
	rm -rf build/layout
	mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/etspc_counter.tcl < /dev/null
	test -f $@ && test -f build/layout/etspc_counter.mag

# The committed picture of the layout.
layout-plot: build/layout/etspc_counter.gds
	$(or $(PYTHON_EXE),python3) doc/plot_layout.py

# MODEL BUILD
# The Verilog-A blocks of the behavioural model in one OSDI library for
# ngspice, and the model's cold-start demonstration.
.PHONY: osdi model-demo

osdi: build/osdi/phemul.osdi

build/osdi/phemul.osdi: $(wildcard model/va/*.va) | build/osdi
	openvaf model/va/phemul.va -o $@

build/osdi:
	mkdir -p build/osdi

model-demo: build/osdi/phemul.osdi build/cosim/phemul_ctrl_cosim.so
	tclsh model/demo.tcl

# COLD-START PLOT
# doc/cold_start.png from the cycle table that make model-demo writes.
COLD_START_TABLE ?= build/model-demo/cycles.txt
COLD_START_TITLE ?= make model-demo: model, tt parameters, 1.8 V, N = 8

.PHONY: cold-start-plot

cold-start-plot:
	python3 doc/plot_cold_start.py $(COLD_START_TABLE) --title "$(COLD_START_TITLE)" --out doc/cold_start.png

# LOGIC BENCH
# The logic's bench around the model, run outside signoff in its own folder.
.PHONY: logic-bench

logic-bench:
	SIGNOFF_DIR=build/logic/bench tclsh bench/logic.tcl

# FLOW
# phemul_ctrl through the stock OpenROAD flow on sky130hd, slow and fast
# corners in one run, in build/flow.
flow:
	tclsh flow/flow.tcl

# DATASHEET
# Runs for the datasheet outside CI, in the configuration bench/datasheet.toml.
# tuning-curves sweeps every band's vctrl at tt, ss and ff (two corners at a
# time, about 11 CPU-minutes each) and redraws doc/tuning_curves.png from the
# table it leaves in build/tuning-curves. tuning-plot redraws the plot alone.
TUNING_CORNERS ?= tt ss ff
TUNING_TITLE ?= tuning bench, schematic with the extracted counter

.PHONY: tuning-curves tuning-plot

tuning-curves: netlists layout
	tclsh bench/tuning.tcl -corners "$(TUNING_CORNERS)"
	$(MAKE) tuning-plot

tuning-plot:
	python3 doc/plot_tuning_curves.py build/tuning-curves/tuning_table.txt build/tuning-curves/lock_points.txt \
	    --title "$(TUNING_TITLE)" --out doc/tuning_curves.png

# power-blocks runs the whole transistor loop at tt, N = 8, started in lock,
# with each block's supply current read apart, in build/power-blocks (about
# 8 CPU-minutes). area prints the area by block from the schematic
# netlists, the drawn counter and, where it has been run, the flow.
FLOW_WORK ?= build/flow

.PHONY: power-blocks area

power-blocks: netlists layout osdi build/cosim/phemul_ctrl_cosim.so
	signoff sim bench/datasheet.toml power --corner tt -j 1 --out build/power-blocks

area: netlists layout
	tclsh doc/area.tcl -flow $(FLOW_WORK)

# TRIM RUN
# The whole transistor loop at tt, N = 8, started at the lock voltage with the
# band under override and the trim stepping from its centre code (about 54
# CPU-minutes, outside CI). Logs and the per-cycle table stay in
# build/trim-run. TRIM_BENCH=trim_run_check runs a short check of the deck.
TRIM_BENCH ?= trim_run

.PHONY: trim-run

trim-run: netlists layout osdi build/cosim/phemul_ctrl_cosim.so
	tclsh bench/trim_run.tcl -bench $(TRIM_BENCH)

# CORNER CROSSINGS
# Each block's short bench once at each crossing of process, supply,
# temperature and passives in bench/crossings.toml (about 30 CPU-minutes a
# crossing, outside CI). Every run keeps its own folder and log in
# build/crossings/CROSSING, and the exit status is 0 when every run gave its
# figures, a missed row included.
CROSSINGS ?= cross_a cross_b cross_c cross_d cross_e
CROSSINGS_BENCHES ?= delay_line offset loopgain inject counter pump buffer
CROSSINGS_JOBS ?= 3

.PHONY: crossings

crossings: netlists layout osdi build/cosim/phemul_ctrl_cosim.so
	tclsh tcl/crossings.tcl -crossings "$(CROSSINGS)" -benches "$(CROSSINGS_BENCHES)" -jobs $(CROSSINGS_JOBS)

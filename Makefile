PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/phemul.toml
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)
JOBS ?= $(shell nproc)
export TMPDIR := /tmp

.PHONY: all netlists unit test signoff model swap clean

# MAIN JOB
all: netlists
	signoff sim $(CONFIG) loop --corner tt --out build/signoff/main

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
signoff: netlists
	@status=0; for config in $(filter-out %.limits.toml,$(wildcard signoff/*.toml)); do \
	    signoff run -j $(JOBS) $$config || status=1; \
	done; exit $$status

test: unit signoff

clean:
	rm -rf build

# Aroset: betaref from the committed sizing file to a signed-off layout

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PYTHON ?= $(or $(PYTHON_EXE),python3)
export PYTHON
KIT := $(PDK_ROOT)/sky130A
MAGICRC := $(KIT)/libs.tech/magic/sky130A.magicrc
SIZING := designs/betaref/sizing.tcl
SIGNOFF ?= signoff
JOBS ?= $(shell nproc)

.PHONY: all tables mismatch solve size views schematic netlist layout ringcheck headroom test tcltests signoff pending clean

all: tables mismatch solve views ringcheck

# kit tables and fits; each step refuses tables whose manifest does not match the kit and the plan
tables:
	tclsh bin/aroset tables --jobs $(JOBS)

mismatch:
	tclsh bin/aroset mismatch --jobs $(JOBS)

solve: tables
	tclsh bin/aroset solve --paper
	tclsh bin/aroset solve betaref --jobs $(JOBS)

# rewrites the committed sizing files from the tables, the fits and the solve
size: solve mismatch
	tclsh bin/aroset size betaref --jobs $(JOBS)

# the faults' build: every view from the committed sizing, never resized
views: schematic netlist layout

schematic:
	tclsh bin/aroset schematic betaref --sizing $(SIZING) --out build/xschem

netlist: schematic
	tclsh bin/aroset netlist betaref --schematic build/xschem/betaref.sch --out build/netlist/betaref.spice

# the layout folder is emptied first, so no old GDS can stand in for this build's
layout:
	rm -rf build/layout build/lef
	mkdir -p build/layout build/lef
	SIZING=$(SIZING) OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/betaref.tcl </dev/null

ringcheck:
	$(PYTHON) layout/check_ring.py build/layout/betaref.gds

# stack spans at the supply and temperature extremes, a record for the design notes
headroom: netlist
	bash benches/headroom.sh

tcltests:
	mkdir -p build/tests
	tclsh tests/all.tcl | tee build/tests/summary.txt; test $${PIPESTATUS[0]} -eq 0

signoff:
	$(SIGNOFF) run signoff/betaref.toml
	$(SIGNOFF) run signoff/bridgefe.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: views solve mismatch tcltests signoff pending
	@tail -n 1 build/tests/summary.txt

clean:
	rm -rf build

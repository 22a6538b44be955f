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

CACE_VERSION := 2.13.0

.PHONY: all tables mismatch solve size sizecheck views schematic netlist layout pins ringcheck model modeldata modelfit headroom schematic-image cace datasheet crossings test tcltests signoff pending clean

all: tables mismatch solve views ringcheck model

# kit tables and fits; each step refuses tables whose manifest does not match the kit and the plan
tables:
	tclsh bin/aroset tables --jobs $(JOBS)

mismatch:
	tclsh bin/aroset mismatch --jobs $(JOBS)

solve: tables
	tclsh bin/aroset solve --paper
	tclsh bin/aroset solve betaref --jobs $(JOBS)

# rewrites the committed search, tune and sizing files: the drift search on the tables, the tune on the
# schematic, the tuned core into the sizing, the solve on it, then the whole sizing and the trim rule
size: tables mismatch
	tclsh bin/aroset solve --paper
	tclsh bin/aroset search betaref --jobs $(JOBS)
	tclsh bin/aroset tune betaref --jobs $(JOBS)
	tclsh bin/aroset size betaref --stage core
	tclsh bin/aroset solve betaref --jobs $(JOBS)
	tclsh bin/aroset size betaref --jobs $(JOBS)

# the sizing written again into build/ from the committed search and tune results, and compared
sizecheck: solve mismatch
	tclsh bin/aroset size betaref --jobs $(JOBS) --out build/sizecheck --runs build/sizecheck.runs
	@for file in sizing.tcl sizing.md trim_rule.ctl; do \
	    cmp -s designs/betaref/$$file build/sizecheck/$$file || { echo "sizecheck: designs/betaref/$$file differs from the one written again (build/sizecheck/$$file)"; diff designs/betaref/$$file build/sizecheck/$$file | head -20; exit 1; }; \
	done; echo "sizecheck: sizing.tcl, sizing.md and trim_rule.ctl equal the committed files"

# the faults' build: every view from the committed sizing, never resized
views: schematic netlist layout pins

# the drawn template designs/betaref/betaref.sch with the sizes of the sizing file
schematic:
	tclsh bin/aroset schematic betaref --sizing $(SIZING) --out build/xschem

netlist: schematic
	tclsh bin/aroset netlist betaref --schematic build/xschem/betaref.sch --out build/netlist/betaref.spice

# the layout folder is emptied first, so no old GDS can stand in for this build's
layout:
	rm -rf build/layout build/lef
	mkdir -p build/layout build/lef
	SIZING=$(SIZING) OUT=build/layout magic -dnull -noconsole -rcfile $(MAGICRC) layout/betaref.tcl </dev/null

# a layout that lost a port label has no PIN for it, and the build stops here
pins: netlist layout
	tclsh bin/aroset pins betaref --lef build/lef/betaref.lef --netlist build/netlist/betaref.spice

ringcheck:
	$(PYTHON) layout/check_ring.py build/layout/betaref.gds

# the Verilog-A model; the coefficient file is the one that the model includes
model: build/models/betaref.osdi

build/models/betaref.osdi: models/betaref.va models/betaref_coefficients.va
	mkdir -p build/models
	openvaf models/betaref.va -o $@

# the model data on the extracted netlist of the last sign-off run, and the coefficients fitted to it
# (outside CI; about 20 minutes on 6 cores)
modeldata:
	tclsh bin/aroset datasheet betaref --form model --jobs $(JOBS)

modelfit:
	tclsh bin/aroset model betaref

# the committed schematic as a picture for the design note (outside CI). xschem draws a PNG only on a
# display, so it runs on a virtual one; the PNG's comment names this target, and dates are left out.
schematic-image:
	mkdir -p build/image doc/betaref
	xvfb-run -a -s "-screen 0 5400x1850x24" xschem -q --rcfile $(KIT)/libs.tech/xschem/xschemrc --tcl 'set dark_colorscheme 0' \
	    --command 'xschem zoom_full; xschem print png build/image/betaref.png 5200 1650; exit' xschem/betaref.sch
	convert build/image/betaref.png -define png:exclude-chunks=date,time \
	    -set comment "written by make schematic-image from xschem/betaref.sch" doc/betaref/schematic.png

# stack spans at the supply and temperature extremes, a record for the design notes
headroom: netlist
	bash benches/headroom.sh

# CACE from PyPI in a virtual environment of the build; its matplotlib draws the datasheet's plots
cace: build/cace/bin/cace

build/cace/bin/cace:
	rm -rf build/cace
	python3 -m venv build/cace
	build/cace/bin/pip install -q --disable-pip-version-check cace==$(CACE_VERSION)

# the long form on the extracted netlist of the last sign-off run (outside CI; about 16 minutes on 8 cores)
datasheet: cace
	tclsh bin/aroset datasheet betaref --form long --plots yes --jobs $(JOBS)

# op and startup at every crossing of process, resistor corner, temperature and supply (outside CI)
crossings:
	tclsh bin/aroset datasheet betaref --form crossings --engine fallback --jobs $(JOBS) --work build/datasheet/crossings --out build/datasheet/crossings.rst

tcltests: cace
	mkdir -p build/tests
	tclsh tests/all.tcl | tee build/tests/summary.txt; test $${PIPESTATUS[0]} -eq 0

signoff:
	$(SIGNOFF) run signoff/betaref.toml
	$(SIGNOFF) run signoff/bridgefe.toml

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: views model solve mismatch tcltests sizecheck signoff pending
	@tail -n 1 build/tests/summary.txt

clean:
	rm -rf build

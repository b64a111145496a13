# ============================================================================
# Makefile: build, tests and sign-off of the deskew delay
# ============================================================================

SHELL     := /bin/bash
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG    := signoff/deskew.toml

LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist rtl deps test lock trim signoff pending clean

all: netlist rtl

# ---------------------------------------------------------------- leaf netlists
# xschem wants a writable .xschem folder in HOME; an empty CI HOME has none.
netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subckt for $*"; cat $@.log; exit 1; }

# ---------------------------------------------------------------- modulator
rtl: build/rtl/dsm.vvp

build/rtl/dsm.vvp: rtl/dsm.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ---------------------------------------------------------------- tests
deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt

test: deps
	$(PYTHON) -m pytest -q tests

# ---------------------------------------------------------------- main job
# The lock bench at typical, then its waveforms as doc/plots/lock_typical.png.
LOCKRUN := build/signoff/deskew.sim.lock/spec/lock/typical

lock: all deps
	signoff sim $(CONFIG) lock --corner typical
	$(PYTHON) -m deskew.plot $(LOCKRUN)/lock.raw --word-file benches/word.inc -o doc/plots/lock_typical.png

trim: all deps
	signoff sim $(CONFIG) trim --corner typical

signoff: all
	signoff run $(CONFIG)

pending:
	@cat signoff/pending

clean:
	rm -rf build

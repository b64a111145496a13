# ============================================================================
# Makefile: build, tests and sign-off of the deskew delay
# ============================================================================

SHELL     := /bin/bash
PYTHON    ?= python3
PDK_ROOT  ?= /opt/pdk
XSCHEMRC  := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG    := signoff/deskew.toml
RUN       ?= last signoff run of $(CONFIG), schematic netlists

# ngspice's heap on transparent huge pages: the start-up bench at typical read
# 5.17 against 5.86 CPU minutes side by side, with the same iterations and figures.
export GLIBC_TUNABLES ?= glibc.malloc.hugetlb=1

# At most four simulations at once, as in .ci/run: each run reads more CPU time
# the more run beside it (95.3 against 131.6 CPU minutes for the sign-off with
# four and with eight at once on an 8-core machine).
JOBS      ?= $(shell n=$$(nproc); echo $$(( n < 4 ? n : 4 )))

LEAVES    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS  := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist layout pex rtl deps test lock model plots trim crossed drawn signoff cputime pending clean

all: netlist rtl layout pex

# ---------------------------------------------------------------- leaf netlists
# xschem wants a writable .xschem folder in HOME; an empty CI HOME has none.
# A parent netlist carries copies of its child cells, so every netlist is
# remade when any schematic or symbol changes.
SOURCES   := $(wildcard xschem/*.sch xschem/*.sym)

netlist: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch $(SOURCES)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt $*\b' $@ || { echo "xschem wrote no subckt for $*"; cat $@.log; exit 1; }

# ---------------------------------------------------------------- vernier layout
# The LVS netlist leaves out the estimated wire loads (lvs_ignore), which the
# simulation netlists keep.
MAGICRC   := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/vernier.mag build/lvs/vernier.spice

build/layout/vernier.mag: layout/vernier.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/vernier.log 2>&1
	@grep '^\(size\|m1 shorts\|drc\):' build/layout/vernier.log

# The benches simulate Magic's extraction of the vernier with its parallel
# devices merged. signoff extracts it with the configuration's own netlist
# left out (pex empty), since that netlist is the one made here.
pex: build/pex/vernier.spice

build/pex/vernier.spice: build/layout/vernier.mag build/lvs/vernier.spice deskew/netlist.py
	signoff extract signoff/vernier.toml -D pex= vernier
	$(PYTHON) -m deskew.netlist build/extracted/vernier.spice $@

build/lvs/vernier.spice: xschem/vernier.sch $(SOURCES)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1; set lvs_ignore 1' \
	  -o $(abspath $(@D)) -N $(@F) $< >$@.log 2>&1
	@grep -q '^\.subckt vernier\b' $@ || { echo "xschem wrote no subckt for vernier"; cat $@.log; exit 1; }

# ---------------------------------------------------------------- modulator
rtl: build/rtl/dsm.vvp

# The co-simulated model is the RTL under a power-up wrapper (benches/dsm_powerup.sv).
build/rtl/dsm.vvp: rtl/dsm.sv benches/dsm_powerup.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s dsm_powerup -o $@ $^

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

# ---------------------------------------------------------------- model and plots
# The model bench at typical: block benches, the model's lock and the short
# whole-circuit run (benches/model.py).
model: all deps
	signoff sim $(CONFIG) model --corner typical

# The datasheet's step and DNL plot, from the linearity samples of the last
# signoff run of the sign-off configuration.
LINRUNS := $(wildcard build/signoff/deskew/spec/linearity/typical_sample_*/linearity.raw)

plots: deps
	@test -n "$(LINRUNS)" || { echo "no linearity runs under build/signoff/deskew; run make signoff first"; exit 1; }
	$(PYTHON) -m deskew.plot_linearity $(LINRUNS) -o doc/plots/linearity_typical.png --run "$(RUN)"

# ---------------------------------------------------------------- word trim
# The search rewrites benches/word.inc, so it runs from a configuration outside
# signoff/, which CI never runs. It includes the sign-off configuration whole.
TRIMCONFIG := build/bench/trim.toml

trim: deps rtl
	$(MAKE) --always-make netlist
	@mkdir -p $(dir $(TRIMCONFIG))
	@printf '%s\n' \
	  'include = "$(CONFIG)"' \
	  '[[bench]]' \
	  'name       = "word_trim"' \
	  'command    = "$(PYTHON) benches/trim.py"' \
	  'cell       = ["vcdl", "tapmux", "pfd", "cp", "cpbuf", "vernier", "thermo", "lanebias",' \
	  '              "sky130_fd_sc_hd__dfxtp_1", "sky130_fd_sc_hd__dfxtp_2", "sky130_fd_sc_hd__buf_1",' \
	  '              "sky130_fd_sc_hd__or2_1", "sky130_fd_sc_hd__or3_1", "sky130_fd_sc_hd__and2_1",' \
	  '              "sky130_fd_sc_hd__and3_1", "sky130_fd_sc_hd__and3b_1"]' \
	  'no_corners = "the word is set once at typical and held at every corner"' \
	  'minutes    = 150' >$(TRIMCONFIG)
	signoff sim $(TRIMCONFIG) word_trim --corner typical

# ---------------------------------------------------------------- crossed corners
# Each block bench once at the crossings of the specification's ranges, outside
# CI. doc/crossed_corners.rst holds the figures of its spec/values.csv.
CROSSED := ss_hot,ff_cold_low,ss_cold_rc_low,ff_hot_rc_high
BLOCKS  := vcdl_block vernier_block pfd_block pfd_start cp_block cpbuf_stability tapmux_block dsm_cosim thermo_block lanebias_block

crossed: all
	signoff sim benches/crossed.toml $(BLOCKS) --corner $(CROSSED) -j 4

# ---------------------------------------------------------------- drawn lanes
# The drawn lanes outside CI: on a held bias the step at the corners that bound
# it and the supply shift at the specification's corners, and in closed loop
# the step at its high corners with sparse data and at its low ones with dense
# data; the supply row's four ripple starts come from its own at. Each command
# writes its own folder. doc/drawn_corners.rst holds the figures of their
# spec/values.csv.
BOUNDS := typical,slow_cold,fast_hot,tt_cold_high,ss_cold_high,ss_hot

drawn: all
	signoff sim benches/drawn.toml vernier_step --corner $(BOUNDS) -j 6 --out build/drawn/step
	signoff sim benches/drawn.toml supply_drawn --corner typical,slow_cold,fast_hot -j 6 --out build/drawn/supply
	signoff sim benches/drawn.toml lock_drawn --corner tt_cold_high,ss_cold_high --at data_mhz=62.5 -j 2 --out build/drawn/lock_high
	signoff sim benches/drawn.toml lock_drawn --corner typical,slow_cold,ss_hot --at data_mhz=185 -j 3 --out build/drawn/lock_low

# ---------------------------------------------------------------- sign-off
signoff: all
	signoff run -j $(JOBS) $(CONFIG)

# CPU minutes of the last signoff run of every configuration in signoff/.
RUNS := $(addprefix build/signoff/,$(basename $(notdir $(filter-out %.limits.toml signoff/scratch_%,$(wildcard signoff/*.toml)))))

cputime:
	$(PYTHON) -m deskew.cputime sum $(RUNS) $(if $(CPU_LIMIT),--limit $(CPU_LIMIT))

pending:
	@cat signoff/pending

clean:
	rm -rf build

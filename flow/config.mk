# ============================================================================
# config.mk: OpenROAD flow settings for the modulator
# ============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
ROOT     := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
KIT_RC   := $(PDK_ROOT)/sky130A/libs.tech/openlane

# ---------------------------------------------------------------- design
export DESIGN_NAME     = dsm_select
export DESIGN_NICKNAME = dsm_select
export PLATFORM        = sky130hd
export VERILOG_FILES   = $(ROOT)/rtl/dsm.sv $(ROOT)/rtl/dsm_select.sv
export SDC_FILE        = $(FLOW_DIR)/dsm_select.sdc

# ---------------------------------------------------------------- corners
# The kit has no view at 1.62 V, 1.98 V or 85 C, so the nearest files stand in.
# At 1.60 V its ss cells are slower at -40 C than at 100 C (dfxtp_1 clock to Q
# 0.81 ns against 0.72 ns into 15 fF), so the cold file bounds the slow end.
# ff_n40C_1v95 is the faster of the two ff files at 1.95 V.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SLOW_RC_RULES  = $(KIT_RC)/rules.openrcx.sky130A.max.calibre
export FAST_RC_RULES  = $(KIT_RC)/rules.openrcx.sky130A.min.calibre

$(foreach file,$(SLOW_LIB_FILES) $(FAST_LIB_FILES) $(SLOW_RC_RULES) $(FAST_RC_RULES),\
  $(if $(wildcard $(file)),,$(error missing kit file $(file))))

# ---------------------------------------------------------------- synthesis
# A carry rippled through the kit's full-adder cells takes about 6 ns at the
# slow corner, so they are left out and ABC builds a faster adder.
export ADDER_MAP_FILE :=

# The flow resized the select register and put a buffer on SEL. Both are kept
# out, so SEL is timed through the cell that dsm_select.sv names, which the
# transistor netlist must match.
SELECT_CELL := $(shell sed -n 's/^ *\(sky130_fd_sc_hd__dfxtp_[0-9]*\) *select_register.*/\1/p' \
                 $(ROOT)/rtl/dsm_select.sv)
$(if $(filter 1,$(words $(SELECT_CELL))),,$(error no single select register cell in dsm_select.sv))

export DONT_BUFFER_PORTS = 1
export DONT_USE_CELLS   += $(filter-out $(SELECT_CELL),\
                             sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__dfxtp_2 sky130_fd_sc_hd__dfxtp_4)

# ---------------------------------------------------------------- floorplan
# The bottom margin is one row, so the clock and SEL pins there are close to
# the select register.
export DIE_AREA       = 0 0 60 60
export CORE_AREA      = 5.52 2.72 54.74 54.4
export IO_CONSTRAINTS = $(FLOW_DIR)/pins.tcl

# conb_1 beside some cells breaks npc.2, so it is padded before each legalisation.
export PRE_DETAIL_PLACE_TCL  = $(FLOW_DIR)/tie_padding.tcl
export PRE_CTS_TCL           = $(FLOW_DIR)/clock_root.tcl
export PRE_GLOBAL_ROUTE_TCL  = $(FLOW_DIR)/tie_padding.tcl

# ---------------------------------------------------------------- clock
# Clock to SEL has 1.0 ns from the port and the register's own clock to Q
# takes most of it, so the select register is clocked from the port itself and
# the other sinks from one root buffer beside it (clock_root.tcl). The port
# net may use met1 to avoid a via stack up to met3.
export MIN_CLK_ROUTING_LAYER = met1

# ---------------------------------------------------------------- timing repair
export HOLD_SLACK_MARGIN = 0.05

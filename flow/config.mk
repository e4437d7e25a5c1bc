# khor_seq on sky130hd through the stock ORFS flow, run by benches/flow.tcl
KHOR_FLOW := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
KHOR_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = khor_seq
export DESIGN_NICKNAME = khor_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(KHOR_FLOW)/../rtl/khor_seq.sv
export SDC_FILE = $(KHOR_FLOW)/khor_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# slowest and fastest Liberty of the kit, so that the flow repairs both ends
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KHOR_LIB)/sky130_fd_sc_hd__ss_n40C_1v28.lib
export FAST_LIB_FILES = $(KHOR_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# repair aims past zero, for margin at the slow corner after routing
export SETUP_SLACK_MARGIN = 0.5
export HOLD_SLACK_MARGIN = 0.1

# Sixteen cells after synthesis: the die is sized by hand to hold one met4 and one met5 strap of the stock grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.4

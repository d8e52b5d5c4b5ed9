# sram_seq on sky130hd, ORFS
FLOW_DIR := $(dir $(lastword $(MAKEFILE_LIST)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)..)
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sram_seq
export DESIGN_NICKNAME = sram_seq
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sram_seq.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# timing corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# synthesis
export SYNTH_ARGS = -noabc

# floorplan: the power grid needs one met4 and one met5 strap
export DIE_AREA = 0 0 45 45
export CORE_AREA = 5 5 40 40
export PLACE_DENSITY = 0.5

# CLK must reach the clock gate alone, with no buffer, and the gate must stay at its smallest
# size. The tree that CTS builds at the gate's output is taken out again after it.
export CTS_ARGS = -clk_nets gclk
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/post_cts.tcl
export DONT_USE_CELLS += sky130_fd_sc_hd__dlclkp_2 sky130_fd_sc_hd__dlclkp_4 \
    sky130_fd_sc_hd__sdlclkp_1 sky130_fd_sc_hd__sdlclkp_2 sky130_fd_sc_hd__sdlclkp_4

# PD meets the clock gate's setup only straight from the pin, so only outputs get buffers
export BUFFER_PORTS_ARGS = -outputs -buffer_cell sky130_fd_sc_hd__buf_2

export POST_GLOBAL_PLACE_TCL = $(PROJECT_ROOT)/flow/pd_fanout.tcl

# repair and routing
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05
export OR_SEED = 1

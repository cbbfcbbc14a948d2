# jorldo_cal on sg13g2_stdcell

# paths from this file, because the flow runs in a folder of its own
FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)..)

# Design
# top module of the calibration FSM
export DESIGN_NAME = jorldo_cal
# the macro's kit, with sg13g2_stdcell
export PLATFORM = ihp-sg13g2
# the FSM's one source file
export VERILOG_FILES = $(PROJECT_DIR)/rtl/jorldo_cal.sv
# slang, built into Yosys, elaborates the SystemVerilog by the standard
export SYNTH_HDL_FRONTEND = slang
# clock, port budgets and the 5% derate
export SDC_FILE = $(FLOW_DIR)jorldo_cal.sdc

# Corners
# repair setup at the slow library and hold at the fast one in the same session
export CORNERS = slow fast
# 1.08 V and 125 C, the slowest library of the kit
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
# 1.32 V and -40 C, the fastest library of the kit
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
# repair hold with 0.1 ns to spare, since repair runs on estimated wires and the slack is read on the extraction
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# about 230 cells, but the platform's power ring wants a core of 100 um or more
export DIE_AREA = 0 0 150 150
# 20 um inside the die for the ring
export CORE_AREA = 20 20 130 130

# Clock tree
# the library's fanout limit of 8 binds the tree's leaves too
export CTS_CLUSTER_SIZE = 8
# the root must buffer its run to the leaves for the same limit
export CTS_BUF_DISTANCE = 100

# Finish
# decap cells break rule M1.b next to some cells, so fill with filler cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Machine
# a shared machine, two cores for each job
export NUM_CORES = 2
# fixed placement seed for a repeatable layout
export OR_SEED = 1

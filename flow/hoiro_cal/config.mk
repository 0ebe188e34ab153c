# HOIRO calibration engine on sky130hd

export DESIGN_NAME = hoiro_cal
export DESIGN_NICKNAME = hoiro_cal
export PLATFORM = sky130hd

export HOIRO_HOME := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
export PDK_ROOT ?= /opt/pdk

export VERILOG_FILES ?= $(HOIRO_HOME)/rtl/hoiro_cal.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(HOIRO_HOME)/flow/hoiro_cal/constraint.sdc

# The 62.5 ns period leaves ample slack, so synthesis maps for area
export ABC_AREA = 1

# Keep the RTL's state encoding, so that the state registers of the
# netlist hold the same values as in RTL simulation
export SYNTH_ARGS = -nofsm

# Repair at both ends of the supply and temperature range. At 1.60 V the
# cells are slower at -40 C than at 100 C, so the slow corner is the cold one.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Repair after the tree with port budgets that count from its mean arrival.
# The flow no longer knows SDC_FILE at that step, so the path goes under a name of its own.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(HOIRO_HOME)/flow/hoiro_cal/post_cts.tcl
export HOIRO_SDC = $(SDC_FILE)

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.60

export NUM_CORES ?= 2

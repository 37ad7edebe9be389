FLOW_INPUTS := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_INPUTS)/..)
CELL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = backend
export DESIGN_NICKNAME = backend
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/clock_gate.sv $(PROJECT_ROOT)/rtl/backend.sv
export SDC_FILE = $(FLOW_INPUTS)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.55

# CLOCK TREE
# The tree ahead of the clock gate keeps running with EN low. With clkbuf_16, which CTS
# picks by default, the back end drew 0.22 mW with EN low at the fast corner, against
# 0.13 mW with these.
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8

# REPAIR
# The flow times without the 5 % derate of the final check, so setup is repaired
# to 0.5 ns, about 5 % of the longest path at the slow corner. Hold is repaired to 0.3 ns,
# because the gated clock reaches the flops about 1.4 ns after CLK, against 0.5 ns of
# minimum input delay on the microcontroller's ports, and 0.1 ns left 34 ps after derating.
export HOLD_SLACK_MARGIN = 0.3
export SETUP_SLACK_MARGIN = 0.5
export TNS_END_PERCENT = 100

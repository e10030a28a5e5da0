export DESIGN_NAME = pomtic_ctrl
export PLATFORM = ihp-sg13g2

POMTIC_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
POMTIC_ROOT := $(abspath $(POMTIC_FLOW)/../..)

export VERILOG_FILES = $(POMTIC_ROOT)/rtl/pomtic_ctrl.sv
export SDC_FILE = $(POMTIC_FLOW)/constraint.sdc
# SDC_FILE is unset when POST_CTS_TCL runs
export POMTIC_SDC = $(POMTIC_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
# the clock is 1 MHz, so synthesis maps for area, with ripple-carry adders in place of the flow's Kogge-Stone
export ABC_AREA = 1
export SYNTH_OPERATIONS_ARGS = -extra-map $(POMTIC_FLOW)/lcu_ripple.v
# the ports are timed against 200 ns budgets, so they need no buffer of their own
export DONT_BUFFER_PORTS = 1

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# the core is sized from the synthesised area, and the margins (bottom top left right) are whole tracks of
# tracks.tcl, so the rows start on its grid
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 18.9 18.9 19.2 19.2
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(POMTIC_FLOW)/tracks.tcl

# the port budgets follow the tree, so timing is repaired after it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(POMTIC_FLOW)/post_cts.tcl
# fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
# at 100 the root buffer drove 16 leaf buffers
export CTS_BUF_DISTANCE = 50
# the 1 us clock needs no strong tree, and the inferred buf_8 and buf_16 took two thirds of the buffer area
export CTS_BUF_LIST = sg13g2_buf_2

export FASTROUTE_TCL = $(POMTIC_FLOW)/fastroute.tcl
# fillers without decap cells, since the flow places them after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

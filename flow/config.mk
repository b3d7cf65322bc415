# ---------------------------------------------------------------------------
# config.mk: the logic's design settings for the kit's OpenROAD flow
# ---------------------------------------------------------------------------
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

# ---------------------------------------------------------------- design
export DESIGN_NAME     = nevlock_logic
export DESIGN_NICKNAME = nevlock_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES = $(addprefix $(RTL_DIR)/, reset_synchronizer.sv decision_synchronizer.sv \
                       integral_accumulator.sv dac_driver.sv nevlock_core.sv bit_synchronizer.sv \
                       gray_synchronizer.sv feedback_counter.sv reference_watchdog.sv \
                       register_block.sv duty_search.sv sequencer.sv nevlock_logic.sv)
export SDC_FILE      = $(FLOW_DIR)/nevlock_logic.sdc

# read_slang is built into the kit's Yosys; the default reader fails on SystemVerilog
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1

# ---------------------------------------------------------------- corners
# Every stage loads and repairs against both Liberty corners, not the typical one.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# ---------------------------------------------------------------- floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.50

# fill, without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Two sites of padding each side cut the router's first-pass markers and its
# passes to clear them, which are most of the flow's time.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

# Pins stay on the top and bottom edges. On the left and right edges, a Metal3
# pin at a row's height ended within spacing of the ring's via stack down to the
# Metal1 rail, a marker that detailed routing never cleared.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# The Liberty fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ---------------------------------------------------------------- reports
# The bench reads its own figures from the routed database, so the flow's
# per-stage metrics and its IR-drop run are left out for time.
export SKIP_REPORT_METRICS = 1
export PWR_NETS_VOLTAGES   =
export GND_NETS_VOLTAGES   =

# ---------------------------------------------------------------- routing
# The platform's tracks miss the cell grid and made routing three times as long.
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

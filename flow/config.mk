# tx_control on ihp-sg13g2 at 40 MHz
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = tx_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/tx_sequencer.sv \
                       $(PROJECT_DIR)/rtl/tx_gain_decoder.sv \
                       $(PROJECT_DIR)/rtl/tx_control.sv
export SDC_FILE = $(FLOW_DIR)/tx_control.sdc

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY = 0.5

# Liberty fanout limit of 8 on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Pins go on the top and bottom edges only. On the left and right edges they can land beside the
# via stacks of the power ring at the ends of the rows, and the router then spent about 100 s on
# one spacing violation at the clock pin.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# tracks and global routing
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill, no decap
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

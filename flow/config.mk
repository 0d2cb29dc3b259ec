# OpenROAD flow of the logic on ihp-sg13g2

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = pll_logic
export DESIGN_NICKNAME = pll_logic
export PLATFORM        = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(RTL_DIR)/,pll_logic.sv pll_regs.sv pll_seq.sv pll_band.sv \
                         pll_gain.sv pll_sdm.sv pll_lms.sv pll_lock.sv)
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc

# slow and fast corners, typical for power
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(PLATFORM_DIR)/lib/sg13g2_stdcell_typ_1p20V_25C.lib

# floorplan
export CORE_UTILIZATION = 55
export PLACE_DENSITY    = 0.70

# tracks on the cells' grid
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fanout of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Left to itself the tree builder uses buf_16 throughout, which spends 1.5 mW more than
# buf_8 at the same latency and skew.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4 sg13g2_buf_8

export HOLD_SLACK_MARGIN = 0.05

# Repair to 0.2 ns of setup slack, because the routed wires add delay after the last repair and
# a run through clock-tree synthesis ended at 0.000 ns at slow
export SETUP_SLACK_MARGIN = 0.2

# Decap cells break rule M1.b, so fill with fill cells alone
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1

# The final report skips the supply drop analysis, which no figure reads.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

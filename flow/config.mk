# ORFS configuration of trim_sar on ihp-sg13g2
FLOW_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_SOURCE)../rtl/trim_sar.sv
export SDC_FILE = $(FLOW_SOURCE)trim_sar.sdc
export SYNTH_HDL_FRONTEND = slang

# TIMING CORNERS
# The platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty; the SDC adds the 5% derate.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The platform's power ring needs a core of about 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.5

# CLOCK TREE
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break M1.b, so fill only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export POST_FINAL_REPORT_TCL = $(FLOW_SOURCE)worst_slack.tcl

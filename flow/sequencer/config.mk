# ----------------------------------------------------------------------------
# config.mk    stock-flow settings for the column sequencer
# ----------------------------------------------------------------------------

export DESIGN_NAME        = column_sequencer
export DESIGN_NICKNAME    = column_sequencer
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/column_sequencer.sv
export SDC_FILE           = $(PROJECT_ROOT)/flow/sequencer/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
# The stock flow repairs one corner unless it is given both.

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan, placement and clock tree
# ----------------------------------------------------------------------------

export CORE_UTILIZATION   = 25
export PLACE_DENSITY      = 0.60
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# With the flow's own choice of sg13g2_buf_4 and sg13g2_buf_8 the clock tree
# took about a third of the block's power. On a block this small the weakest
# buffer still meets the slew limit and both corners' slack.
export CTS_BUF_LIST       = sg13g2_buf_1

# ----------------------------------------------------------------------------
# Clock gate
# ----------------------------------------------------------------------------
# Without this define the platform maps OPENROAD_CLKGATE to a plain wire, and
# the sequencer's gated registers would run on every edge.

export VERILOG_DEFINES    = -D OPENROAD_CLKGATE

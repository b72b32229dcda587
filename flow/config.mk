# ----------------------------------------------------------------------------
# config.mk -- stock OpenROAD flow settings for the exponent controller
# ----------------------------------------------------------------------------

export DESIGN_NAME        = expctl
export DESIGN_NICKNAME    = expctl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(KINRANGE_ROOT)/rtl/expctl.sv
export SDC_FILE           = $(KINRANGE_ROOT)/flow/expctl.sdc
export SYNTH_HDL_FRONTEND = slang

# ============================================================================
# Corners
# ============================================================================
# The flow repairs both Liberty corners of the platform, slow at 1.08 V and
# 125 C and fast at 1.32 V and -40 C, the range of the 1.2 V core supply.

export CORNERS            = slow fast
export HOLD_SLACK_MARGIN  = 0.1

# ============================================================================
# Floorplan and placement
# ============================================================================
# Nineteen cells need far less room than the platform's power grid, whose
# TopMetal1 straps want a core about 95 um wide, so the core is drawn at
# that fixed size.

export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 22.5 22.5 117.5 117.5
export PLACE_DENSITY      = 0.60

# ============================================================================
# Clock tree and fill
# ============================================================================
# The Liberty fanout limit of 8 binds the clock tree, so its leaf clusters
# stay at 8. Fill takes no decap cells, which the flow leaves unclean.

export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ============================================================================
# Metal fill
# ============================================================================
# The kit's density rules hold for the block on its own only with the
# platform's fill, as in the stock designs.

export USE_FILL           = 1

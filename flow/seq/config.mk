# Modulator logic in the stock flow

export DESIGN_NAME = ratio_logic
export PLATFORM    = sky130hd

export VERILOG_FILES = $(addprefix $(SEQ_ROOT)/,$(shell sed -e '/^\/\//d' $(SEQ_ROOT)/rtl/logic.f))
export SDC_FILE      = $(SEQ_ROOT)/flow/seq/constraint.sdc

# Repair at both Liberty corners
# flow/seq_flow.sh names the two Liberty files, so that its own timing loads the same ones.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_SLOW_LIB)
export FAST_LIB_FILES = $(SEQ_FAST_LIB)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size the core from the synthesised area
# 40 % leaves room for the clock tree, the repair buffers and the tap cells (the routed block
# ends near 46 %). Spread the cells over the core: at a density of 0.6 a few dense tiles cost the
# detailed router a further pass of two minutes.
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.5

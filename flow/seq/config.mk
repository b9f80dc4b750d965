# Sequencer in the stock flow

export DESIGN_NAME = seq
export PLATFORM    = sky130hd

export VERILOG_FILES = $(SEQ_ROOT)/rtl/seq.sv
export SDC_FILE      = $(SEQ_ROOT)/flow/seq/constraint.sdc

# Repair at both Liberty corners
# flow/seq_flow.sh names the two Liberty files, so that its own timing loads the same ones.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SEQ_SLOW_LIB)
export FAST_LIB_FILES = $(SEQ_FAST_LIB)
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Fix a small core for about 60 cells
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.28 54.4
export PLACE_DENSITY = 0.5

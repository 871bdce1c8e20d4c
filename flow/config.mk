# Wake-up sequencer in the kit's OpenROAD flow

export DESIGN_NAME = yarrin_sequencer
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/yarrin_sequencer.sv
export SDC_FILE      = $(DESIGN_DIR)/yarrin_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# A core under about 50 um a side leaves no room for the platform's TopMetal1 straps (PDN-0185),
# so the utilisation is kept low
export CORE_UTILIZATION = 20
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# The platform's tracks miss the cells' grid of 0.48 um sites and 0.42 um rows
export MAKE_TRACKS   = $(DESIGN_DIR)/tracks.tcl
export FASTROUTE_TCL = $(DESIGN_DIR)/fastroute.tcl

# Timing repair at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells carry Metal1 inside, and the fill goes in after detailed routing has finished, so
# only the plain fillers are used
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

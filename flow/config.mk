FLOW_INPUTS := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = sequencer
export PLATFORM    = sky130hd

export VERILOG_FILES = $(abspath $(FLOW_INPUTS)/../rtl/sequencer.sv)
export SDC_FILE      = $(FLOW_INPUTS)/constraint.sdc
export SEQUENCER_SDC = $(FLOW_INPUTS)/constraint.sdc

# TOOL WORKAROUNDS
export SYNTH_CANONICALIZE_TCL = $(FLOW_INPUTS)/canonicalize.tcl
export LAYER_PARASITICS_FILE  = $(FLOW_INPUTS)/derate.tcl

# SYNTHESIS
# With the kit's full-adder cells and ABC's speed script the path into the product
# register is over 5 ns too long at the slow corner. Booth encoding, adders built from
# gates and the area script, whose mapping follows the Liberty delays, meet it.
export ADDER_MAP_FILE :=
export SYNTH_ARGS = -booth
export ABC_AREA = 1

# CORNERS
# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
# A low density keeps detailed routing short. At 0.60 it started from about 900
# violations and took three CPU minutes.
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.45

# RUN
# Sign-off runs eight jobs at once.
export NUM_CORES = 2
export OR_SEED = 7

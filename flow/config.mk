# Escli shot sequencer on sky130hd

export DESIGN_NAME = escli_sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/escli_sequencer.sv
export SDC_FILE = $(DESIGN_DIR)/escli_sequencer.sdc
export SYNTH_HDL_FRONTEND = slang

# corners
# At 1.60 V the kit's cells are slower cold than hot, so the slow corner is the -40 C view.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The stock power grid needs about 29 um of core for its first met4 and met5 straps.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.5

# detailed router seed
export OR_SEED = 7

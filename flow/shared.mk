include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

# DESIGN
export DESIGN_NAME = sequencer_shared
export DESIGN_NICKNAME = sequencer_shared
export SDC_FILE = $(FLOW_DIR)/constraint_shared.sdc

# FLOORPLAN
# Synthesis gives about 21,500 um2 of cells, so the core is grown to keep the
# sequencer's fill of about 45% before repair.
export DIE_AREA = 0 0 260 260
export CORE_AREA = 20 20 240 240

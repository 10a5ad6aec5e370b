# Etlay hold-fix trial

include $(dir $(lastword $(MAKEFILE_LIST)))config.mk

# trial cell
# The project's trial-hold target gives TRIAL_CELL, the committed Liberty (ADDITIONAL_TYP_LIBS) and the hook
# below. Every other Etlay cell of that Liberty stays dont-use, so that hold repair can choose only between
# the kit's cells and the cell under trial.
ifeq ($(strip $(TRIAL_CELL)),)
$(error trial_hold.mk: TRIAL_CELL must name the Etlay cell under trial)
endif
ifeq ($(strip $(ADDITIONAL_TYP_LIBS)),)
$(error trial_hold.mk: ADDITIONAL_TYP_LIBS must name the committed Etlay Liberty)
endif
ETLAY_LIBERTY_CELLS := $(sort $(shell sed -n 's/^[[:space:]]*cell[[:space:]]*([[:space:]]*"\{0,1\}\(etl_[A-Za-z0-9_]*\)"\{0,1\}[[:space:]]*).*/\1/p' $(ADDITIONAL_TYP_LIBS)))
ifeq ($(filter $(TRIAL_CELL),$(ETLAY_LIBERTY_CELLS)),)
$(error trial_hold.mk: $(TRIAL_CELL) is not a cell of $(ADDITIONAL_TYP_LIBS))
endif
export DONT_USE_CELLS := $(filter-out etl_%,$(DONT_USE_CELLS)) $(filter-out $(TRIAL_CELL),$(ETLAY_LIBERTY_CELLS))

# buffer report at hold repair
export PRE_CTS_TCL          = $(DESIGN_DIR)/trial_hold.tcl
export PRE_GLOBAL_ROUTE_TCL = $(DESIGN_DIR)/trial_hold.tcl

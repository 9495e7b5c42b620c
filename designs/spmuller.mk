# What every spmuller block's ORFS config shares (included by
# designs/<design>/config.mk after it has set DESIGN_NAME and
# SPMULLER_CELLS). Paths are relative to this file, so the flow can be run
# from anywhere; every output goes to the flow's WORK_HOME.
SPMULLER_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

export DESIGN_NICKNAME = $(DESIGN_NAME)
export PLATFORM        = sky130hs

# the structural netlist, read by the flow's own synthesis (which keeps
# every instance: tests/checks/synth.tcl)
export VERILOG_FILES = $(SPMULLER_ROOT)/designs/$(DESIGN_NAME)/$(DESIGN_NAME).v
export SDC_FILE      = $(SPMULLER_ROOT)/designs/$(DESIGN_NAME)/constraint.sdc

# the library as committed (LEF, tt Liberty) and the GDS of the cells used
export ADDITIONAL_LEFS = $(SPMULLER_ROOT)/lib/spmuller.lef
export ADDITIONAL_LIBS = $(SPMULLER_ROOT)/lib/spmuller__tt_025C_1v80.lib
export ADDITIONAL_GDS  = $(foreach c,$(SPMULLER_CELLS),$(SPMULLER_ROOT)/build/$(c)/$(c).gds)

# the library's cells are placed by hand: the synthesis may map nothing to
# them (the statetable cells are black boxes to it, and drcd1_1's V = T | F
# would otherwise be an OR gate to it)
export DONT_USE_CELLS = $(notdir $(wildcard $(SPMULLER_ROOT)/cells/spmuller__*))
# the floorplan step's setup repair runs before the flow applies them
export PRE_FLOORPLAN_TCL = $(SPMULLER_ROOT)/designs/dont_use.tcl

# 25 %: the sky130hs PDN puts met5 straps (15.2 um wide with their offset
# 13.6 um) on the core; at 40 % stage8's core (26.6 um) was too narrow for
# them (PDN-0185)
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# detailed-routing seed (the only random choice of the flow)
export OR_SEED = 1

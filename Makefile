# spmuller: build every view of every cell, and run the whole check.
#   make            all views of all cells into build/, merged LEF build/spmuller.lef
#   make check      the full sign-off check (tests/run.tcl), ends "N passed, N failed"
#   make lef        refresh the committed lib/spmuller.lef from build/
#   make report     regenerate reports/cells.md from the last check
# Parallel across cells: make -j$(nproc)

SHELL   := /bin/bash
CELLS   ?= $(sort $(notdir $(wildcard cells/spmuller__*)))
BUILD   := build
MAGICRC  = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
MAGIC    = magic -dnull -noconsole -rcfile $(MAGICRC)
JOBS    ?= $(shell nproc)

VIEWS := $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).gds)

.PHONY: all check lef report tools clean mag
all: tools $(VIEWS) $(BUILD)/spmuller.lef

tools:
	@tclsh scripts/tools.tcl

# every view of one cell comes from one Magic run over its .mag
define VIEWRULE
$(BUILD)/$(1)/$(1).gds: cells/$(1)/$(1).mag scripts/views.tcl
	@mkdir -p $(BUILD)/$(1)
	@cd $(BUILD)/$(1) && CELL=$(1) BUILD=. $$(MAGIC) $(CURDIR)/scripts/views.tcl > views.log 2>&1 \
	  || { echo "views: cells/$(1)/$(1).mag: Magic failed (see $(BUILD)/$(1)/views.log)" >&2; exit 1; }
	@test -s $$@ || { echo "views: cells/$(1)/$(1).mag: no GDS written (see $(BUILD)/$(1)/views.log)" >&2; exit 1; }
	@echo "views $(1)"
endef
$(foreach c,$(CELLS),$(eval $(call VIEWRULE,$(c))))

$(BUILD)/spmuller.lef: $(VIEWS) scripts/mergelef.tcl
	@tclsh scripts/mergelef.tcl $@ $(foreach c,$(CELLS),$(BUILD)/$(c)/$(c).lef)

lef: $(BUILD)/spmuller.lef
	cp $< lib/spmuller.lef

# regenerate the .mag sources from the drawing scripts (not part of "all":
# the .mag files are the committed layout)
mag:
	@for c in $(CELLS); do (cd cells/$$c && CELL=$$c $(MAGIC) $(CURDIR)/scripts/draw.tcl > /dev/null) || exit 1; echo "drawn $$c"; done

check: all
	@tclsh tests/run.tcl -j $(JOBS) $(CELLS)

report:
	@tclsh scripts/report.tcl

clean:
	rm -rf $(BUILD)

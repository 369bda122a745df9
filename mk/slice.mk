# Slices of the kit's model library (bench/slice.tcl): per section, only the devices the block
# uses, with every parameter they depend on; loaded by the benches instead of the full combined
# library (bench/run.tcl -lib slice, the default; -lib full runs the kit's library).
#   make slices   build/models/<section>.lib.spice for the process corners of spec/corners.tsv,
#                 their mismatch sections (<corner>_mm) and the resistor corners hh and ll
# Generated from the kit at build time, never committed. Each bench rule depends on the slice of
# its section: $(call slice_of,SECTION) (top Makefile).
SLICE_SECTIONS := $(CORNERS) $(addsuffix _mm,$(CORNERS)) hh ll
SLICES         := $(foreach s,$(SLICE_SECTIONS),$(call slice_of,$(s)))
# the kit's library files: a kit that changed remakes the slices
SLICE_KITFILES := $(wildcard $(PDK_ROOT)/$(KIT)/libs.tech/combined/sky130.lib.spice \
                    $(PDK_ROOT)/$(KIT)/libs.tech/combined/continuous/*.spice)

.PHONY: slices
slices: $(SLICES)

$(SLICE_DIR)/%.lib.spice: bench/slice.tcl lib/nabra.tcl $(SLICE_KITFILES)
	tclsh bench/slice.tcl -kit $(KIT) -section $* -out $@

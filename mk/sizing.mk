# mk/sizing.mk -- sizing of nabra_ptat and the Tcl model against ngspice.
# Included by the top Makefile (include mk/*.mk); run from the repository root.
#   make sizing         -> build/sizing/sizes.tsv (device sizes; the CTAT resistor count and the
#                          segment length derived from the kit, sizing/size.tcl)
#   make model-compare  -> build/sizing/compare.tsv (model vs build/sim/sch/results.tsv: the
#                          temperature sweep bench at every temperature of its sweep, and the DC bench)

SIZING_TCLSH    ?= tclsh
SIZING_KIT      ?= sky130A
SIZING_CORNER   ?= tt
SIZING_DIR      := build/sizing
SIZING_SIZES    := $(SIZING_DIR)/sizes.tsv
SIZING_COMPARE  := $(SIZING_DIR)/compare.tsv
SIZING_RESULTS  ?= build/sim/sch/results.tsv
# the ngspice side of the comparison: the temperature sweep bench (22 temperatures; the DC bench
# has only -20, 27 and 85 C)
SIZING_BENCH    ?= tsweep
SIZING_TEMPS    ?= $(shell tclsh lib/corners.tcl temperature_sweep)
SIZING_SCRIPTS  := sizing/size.tcl sizing/model.tcl
SIZING_SPEC     := spec/specification.tsv spec/corners.tsv
# the PDK root comes from the environment (PDK_ROOT); a given SIZING_PDK_ROOT overrides it
SIZING_PDK_ROOT ?=
SIZING_PDK_OPT  := $(if $(SIZING_PDK_ROOT),-pdk_root $(SIZING_PDK_ROOT))
# extra options of size.tcl, e.g. SIZING_ARGS="-ical 0.993" or "-lstep 0.01"
SIZING_ARGS     ?=

.PHONY: sizing model-compare

sizing: $(SIZING_SIZES)

$(SIZING_SIZES): $(SIZING_SCRIPTS) $(SIZING_SPEC)
	@mkdir -p $(SIZING_DIR)
	$(SIZING_TCLSH) sizing/size.tcl -kit $(SIZING_KIT) $(SIZING_PDK_OPT) -corner $(SIZING_CORNER) $(SIZING_ARGS) -out $@ > $(SIZING_DIR)/size.log || { cat $(SIZING_DIR)/size.log; exit 1; }
	@cat $(SIZING_DIR)/size.log

# phony: always compares the current results with the model
model-compare: $(SIZING_RESULTS) $(SIZING_SIZES) sizing/compare.tcl sizing/model.tcl
	$(SIZING_TCLSH) sizing/compare.tcl -results $(SIZING_RESULTS) -sizes $(SIZING_SIZES) -kit $(SIZING_KIT) $(SIZING_PDK_OPT) -corner tt -bench $(SIZING_BENCH) -temps "$(SIZING_TEMPS)" -out $(SIZING_COMPARE)

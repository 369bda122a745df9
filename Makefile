# Nabra: one target per job; products are files under build/.
#   make all    size, netlist, simulate the corners, lay out, sign off, simulate the extracted
#               netlist, print the specification table and the unmet list
#   make test   the tests (what .ci/run calls)
SHELL := /bin/bash
.DELETE_ON_ERROR:
.SUFFIXES:

BUILD   := build
KIT     ?= sky130A
# Corners are named once, as data, in spec/corners.tsv.
CORNERS   := $(shell tclsh lib/corners.tcl process)
TEMPS     := $(shell tclsh lib/corners.tcl temperature)
VSUP_MIN  := $(shell tclsh lib/corners.tcl supply_min)
VSUP_MAX  := $(shell tclsh lib/corners.tcl supply_max)
VSUP_Q    := $(shell tclsh lib/corners.tcl supply_quiescent)
ifeq ($(strip $(CORNERS)),)
$(error spec/corners.tsv gave no process corners)
endif
RESMODELS := kit tc
RAMPS     := ramp1m ramp1u
# ramps end at both ends of the supply range and at the supply of the quiescent row
VFINS     := $(VSUP_MIN) $(VSUP_Q) $(VSUP_MAX)

.PHONY: all netlist sim sim-sch sim-pex test clean
# report (mk/check.mk) holds every figure against the specification and prints the unmet list;
# its prerequisites are the results of both views and of every sign-off step.
all: sizing netlist report model-compare

# ---- netlists (xschem, batch)
XS := $(BUILD)/xschem
SCH_LVS := $(XS)/nabra_ptat.spice
TB_DC   := $(XS)/tb_nabra_ptat_dc.spice
TB_RAMP := $(XS)/tb_nabra_ptat_ramp.spice
SCH_SRC := xschem/nabra_ptat.sch xschem/nabra_ptat.sym xschem/xschemrc
netlist: $(SCH_LVS) $(TB_DC) $(TB_RAMP)
$(SCH_LVS): $(SCH_SRC) xschem/netlist.tcl
	tclsh xschem/netlist.tcl xschem/nabra_ptat.sch $(XS) nabra_ptat.spice lvs
$(XS)/tb_nabra_ptat_%.spice: xschem/tb_nabra_ptat_%.sch $(SCH_SRC) xschem/netlist.tcl
	tclsh xschem/netlist.tcl $< $(XS) tb_nabra_ptat_$*.spice

# ---- simulation: the same benches on the schematic (sch) and the extracted netlist (pex)
PEX_NETLIST := $(BUILD)/pex/nabra_ptat.pex.spice
dut_sch = $(TB_DC)
dut_pex = $(PEX_NETLIST)
BENCH_SRC := bench/run.tcl bench/bench_lib.tcl bench/tcmodel.tcl lib/nabra.tcl spec/pins.tsv
# The slice of the kit's model library for one section (mk/slice.mk, bench/slice.tcl); every
# bench rule depends on the slice of its section.
SLICE_DIR := $(BUILD)/models
slice_of = $(SLICE_DIR)/$(1).lib.spice

# sim_rules VIEW CORNER RESMODEL
define sim_rules
$(BUILD)/sim/$(1)/$(2)_$(3)_dc/results.tsv: $(TB_DC) $(dut_$(1)) bench/dc.control $(BENCH_SRC) $(call slice_of,$(2))
	tclsh bench/run.tcl -view $(1) -corner $(2) -resmodel $(3) -bench dc -out $$(@D) \
	  -tb $(TB_DC) -dut $(dut_$(1)) -temps "$(TEMPS)" -vcomp "$(VSUP_MIN) $(VSUP_MAX)"
$(foreach r,$(RAMPS),$(foreach v,$(VFINS),
$(BUILD)/sim/$(1)/$(2)_$(3)_$(r)_$(v)/results.tsv: $(TB_RAMP) $(dut_$(1)) bench/ramp.control $(BENCH_SRC) $(call slice_of,$(2)) $(BUILD)/sim/$(1)/$(2)_$(3)_dc/results.tsv
	tclsh bench/run.tcl -view $(1) -corner $(2) -resmodel $(3) -bench $(r) -vfin $(v) -out $$(@D) \
	  -tb $(TB_RAMP) -dut $(if $(filter sch,$(1)),$(TB_RAMP),$(dut_$(1))) -temps "$(TEMPS)" \
	  -iref $(BUILD)/sim/$(1)/$(2)_$(3)_dc/results.tsv
))
endef
sim_parts = $(foreach c,$(CORNERS),$(foreach r,$(RESMODELS),$(BUILD)/sim/$(1)/$(c)_$(r)_dc/results.tsv \
  $(foreach b,$(RAMPS),$(foreach v,$(VFINS),$(BUILD)/sim/$(1)/$(c)_$(r)_$(b)_$(v)/results.tsv))))
$(foreach w,sch pex,$(foreach c,$(CORNERS),$(foreach r,$(RESMODELS),$(eval $(call sim_rules,$(w),$(c),$(r))))))

# The result parts of each view; a bench fragment in mk/ adds its run folders' results.tsv with
# SIM_PARTS_sch += ... and SIM_PARTS_pex += ...
SIM_PARTS_sch := $(call sim_parts,sch)
SIM_PARTS_pex := $(call sim_parts,pex)

# ---- the other jobs: one fragment per area (sizing, benches, layout and sign-off, check and
# unmet list)
include $(sort $(wildcard mk/*.mk))

$(BUILD)/sim/%/results.tsv: bench/collect.tcl
	tclsh bench/collect.tcl $@ $(SIM_PARTS_$*)
$(BUILD)/sim/sch/results.tsv: $(SIM_PARTS_sch)
$(BUILD)/sim/pex/results.tsv: $(SIM_PARTS_pex)
sim-sch: $(BUILD)/sim/sch/results.tsv
sim-pex: $(BUILD)/sim/pex/results.tsv
sim: sim-sch sim-pex

# ---- tests
test: all
	tclsh tests/run.tcl

clean:
	rm -rf $(BUILD)

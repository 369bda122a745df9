# mk/railstep.mk -- the rail-step bench of nabra_ptat (bench/railstep.tcl, bench/railstep.control).
#   make railstep   deviation and recovery of the output current after supply steps of +10, -10,
#                   +100 and -100 mV from 3.3 V (1 us edges, each held 200 us) at every corner
#                   and temperature, both resistor models, both views:
#                   build/sim/<view>/<corner>_<resmodel>_railstep/results.tsv
# One ngspice run per view, corner and resistor model (one transient a temperature). The
# recovery is judged against the DC bench's settled current, so each run follows the DC run of
# its view, corner and resistor model. The results join the view's results.tsv (SIM_PARTS_<view>),
# where the check judges the design targets railstep_deviation and railstep_recovery.
RAILSTEP_SRC := bench/railstep.tcl bench/railstep.control bench/bench_lib.tcl bench/tcmodel.tcl lib/nabra.tcl

.PHONY: railstep

# railstep_rules VIEW CORNER RESMODEL (the schematic's DUT is the one in the ramp bench netlist)
define railstep_rules
$(BUILD)/sim/$(1)/$(2)_$(3)_railstep/results.tsv: $(TB_RAMP) $(dut_$(1)) $(RAILSTEP_SRC) $(call slice_of,$(2)) $(BUILD)/sim/$(1)/$(2)_$(3)_dc/results.tsv
	tclsh bench/railstep.tcl -view $(1) -corner $(2) -resmodel $(3) -out $$(@D) -tb $(TB_RAMP) \
	  -dut $(if $(filter sch,$(1)),$(TB_RAMP),$(dut_$(1))) -temps "$(TEMPS)" \
	  -iref $(BUILD)/sim/$(1)/$(2)_$(3)_dc/results.tsv
endef
$(foreach w,sch pex,$(foreach c,$(CORNERS),$(foreach r,$(RESMODELS),$(eval $(call railstep_rules,$(w),$(c),$(r))))))

railstep_parts = $(foreach c,$(CORNERS),$(foreach r,$(RESMODELS),$(BUILD)/sim/$(1)/$(c)_$(r)_railstep/results.tsv))
SIM_PARTS_sch += $(call railstep_parts,sch)
SIM_PARTS_pex += $(call railstep_parts,pex)
railstep: $(call railstep_parts,sch) $(call railstep_parts,pex)

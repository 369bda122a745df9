# Re-arm bench of nabra_ptat (bench/brownout.tcl, bench/brownout.control): slow supply ramps and
# brown-outs, the cases of spec/rearm.tsv, at every corner and both resistor models, on the
# schematic and the extracted netlist; one ngspice run per view, corner and resistor model.
#   make brownout            every run; their results are parts of build/sim/<view>/results.tsv
#                            (SIM_PARTS_<view>), so make all and the check include them
#   make brownout-halfstep   the same runs at half the step limits (maxstep 0.25 us, tmax 25 us)
#                            under build/sim-halfstep/, then the change of every time to re-arm
#                            against the flow's runs (the step check of the decisions log; not in CI)
BROWNOUT_TB  := $(XS)/tb_nabra_ptat_brownout.spice
BROWNOUT_SRC := bench/brownout.tcl bench/brownout.control bench/bench_lib.tcl bench/tcmodel.tcl \
                lib/nabra.tcl signoff/check_lib.tcl spec/rearm.tsv
BROWNOUT_HALF := $(BUILD)/sim-halfstep

.PHONY: brownout brownout-halfstep
netlist: $(BROWNOUT_TB)

# brownout_rules VIEW CORNER RESMODEL OUTROOT EXTRA-OPTIONS
define brownout_rules
$(4)/$(1)/$(2)_$(3)_brownout/results.tsv: $(BROWNOUT_TB) $(dut_$(1)) $(BROWNOUT_SRC) $(call slice_of,$(2)) $(BUILD)/sim/$(1)/$(2)_$(3)_dc/results.tsv
	tclsh bench/brownout.tcl -view $(1) -corner $(2) -resmodel $(3) -out $$(@D) -tb $(BROWNOUT_TB) \
	  -dut $(if $(filter sch,$(1)),$(BROWNOUT_TB),$(dut_$(1))) -iref $(BUILD)/sim/$(1)/$(2)_$(3)_dc/results.tsv $(5)
endef
brownout_parts = $(foreach c,$(CORNERS),$(foreach r,$(RESMODELS),$(2)/$(1)/$(c)_$(r)_brownout/results.tsv))
$(foreach w,sch pex,$(foreach c,$(CORNERS),$(foreach r,$(RESMODELS),\
  $(eval $(call brownout_rules,$(w),$(c),$(r),$(BUILD)/sim,))\
  $(eval $(call brownout_rules,$(w),$(c),$(r),$(BROWNOUT_HALF),-maxstep 2.5e-7 -tmax 2.5e-5)))))

SIM_PARTS_sch += $(call brownout_parts,sch,$(BUILD)/sim)
SIM_PARTS_pex += $(call brownout_parts,pex,$(BUILD)/sim)
brownout: $(call brownout_parts,sch,$(BUILD)/sim) $(call brownout_parts,pex,$(BUILD)/sim)

BROWNOUT_PAIRS = $(foreach w,sch pex,$(foreach p,$(call brownout_parts,$(w),$(BUILD)/sim),$(p) $(subst $(BUILD)/sim/,$(BROWNOUT_HALF)/,$(p))))
brownout-halfstep: $(BROWNOUT_PAIRS)
	tclsh bench/brownout_steps.tcl $(BROWNOUT_PAIRS)

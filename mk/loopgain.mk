# mk/loopgain.mk -- the loop-gain bench of nabra_ptat (bench/loopgain.tcl, bench/loopgain.control).
#   make loopgain   phase margin, gain margin, unity-gain frequency and DC loop gain of the PTAT
#                   regulation loop at every corner, temperature and supply end, both resistor
#                   models, both views: build/sim/<view>/<corner>_<resmodel>_loopgain/results.tsv
# One ngspice run per view, corner and resistor model (all temperatures and both supply ends in
# it). The operating point is held to the DC bench's master current, so each run follows the DC
# run of its view, corner and resistor model. The results join the view's results.tsv
# (SIM_PARTS_<view>), where the check judges the design targets phase_margin and gain_margin.
LOOPGAIN_SRC := bench/loopgain.tcl bench/loopgain.control bench/bench_lib.tcl bench/tcmodel.tcl lib/nabra.tcl

.PHONY: loopgain

# loopgain_rules VIEW CORNER RESMODEL
define loopgain_rules
$(BUILD)/sim/$(1)/$(2)_$(3)_loopgain/results.tsv: $(TB_DC) $(dut_$(1)) $(LOOPGAIN_SRC) $(call slice_of,$(2)) $(BUILD)/sim/$(1)/$(2)_$(3)_dc/results.tsv
	tclsh bench/loopgain.tcl -view $(1) -corner $(2) -resmodel $(3) -out $$(@D) -tb $(TB_DC) -dut $(dut_$(1)) \
	  -temps "$(TEMPS)" -vdds "$(VSUP_MIN) $(VSUP_MAX)" -iref $(BUILD)/sim/$(1)/$(2)_$(3)_dc/results.tsv
endef
$(foreach w,sch pex,$(foreach c,$(CORNERS),$(foreach r,$(RESMODELS),$(eval $(call loopgain_rules,$(w),$(c),$(r))))))

loopgain_parts = $(foreach c,$(CORNERS),$(foreach r,$(RESMODELS),$(BUILD)/sim/$(1)/$(c)_$(r)_loopgain/results.tsv))
SIM_PARTS_sch += $(call loopgain_parts,sch)
SIM_PARTS_pex += $(call loopgain_parts,pex)
loopgain: $(call loopgain_parts,sch) $(call loopgain_parts,pex)

# mk/tsweep.mk -- the temperature sweep bench (bench/tsweep.tcl, bench/tsweep.control).
# Included by the top Makefile after the simulation rules; run from the repository root.
# One run folder per view, corner and resistor model: build/sim/<view>/<corner>_<rm>_tsweep/,
# every temperature of spec/corners.tsv's sweep and reported temperatures batched in one run.
#   process corners (tt ff ss): results.tsv (judged: added to SIM_PARTS_<view>) and
#     reported.tsv (-40 and 125 C, printed and not judged)
#   reported corners (hh ll, the kit's resistor corners with tt MOS): reported.tsv only; in the
#     CI form at the binding temperatures and -40/125 C, in the long form over the whole sweep
# build/sim/<view>/reported.tsv collects every reported.tsv of the view; the check prints it in
# its own section ("reported, not judged").
#   make tsweep        both views, CI form (supply step TSWEEP_VSTEP)
#   make tsweep-full   the long form: the same runs with the 50 mV supply step, in
#                      build/tsweep-full/sim/<view>/..., and the check on them (dc, ramp and
#                      compliance results taken from build/sim)
TSWEEP_XCORNERS := $(shell tclsh lib/corners.tcl process_reported)
# Supply step of the CI form (V): 0.6 V gives 1.8, 2.4, 3.0 and 3.6 V, both ends of the range (the DC
# bench steps 50 mV at -20, 27 and 85 C; the long form uses TSWEEP_VSTEP_FULL, 50 mV). Make does not track a
# changed step: remove build/sim/*/*_tsweep before running with another one.
TSWEEP_VSTEP      ?= 0.6
TSWEEP_VSTEP_FULL ?= 0.05
TSWEEP_SRC := bench/tsweep.tcl bench/tsweep.control bench/bench_lib.tcl bench/tcmodel.tcl lib/nabra.tcl spec/corners.tsv

# tsweep_rules ROOT VIEW CORNER RESMODEL VSTEP ?XTEMPS?: the run of one view, corner and resistor
# model; XTEMPS, when given, are the temperatures of a reported corner (hh, ll) in place of the
# whole sweep: the CI form runs them at the binding temperatures (TEMPS) and the reported ones
# (-40, 125 C) only, the long form over the whole sweep
define tsweep_rules
$(1)/$(2)/$(3)_$(4)_tsweep/$(if $(filter $(3),$(CORNERS)),results.tsv,reported.tsv): $(TB_DC) $(dut_$(2)) $(TSWEEP_SRC)
	tclsh bench/tsweep.tcl -view $(2) -corner $(3) -resmodel $(4) -vstep $(5) -out $$(@D) -tb $(TB_DC) -dut $(dut_$(2))$(if $(6),$(if $(filter $(3),$(CORNERS)),, -temps "$(6)"))
$(if $(filter $(3),$(CORNERS)),$(1)/$(2)/$(3)_$(4)_tsweep/reported.tsv: $(1)/$(2)/$(3)_$(4)_tsweep/results.tsv ;)
endef
tsweep_results  = $(foreach c,$(CORNERS),$(foreach r,$(RESMODELS),$(1)/$(2)/$(c)_$(r)_tsweep/results.tsv))
tsweep_reported = $(foreach c,$(CORNERS) $(TSWEEP_XCORNERS),$(foreach r,$(RESMODELS),$(1)/$(2)/$(c)_$(r)_tsweep/reported.tsv))

$(foreach w,sch pex,$(foreach c,$(CORNERS) $(TSWEEP_XCORNERS),$(foreach r,$(RESMODELS),\
  $(eval $(call tsweep_rules,$(BUILD)/sim,$(w),$(c),$(r),$(TSWEEP_VSTEP),$(TEMPS))))))
SIM_PARTS_sch += $(call tsweep_results,$(BUILD)/sim,sch)
SIM_PARTS_pex += $(call tsweep_results,$(BUILD)/sim,pex)

$(BUILD)/sim/sch/reported.tsv: $(call tsweep_reported,$(BUILD)/sim,sch) bench/collect.tcl
	tclsh bench/collect.tcl $@ $(call tsweep_reported,$(BUILD)/sim,sch)
$(BUILD)/sim/pex/reported.tsv: $(call tsweep_reported,$(BUILD)/sim,pex) bench/collect.tcl
	tclsh bench/collect.tcl $@ $(call tsweep_reported,$(BUILD)/sim,pex)

.PHONY: tsweep tsweep-full
tsweep: $(foreach w,sch pex,$(BUILD)/sim/$(w)/reported.tsv $(call tsweep_results,$(BUILD)/sim,$(w)))

# ---- the long form: 50 mV supply steps; the other benches' results are taken from build/sim
TSF := $(BUILD)/tsweep-full/sim
$(foreach w,sch pex,$(foreach c,$(CORNERS) $(TSWEEP_XCORNERS),$(foreach r,$(RESMODELS),\
  $(eval $(call tsweep_rules,$(TSF),$(w),$(c),$(r),$(TSWEEP_VSTEP_FULL))))))
# results.tsv of a view: build/sim's, its tsweep lines replaced by the long form's
$(TSF)/%/results.tsv: $(BUILD)/sim/%/results.tsv bench/collect.tcl
	awk -F'\t' '$$4 != "tsweep"' $< > $@.other
	tclsh bench/collect.tcl $@ $@.other $(call tsweep_results,$(TSF),$*)
	rm -f $@.other
$(TSF)/sch/results.tsv: $(call tsweep_results,$(TSF),sch)
$(TSF)/pex/results.tsv: $(call tsweep_results,$(TSF),pex)
$(TSF)/sch/reported.tsv: $(call tsweep_reported,$(TSF),sch) bench/collect.tcl
	tclsh bench/collect.tcl $@ $(call tsweep_reported,$(TSF),sch)
$(TSF)/pex/reported.tsv: $(call tsweep_reported,$(TSF),pex) bench/collect.tcl
	tclsh bench/collect.tcl $@ $(call tsweep_reported,$(TSF),pex)
tsweep-full: $(foreach w,sch pex,$(TSF)/$(w)/results.tsv $(TSF)/$(w)/reported.tsv) $(CHECK_SIGNOFF_FILES)
	$(CHECK_TCLSH) signoff/check.tcl -views "sch pex" -results $(TSF) -signoff $(CHECK_SIGNOFF) \
	  -out $(BUILD)/tsweep-full/check -spec $(CHECK_SPEC) -targets $(CHECK_TARGETS) -corners $(CHECK_CORNERS) -met $(CHECK_MET)

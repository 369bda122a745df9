# Monte Carlo bench of the master current and of the distribution tree's eight 20 nA outputs
# (bench/mc.tcl, bench/mc.control, bench/mc_seeds.tsv): the same runs give the design target
# master_mismatch and the specification's mismatch rows (mismatch_20n, stretch_mismatch).
#   CI form (part of make all; its results join each view's build/sim/<view>/results.tsv):
#     mc_samples_ci samples (spec/corners.tsv) at the typical corner and temperature, both ends of
#     the supply range, resistor model kit, on the schematic and on the extracted netlist:
#     build/sim/<view>/<corner>_kit_mc/results.tsv
#   make mc-full   mc_samples_full samples at every corner and temperature, both supply ends, on
#                  both views, resistor models MC_FULL_RESMODELS (kit; "kit tc" runs both):
#                  build/mc-full/<view>/<corner>_<resmodel>/results.tsv, then the summary
#                  bench/mc_summary.tcl (build/mc-full/summary.tsv)
# The kit resistor model is enough for mismatch: the tc copy only restores the resistor's
# temperature coefficients (docs/decisions.md). Each run needs the DC bench of its view, corner
# and resistor model: its no-mismatch current is held to the DC bench's.
MC_SAMPLES_CI   := $(shell tclsh lib/corners.tcl mc_samples_ci)
MC_SAMPLES_FULL := $(shell tclsh lib/corners.tcl mc_samples_full)
MC_PTYP         := $(shell tclsh lib/corners.tcl process_typical)
MC_TTYP         := $(shell tclsh lib/corners.tcl temperature_typical)
MC_FULL_RESMODELS ?= kit
MC_FULL         := $(BUILD)/mc-full
MC_SRC          := bench/mc.tcl bench/mc.control bench/mc_seeds.tsv bench/bench_lib.tcl bench/tcmodel.tcl lib/nabra.tcl
# a run of mc_samples_full samples at three temperatures takes a quarter of an hour or more
MC_FULL_TIMEOUT ?= 14400

.PHONY: mc-full

# mc_rule OUTDIR VIEW CORNER RESMODEL NSAMPLES TEMPS TIMEOUT
define mc_rule
$(1)/results.tsv: $(TB_DC) $(dut_$(2)) $(MC_SRC) $(call slice_of,$(3)_mm) $(BUILD)/sim/$(2)/$(3)_$(4)_dc/results.tsv
	tclsh bench/mc.tcl -view $(2) -corner $(3) -resmodel $(4) -out $(1) -tb $(TB_DC) -dut $(dut_$(2)) \
	  -iref $(BUILD)/sim/$(2)/$(3)_$(4)_dc/results.tsv -nsamples $(5) -temps "$(6)" \
	  -vdds "$(VSUP_MIN) $(VSUP_MAX)" -timeout $(7)
endef

$(foreach w,sch pex,$(eval $(call mc_rule,$(BUILD)/sim/$(w)/$(MC_PTYP)_kit_mc,$(w),$(MC_PTYP),kit,$(MC_SAMPLES_CI),$(MC_TTYP),3600)))
SIM_PARTS_sch += $(BUILD)/sim/sch/$(MC_PTYP)_kit_mc/results.tsv
SIM_PARTS_pex += $(BUILD)/sim/pex/$(MC_PTYP)_kit_mc/results.tsv

MC_FULL_PARTS := $(foreach w,sch pex,$(foreach c,$(CORNERS),$(foreach r,$(MC_FULL_RESMODELS),$(MC_FULL)/$(w)/$(c)_$(r)/results.tsv)))
$(foreach w,sch pex,$(foreach c,$(CORNERS),$(foreach r,$(MC_FULL_RESMODELS),\
  $(eval $(call mc_rule,$(MC_FULL)/$(w)/$(c)_$(r),$(w),$(c),$(r),$(MC_SAMPLES_FULL),$(TEMPS),$(MC_FULL_TIMEOUT))))))

mc-full: $(MC_FULL_PARTS) bench/mc_summary.tcl signoff/check_lib.tcl spec/targets.tsv spec/corners.tsv
	tclsh bench/mc_summary.tcl -out $(MC_FULL)/summary.tsv $(MC_FULL_PARTS)

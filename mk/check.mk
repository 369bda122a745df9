# Specification check and unmet list (signoff/check.tcl, signoff/unmet.tcl).
#   make check   holds every figure against the specification table; fails on a hard failure
#                (exit 2) or when a row of spec/met.txt is FAIL or NOT BUILT (exit 1)
#   make unmet   prints THE UNMET LIST from build/check/table.tsv and spec/scope.tsv
#   make report  both, in that order; the unmet list is printed even when the check fails, and
#                the target then fails with the check's status
CHECK_TCLSH   ?= tclsh
CHECK_VIEWS   ?= sch pex
CHECK_RESULTS ?= build/sim
CHECK_SIGNOFF ?= build/signoff
CHECK_OUT     ?= build/check
CHECK_SPEC    ?= spec/specification.tsv
CHECK_TARGETS ?= spec/targets.tsv
CHECK_CORNERS ?= spec/corners.tsv
CHECK_MET     ?= spec/met.txt
CHECK_SCOPE   ?= spec/scope.tsv
CHECK_ARGS     = -views "$(CHECK_VIEWS)" -results $(CHECK_RESULTS) -signoff $(CHECK_SIGNOFF) \
                 -out $(CHECK_OUT) -spec $(CHECK_SPEC) -targets $(CHECK_TARGETS) -corners $(CHECK_CORNERS) \
                 -met $(CHECK_MET)
# The sign-off results are named here (not globbed) so that a parallel make orders the check
# after every job that writes them.
CHECK_SIGNOFF_FILES ?= $(addprefix $(CHECK_SIGNOFF)/,drc_magic.tsv drc_klayout.tsv lvs.tsv lef.tsv area.tsv ideal.tsv)
CHECK_INPUTS   = signoff/check.tcl signoff/check_lib.tcl signoff/signoff_lib.tcl lib/nabra.tcl spec/pins.tsv $(CHECK_SPEC) $(CHECK_TARGETS) $(CHECK_CORNERS) $(CHECK_MET) spec/rearm.tsv \
                 $(foreach v,$(CHECK_VIEWS),$(CHECK_RESULTS)/$(v)/results.tsv $(CHECK_RESULTS)/$(v)/reported.tsv) \
                 $(CHECK_SIGNOFF_FILES)

.PHONY: check unmet report

check: $(CHECK_INPUTS)
	$(CHECK_TCLSH) signoff/check.tcl $(CHECK_ARGS)

# The table, rewritten whenever an input changes. A missing results file of a required view is
# a prerequisite with no rule here, so make stops on it (the check would fail on it too). When
# the check fails the table is removed, so that a failed check never leaves an up-to-date target.
$(CHECK_OUT)/table.tsv: $(CHECK_INPUTS)
	$(CHECK_TCLSH) signoff/check.tcl $(CHECK_ARGS) || { rm -f $@; exit 1; }

unmet:
	$(CHECK_TCLSH) signoff/unmet.tcl -table $(CHECK_OUT)/table.tsv -spec $(CHECK_SPEC) -targets $(CHECK_TARGETS) -scope $(CHECK_SCOPE)

report: $(CHECK_INPUTS)
	@st=0; $(CHECK_TCLSH) signoff/check.tcl $(CHECK_ARGS) || st=$$?; \
	$(CHECK_TCLSH) signoff/unmet.tcl -table $(CHECK_OUT)/table.tsv -spec $(CHECK_SPEC) -targets $(CHECK_TARGETS) -scope $(CHECK_SCOPE); \
	exit $$st

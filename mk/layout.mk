# Layout and sign-off of nabra_ptat (layout/nabra_ptat.tcl, signoff/*.tcl).
#   make layout    the cell from the schematic netlist: build/layout/nabra_ptat.{mag,gds}
#   make drc       Magic drc(full) and KLayout (kit deck, feol+beol+offgrid) DRC
#   make lvs       Magic extraction + Netgen LVS, the per-segment resistor check and the
#                  port-order check (against the declared order of spec/pins.tsv too)
#   make pex       R+C extraction for the pex view: build/pex/nabra_ptat.pex.spice
#   make lef       views/nabra_ptat.lef (committed), pin check, cell area
#   make ideal     no ideal, controlled or behavioural element inside the block (a design
#                  target of the project): build/signoff/ideal.tsv
#   make signoff   all of the above
# Each gate exits non-zero on a failure (an error count above 0, or a check that could not
# run); the build/signoff/*.tsv it writes hold 'quantity value' lines.
# The layout is built from LAYOUT_SCH, the schematic netlist (device sizes per instance name).
LAYOUT_MAGIC   ?= magic
LAYOUT_TCLSH   ?= tclsh
LAYOUT_SCH     ?= build/xschem/nabra_ptat.spice
LAYOUT_RC       = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR     := build/layout
LAYOUT_GDS     := $(LAYOUT_DIR)/nabra_ptat.gds
LAYOUT_MAG     := $(LAYOUT_DIR)/nabra_ptat.mag
LAYOUT_SO      := build/signoff
LAYOUT_PEX     := build/pex/nabra_ptat.pex.spice
LAYOUT_LEF     := views/nabra_ptat.lef
LAYOUT_LIB     := signoff/signoff_lib.tcl
LAYOUT_KL_THREADS ?= 2
LAYOUT_PINS    := spec/pins.tsv
# Nets left out of the R networks of the pex view (signoff/extract.tcl -ignore): the rails and
# the pnp cells' collector/base rings, whose networks are nearly all of the extracted
# resistors. The run that measured it (commit b37f053, commands and figures in the header of
# signoff/extract.tcl): 7081 R with every net against 72 R without these; DC and 1 us ramp
# bench runs of 6.5 to 9.3 s against 3.9 to 6.2 s; the same IOUT to the six digits the DC
# bench prints. Empty it to extract every net: make pex LAYOUT_PEX_IGNORE=
LAYOUT_PEX_IGNORE ?= VDD VSS Collector Base

.PHONY: layout drc lvs pex lef ideal signoff

layout: $(LAYOUT_GDS)
drc: $(LAYOUT_SO)/drc_magic.tsv $(LAYOUT_SO)/drc_klayout.tsv
lvs: $(LAYOUT_SO)/lvs.tsv
pex: $(LAYOUT_PEX)
lef: $(LAYOUT_SO)/lef.tsv
signoff: drc lvs pex lef ideal

# The Magic script writes the .mag files and the GDS in one run; old cells are removed first
# so that no stale generated cell is picked up.
$(LAYOUT_GDS): layout/nabra_ptat.tcl $(LAYOUT_LIB) $(LAYOUT_SCH)
	@mkdir -p $(LAYOUT_DIR)
	rm -f $(LAYOUT_DIR)/*.mag $(LAYOUT_DIR)/*.gds $(LAYOUT_DIR)/*.ext
	NABRA_NETLIST=$(LAYOUT_SCH) NABRA_OUT=$(LAYOUT_DIR) $(LAYOUT_MAGIC) -dnull -noconsole \
	  -rcfile $(LAYOUT_RC) layout/nabra_ptat.tcl </dev/null >$(LAYOUT_DIR)/layout.log 2>&1 \
	  || { grep -A5 'ERROR' $(LAYOUT_DIR)/layout.log; rm -f $@; exit 1; }
	@test -s $@ && test -s $(LAYOUT_MAG)
$(LAYOUT_MAG): $(LAYOUT_GDS) ;

$(LAYOUT_SO)/drc_magic.tsv: $(LAYOUT_GDS) signoff/drc_magic.tcl $(LAYOUT_LIB)
	$(LAYOUT_TCLSH) signoff/drc_magic.tcl -mag $(LAYOUT_MAG) -tsv $@

$(LAYOUT_SO)/drc_klayout.tsv: $(LAYOUT_GDS) signoff/drc_klayout.tcl $(LAYOUT_LIB)
	$(LAYOUT_TCLSH) signoff/drc_klayout.tcl -gds $(LAYOUT_GDS) -tsv $@ -threads $(LAYOUT_KL_THREADS)

$(LAYOUT_SO)/lvs.tsv: $(LAYOUT_GDS) $(LAYOUT_SCH) $(LAYOUT_PINS) signoff/lvs.tcl $(LAYOUT_LIB)
	$(LAYOUT_TCLSH) signoff/lvs.tcl -mag $(LAYOUT_MAG) -sch $(LAYOUT_SCH) -pins $(LAYOUT_PINS) -tsv $@

$(LAYOUT_PEX): $(LAYOUT_GDS) $(LAYOUT_SCH) $(LAYOUT_PINS) signoff/extract.tcl $(LAYOUT_LIB)
	$(LAYOUT_TCLSH) signoff/extract.tcl -mag $(LAYOUT_MAG) -sch $(LAYOUT_SCH) -pins $(LAYOUT_PINS) -out $@ \
	  -ignore "$(LAYOUT_PEX_IGNORE)"

# lef.tsv is written together with views/nabra_ptat.lef and area.tsv
$(LAYOUT_SO)/lef.tsv: $(LAYOUT_GDS) $(LAYOUT_SCH) $(LAYOUT_PINS) signoff/lef.tcl $(LAYOUT_LIB)
	$(LAYOUT_TCLSH) signoff/lef.tcl -mag $(LAYOUT_MAG) -sch $(LAYOUT_SCH) -pins $(LAYOUT_PINS) -lef $(LAYOUT_LEF) \
	  -tsv $@ -area $(LAYOUT_SO)/area.tsv
$(LAYOUT_SO)/area.tsv $(LAYOUT_LEF): $(LAYOUT_SO)/lef.tsv ;

# ideal.tsv (signoff/ideal.tcl): no ideal source, controlled source, behavioural element or switch
# inside nabra_ptat in the schematic, bench, layout LVS and extracted netlists
ideal: $(LAYOUT_SO)/ideal.tsv
$(LAYOUT_SO)/ideal.tsv: $(LAYOUT_SCH) $(TB_DC) $(LAYOUT_SO)/lvs.tsv $(LAYOUT_PEX) signoff/ideal.tcl $(LAYOUT_LIB)
	$(LAYOUT_TCLSH) signoff/ideal.tcl -sch $(LAYOUT_SCH) -tb $(TB_DC) -lvs build/lvs/nabra_ptat.lvs.spice \
	  -pex $(LAYOUT_PEX) -tsv $@

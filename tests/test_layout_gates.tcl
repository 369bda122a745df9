#!/usr/bin/env tclsh
# Tests of the layout script and of the sign-off gates (signoff/drc_magic.tcl, drc_klayout.tcl,
# lvs.tcl, extract.tcl, lef.tcl). Everything runs on copies under build/tests/layout_gates/:
#   - the real cell, built from the schematic netlist, passes every gate (DRC 0/0, LVS clean,
#     port order, LEF pins, R+C extraction);
#   - planted faults (tests/faults/*.patch on a copy of layout/nabra_ptat.tcl, damaged copies of
#     the netlists and reports) make the right gate fail;
#   - missing, truncated or garbled inputs make the gates fail, never pass or count zero.
# The schematic netlist is build/xschem/nabra_ptat.spice (made by make netlist); without it
# the test fails.


source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $::harness::root tests gate_helpers.tcl]
set root $::harness::root
cd $root
source [file join $root signoff signoff_lib.tcl]

set T [test_folder layout_gates]
set SCH [flow_schematic]
set flow_before [flow_results]

# --- the real cell ------------------------------------------------------------------------------
set R [file join $T real]
set MAG [file join $R out nabra_ptat.mag]
set GDS [file join $R out nabra_ptat.gds]
set LAYNET [file join $R lvs nabra_ptat.lvs.spice]

test real_layout_builds {
    lassign [build_layout [file join $root layout nabra_ptat.tcl] [file join $R out] $SCH] st out
    assert {$st == 0} "layout script failed: [lindex [split $out \n] end]"
    assert {[file size $MAG] > 0 && [file size $GDS] > 0} "no .mag or .gds written"
}
test real_drc_magic_clean {
    lassign [gate drc_magic.tcl -mag $MAG -tsv $R/drc_magic.tsv -work $R/drc_magic] st out
    assert {$st == 0} "gate failed: $out"
    assert {[tsv $R/drc_magic.tsv drc_magic_errors] == 0}
}
test real_drc_klayout_clean {
    lassign [gate drc_klayout.tcl -gds $GDS -tsv $R/drc_klayout.tsv -work $R/drc_klayout] st out
    assert {$st == 0} "gate failed: $out"
    assert {[tsv $R/drc_klayout.tsv drc_klayout_errors] == 0}
    set r [so::parse_lyrdb $R/drc_klayout/nabra_ptat.lyrdb]
    # the full deck (FEOL, BEOL and off-grid groups) declares 236 categories; the gate also
    # requires named categories and log lines of each group (tests/test_drc_gates.tcl)
    assert {[dict get $r categories] == 236} "[dict get $r categories] rule categories, not the full deck's 236"
}
test real_lvs_clean_and_port_order {
    lassign [gate lvs.tcl -mag $MAG -sch $SCH -tsv $R/lvs.tsv -work $R/lvs] st out
    assert {$st == 0} "gate failed: $out"
    assert {[tsv $R/lvs.tsv lvs_errors] == 0}
    assert {[tsv $R/lvs.tsv lvs_port_order_errors] == 0}
    set want [so::declared_ports [file join $::harness::root spec pins.tsv] nabra_ptat]
    assert {[llength $want] == 11} "spec/pins.tsv declares [llength $want] ports of nabra_ptat, not 11"
    assert {[so::subckt_ports $LAYNET nabra_ptat] eq $want} "layout ports not $want"
}
test real_lef_pins {
    lassign [gate lef.tcl -mag $MAG -sch $SCH -lef $R/nabra_ptat.lef -tsv $R/lef.tsv \
                 -area $R/area.tsv -work $R/lef] st out
    assert {$st == 0} "gate failed: $out"
    assert {[tsv $R/lef.tsv lef_pin_errors] == 0}
    assert {[so::lef_pins $R/nabra_ptat.lef nabra_ptat] eq [so::declared_ports [file join $::harness::root spec pins.tsv] nabra_ptat]}
    assert {[tsv $R/area.tsv area_mm2] > 0}
}
test real_pex_netlist {
    lassign [gate extract.tcl -mag $MAG -sch $SCH -out $R/pex/nabra_ptat.pex.spice] st out
    assert {$st == 0} "gate failed: $out"
    assert {[so::subckt_ports $R/pex/nabra_ptat.pex.spice nabra_ptat] eq [so::declared_ports [file join $::harness::root spec pins.tsv] nabra_ptat]}
}

# --- DRC: planted fault -------------------------------------------------------------------------
test drc_fault_diff_spacing_fails {
    set d [file join $T drc_fault]
    set s [patched_script drc_diff_spacing.patch $d]
    lassign [build_layout $s [file join $d out] $SCH] st out
    assert {$st == 0} "patched layout script failed: [lindex [split $out \n] end]"
    set out [must_fail [gate drc_magic.tcl -mag $d/out/nabra_ptat.mag -tsv $d/drc_magic.tsv \
                            -work $d/drc_magic] $d/drc_magic.tsv drc_magic_errors]
    assert {[string match *diff/tap.3* $out]} "the spacing rule is not among the errors"
}

# --- LVS: sizes, ports, a short -------------------------------------------------------------
# the device whose W is scaled: XMA (one unit, no parallel partner) or the first MOS
set net [so::read_subckt $SCH nabra_ptat]
set WDEV ""
foreach n [concat XMA [dict get $net order]] {
    if {[dict exists $net insts $n] && [string match *fet* [dict get $net insts $n model]]} { set WDEV $n; break }
}
test lvs_w_plus_1p25pct_fails {
    set f [write $T/lvs_w/w1p0125.spice [scale_param [read_text $SCH] $WDEV W 1.0125]]
    must_fail [gate lvs.tcl -lay $LAYNET -sch $f -tsv $T/lvs_w/a.tsv -work $T/lvs_w/a] \
        $T/lvs_w/a.tsv lvs_errors
}
test lvs_w_plus_0p5pct_passes {
    set f [write $T/lvs_w/w1p005.spice [scale_param [read_text $SCH] $WDEV W 1.005]]
    lassign [gate lvs.tcl -lay $LAYNET -sch $f -tsv $T/lvs_w/b.tsv -work $T/lvs_w/b] st out
    assert {$st == 0} "a 0.5 % change failed LVS: $out"
    assert {[tsv $T/lvs_w/b.tsv lvs_errors] == 0}
}
test lvs_ports_swapped_in_layout_netlist_fails {
    set f [write $T/lvs_ports/lay_swapped.spice [swap_ports [read_text $LAYNET] nabra_ptat]]
    must_fail [gate lvs.tcl -lay $f -sch $SCH -tsv $T/lvs_ports/a.tsv -work $T/lvs_ports/a] \
        $T/lvs_ports/a.tsv lvs_port_order_errors
    # Netgen alone matches pins by name: the port-order step is what catches it
    assert {[tsv $T/lvs_ports/a.tsv lvs_errors] == 0} "expected Netgen itself to match"
}
test lvs_ports_swapped_in_schematic_fails {
    set f [write $T/lvs_ports/sch_swapped.spice [swap_ports [read_text $SCH] nabra_ptat]]
    must_fail [gate lvs.tcl -lay $LAYNET -sch $f -tsv $T/lvs_ports/b.tsv -work $T/lvs_ports/b] \
        $T/lvs_ports/b.tsv lvs_port_order_errors
}
test lvs_fault_res_short_fails {
    set d [file join $T lvs_short]
    set s [patched_script lvs_res_short.patch $d]
    lassign [build_layout $s [file join $d out] $SCH] st out
    assert {$st == 0} "patched layout script failed: [lindex [split $out \n] end]"
    must_fail [gate lvs.tcl -mag $d/out/nabra_ptat.mag -sch $SCH -tsv $d/lvs.tsv -work $d/lvs] \
        $d/lvs.tsv lvs_errors
}

# --- LVS: missing, truncated, garbled inputs ------------------------------------------------
test lvs_missing_schematic_netlist_fails {
    must_fail [gate lvs.tcl -lay $LAYNET -sch $T/nothing/here.spice -tsv $T/lvs_in/a.tsv \
                   -work $T/lvs_in/a] $T/lvs_in/a.tsv
}
test lvs_missing_layout_netlist_fails {
    must_fail [gate lvs.tcl -lay $T/nothing/here.spice -sch $SCH -tsv $T/lvs_in/b.tsv \
                   -work $T/lvs_in/b] $T/lvs_in/b.tsv
}
test lvs_missing_mag_fails {
    must_fail [gate lvs.tcl -mag $T/nothing/nabra_ptat.mag -sch $SCH -tsv $T/lvs_in/c.tsv \
                   -work $T/lvs_in/c] $T/lvs_in/c.tsv
}
test lvs_truncated_schematic_fails {
    set f [write $T/lvs_in/sch_half.spice [first_half $SCH]]
    must_fail [gate lvs.tcl -lay $LAYNET -sch $f -tsv $T/lvs_in/d.tsv -work $T/lvs_in/d] $T/lvs_in/d.tsv
}
test lvs_truncated_layout_netlist_fails {
    set f [write $T/lvs_in/lay_half.spice [first_half $LAYNET]]
    must_fail [gate lvs.tcl -lay $f -sch $SCH -tsv $T/lvs_in/e.tsv -work $T/lvs_in/e] $T/lvs_in/e.tsv
}
# a stand-in 'netgen' on PATH that writes no report, a garbled one or a truncated one
set fakebin [file join $T fakebin]
fake_tool $fakebin/netgen [string map [list @JSON@ $R/lvs/lvs.json @REP@ $R/lvs/lvs.rep] {#!/usr/bin/env tclsh
# stand-in for netgen in tests/test_layout_gates.tcl: writes a damaged report
set rep [lindex $argv end-1]
set json [file rootname $rep].json
switch -- $env(FAKE_NETGEN) {
    none { }
    garbled {
        set h [open $rep w]; puts $h "zzz garbage"; close $h
        set h [open $json w]; puts $h "\{\[ not json"; close $h
    }
    truncated {
        foreach {src dst} [list @REP@ $rep @JSON@ $json] {
            set h [open $src]; set t [read $h]; close $h
            set h [open $dst w]; puts -nonewline $h [string range $t 0 [expr {[string length $t]/2}]]; close $h
        }
    }
}
exit 0
}]
# local: this stand-in is told which damaged report to write (test_lvs_gates' copies given ones)
proc with_fake_netgen {mode body} {
    uplevel 1 [list with_env [list PATH "$::fakebin:$::env(PATH)" FAKE_NETGEN $mode] $body]
}
foreach mode {none garbled truncated} {
    test lvs_netgen_report_${mode}_fails [string map [list @M@ $mode] {
        with_fake_netgen @M@ {
            must_fail [gate lvs.tcl -lay $LAYNET -sch $SCH -tsv $T/lvs_rep/@M@.tsv \
                           -work $T/lvs_rep/@M@] $T/lvs_rep/@M@.tsv
        }
    }]
}
test lvs_report_parsers_reject_damaged_reports {
    set good $R/lvs/lvs.json
    assert {[dict get [so::parse_netgen_json $good nabra_ptat] errors] == 0}
    expect_fail { so::parse_netgen_json $T/nothing.json nabra_ptat }
    expect_fail { so::parse_netgen_json [write $T/lvs_rep/empty.json ""] nabra_ptat }
    expect_fail { so::parse_netgen_json [write $T/lvs_rep/g.json "\{\[ not json"] nabra_ptat }
    expect_fail { so::parse_netgen_json [write $T/lvs_rep/l.json "\[\]"] nabra_ptat }
    expect_fail { so::parse_netgen_json [write $T/lvs_rep/h.json [first_half $good]] nabra_ptat }
    expect_fail { so::parse_netgen_json $good other_cell }
    expect_fail { so::check_netgen_report [write $T/lvs_rep/h.rep [first_half $R/lvs/lvs.rep]] }
}

# --- DRC: missing inputs ------------------------------------------------------------------------
test drc_magic_missing_mag_fails {
    must_fail [gate drc_magic.tcl -mag $T/nothing/nabra_ptat.mag -tsv $T/drc_in/a.tsv \
                   -work $T/drc_in/a] $T/drc_in/a.tsv
}
test drc_magic_missing_subcell_fails {
    # a copy of the cell with one generated device cell deleted: Magic cannot read it whole
    set d [file join $T drc_in copy]
    file mkdir $d
    foreach f [glob -directory [file join $R out] *.mag] { file copy -force $f $d }
    set kid [lindex [lsort [glob -directory $d sky130_fd_pr__pfet*.mag]] 0]
    file delete $kid
    must_fail [gate drc_magic.tcl -mag $d/nabra_ptat.mag -tsv $T/drc_in/b.tsv -work $T/drc_in/b] \
        $T/drc_in/b.tsv
}
test drc_magic_empty_mag_fails {
    set f [write $T/drc_in/empty/nabra_ptat.mag ""]
    must_fail [gate drc_magic.tcl -mag $f -tsv $T/drc_in/c.tsv -work $T/drc_in/c] $T/drc_in/c.tsv
}
test drc_klayout_missing_gds_fails {
    must_fail [gate drc_klayout.tcl -gds $T/nothing/nabra_ptat.gds -tsv $T/drc_in/d.tsv \
                   -work $T/drc_in/d] $T/drc_in/d.tsv
}

# --- KLayout report parser ----------------------------------------------------------------------
set LYRDB $R/drc_klayout/nabra_ptat.lyrdb
test klayout_lyrdb_empty_fails {
    must_fail [gate drc_klayout.tcl -parse [write $T/kl/empty.lyrdb ""]] $T/kl/none.tsv
}
test klayout_lyrdb_garbled_fails {
    must_fail [gate drc_klayout.tcl -parse [write $T/kl/garbled.lyrdb "<html>not a report</html>\n"]] $T/kl/none.tsv
}
test klayout_lyrdb_truncated_fails {
    must_fail [gate drc_klayout.tcl -parse [write $T/kl/half.lyrdb [first_half $LYRDB]]] $T/kl/none.tsv
}
test klayout_lyrdb_no_category_fails {
    # what the deck writes when no rule group is switched on: clean, and checked nothing
    set f [write $T/kl/nocat.lyrdb "<?xml version=\"1.0\" encoding=\"utf-8\"?>\n<report-database>\n <categories>\n </categories>\n <cells>\n </cells>\n <items>\n </items>\n</report-database>\n"]
    must_fail [gate drc_klayout.tcl -parse $f] $T/kl/none.tsv
}
test klayout_lyrdb_items_counted {
    # two items added to the real (clean) report: counted, and the gate fails on them
    set t [read_text $LYRDB]
    set item "  <item>\n   <tags/>\n   <category>'difftap.3'</category>\n   <cell>nabra_ptat</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>\n   </values>\n  </item>\n"
    regsub {<items>\s*</items>} $t "<items>\n$item$item </items>" t
    set f [write $T/kl/two.lyrdb $t]
    assert {[dict get [so::parse_lyrdb $f] items] == 2}
    lassign [gate drc_klayout.tcl -parse $f] st out
    assert {$st != 0} "the gate passed a report with 2 items"
    # an item whose end tag is lost is unreadable, not 'one item fewer'
    regsub {</item>} $t {} t2
    expect_fail { so::parse_lyrdb [write $T/kl/broken.lyrdb $t2] }
}

# --- LEF ----------------------------------------------------------------------------------------
test lef_missing_pin_fails {
    set t [read_text $R/nabra_ptat.lef]
    assert {[regsub {\n  PIN IOUT\n.*?\n  END IOUT} $t {} t2] == 1} "could not cut PIN IOUT from the LEF copy"
    set f [write $T/lef/nopin.lef $t2]
    must_fail [gate lef.tcl -check 1 -lef $f -sch $SCH -tsv $T/lef/a.tsv -area $T/lef/a_area.tsv] \
        $T/lef/a.tsv lef_pin_errors
}
test lef_missing_file_fails {
    must_fail [gate lef.tcl -check 1 -lef $T/nothing/nabra_ptat.lef -sch $SCH -tsv $T/lef/b.tsv \
                   -area $T/lef/b_area.tsv] $T/lef/b.tsv
}
test lef_truncated_fails {
    set f [write $T/lef/half.lef [first_half $R/nabra_ptat.lef]]
    must_fail [gate lef.tcl -check 1 -lef $f -sch $SCH -tsv $T/lef/c.tsv -area $T/lef/c_area.tsv] \
        $T/lef/c.tsv
}

# --- missing tools -------------------------------------------------------------------------
# PATH holding tclsh only: every gate must fail, and leave no count behind
set nobin [file join $T notools]
file mkdir $nobin
file link -symbolic [file join $nobin tclsh] [auto_execok tclsh]
proc without_tools {body} {
    uplevel 1 [list with_env [list PATH $::nobin] $body]
}
test gates_without_tools_fail {
    without_tools {
        must_fail [gate drc_magic.tcl -mag $MAG -tsv $T/tools/a.tsv -work $T/tools/a] $T/tools/a.tsv
        must_fail [gate drc_klayout.tcl -gds $GDS -tsv $T/tools/b.tsv -work $T/tools/b] $T/tools/b.tsv
        must_fail [gate lvs.tcl -lay $LAYNET -sch $SCH -tsv $T/tools/c.tsv -work $T/tools/c] $T/tools/c.tsv
        must_fail [gate lef.tcl -mag $MAG -sch $SCH -lef $T/tools/d.lef -tsv $T/tools/d.tsv \
                       -area $T/tools/d_area.tsv -work $T/tools/d] $T/tools/d.tsv
        must_fail [gate extract.tcl -mag $MAG -sch $SCH -out $T/tools/e/x.pex.spice] $T/tools/e/x.pex.spice
    }
}

# --- the kit is read, never written -------------------------------------------------------------
test kit_not_written {
    set kitmag [file join $::env(PDK_ROOT) sky130A libs.ref sky130_fd_pr mag]
    set ext [glob -nocomplain -directory $kitmag *.ext *.res.ext *.nodes]
    assert {![llength $ext]} "extraction files in the kit: $ext"
}

test flow_results_untouched {
    set now [flow_results]
    assert {$now eq $::flow_before} "the tests changed files of the flow under build/ or views/"
}

harness_done

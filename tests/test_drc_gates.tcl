#!/usr/bin/env tclsh
# Tests of the two DRC gates (signoff/drc_klayout.tcl, signoff/drc_magic.tcl): that each proves
# it ran whole, and that both fail on a layout with a spacing error. Everything runs on copies
# under build/tests/drc_gates/:
#   - the real cell (built from the schematic netlist) passes both gates, 0 errors; the KLayout
#     gate finds the full deck's categories and section lines, the Magic gate the drc(full) style;
#   - the planted diffusion-spacing fault (tests/faults/drc_diff_spacing.patch on a copy of the
#     layout script) fails both gates: Magic diff/tap.3, KLayout difftap.3;
#   - planted faults in copies of the gate scripts (tests/faults/drc_klayout_feol_off.patch,
#     drc_klayout_beol_off.patch, drc_klayout_offgrid_only.patch, drc_magic_style_misspelled.patch)
#     make the gate fail as "could not run", with no result file;
#   - -parse judges reports: the reports the deck writes with a group off fail, the real one
#     passes, one category fewer or more fails, one named category missing fails;
#   - a KLayout log without a section line or without its closing line fails.
# The schematic netlist is build/xschem/nabra_ptat.spice (made by make netlist); without it
# the test fails.

source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $::harness::root tests gate_helpers.tcl]
set root $::harness::root
cd $root
source [file join $root signoff signoff_lib.tcl]

set T [test_folder drc_gates]
set SCH [flow_schematic]
set flow_before [flow_results]

# --- helpers ------------------------------------------------------------------------------------
# the rule category names a report declares
proc categories {lyrdb} {
    set t [read_text $lyrdb]
    set head [string range $t [string first <categories> $t] [string first <items> $t]]
    set names {}
    foreach {all n} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $head] { lappend names $n }
    return $names
}
# the text of REPORT with the top-level category NAME removed
proc drop_category {text name} {
    set re "\n  <category>\n   <name>[string map {. \\.} $name]</name>.*?\n  </category>"
    if {[regsub $re $text "" text] != 1} { error "category $name not found once in the report" }
    return $text
}

# --- the real cell and the planted spacing fault --------------------------------------------------
set R [file join $T real]
set F [file join $T fault]
test real_and_fault_layouts_build {
    lassign [build_layout [file join $root layout nabra_ptat.tcl] [file join $R out]] st out
    assert {$st == 0} "layout script failed: [lindex [split $out \n] end]"
    set s [patched_copy drc_diff_spacing.patch $F layout/nabra_ptat.tcl]
    lassign [build_layout $s [file join $F out]] st out
    assert {$st == 0} "patched layout script failed: [lindex [split $out \n] end]"
    foreach d [list $R $F] {
        assert {[file size $d/out/nabra_ptat.mag] > 0 && [file size $d/out/nabra_ptat.gds] > 0} "no .mag or .gds in $d/out"
    }
}
# just past the limit of 0 errors, each gate: the real layout (0) passes, the fault (> 0) fails
test drc_magic_real_passes_style_verified {
    set out [must_pass [gate drc_magic.tcl -mag $R/out/nabra_ptat.mag -tsv $R/drc_magic.tsv \
                            -work $R/drc_magic] $R/drc_magic.tsv drc_magic_errors]
    assert {[string match "*style in use: drc(full), verified*" $out]} "the gate did not say it verified drc(full)"
}
test drc_klayout_real_passes_full_deck {
    set out [must_pass [gate drc_klayout.tcl -gds $R/out/nabra_ptat.gds -tsv $R/drc_klayout.tsv \
                            -work $R/drc_klayout] $R/drc_klayout.tsv drc_klayout_errors]
    assert {[llength [categories $R/drc_klayout/nabra_ptat.lyrdb]] == 236} "not the 236 categories of the full deck"
    set log [read_text $R/drc_klayout/klayout.log]
    foreach {line k} {{FEOL section} 2 {BEOL section} 1 {OFFGRID-ANGLES section} 1} {
        assert {[regexp -all -line "^$line\$" $log] == $k} "'$line' not $k times in the log"
    }
}
test drc_magic_fault_diff_spacing_fails {
    set out [must_fail [gate drc_magic.tcl -mag $F/out/nabra_ptat.mag -tsv $F/drc_magic.tsv \
                            -work $F/drc_magic] $F/drc_magic.tsv drc_magic_errors]
    assert {[string match *diff/tap.3* $out]} "the spacing rule diff/tap.3 is not among the errors"
    say "errors: [tsv $F/drc_magic.tsv drc_magic_errors]; [lsearch -inline [split $out \n] *diff/tap.3*]"
}
test drc_klayout_fault_diff_spacing_fails {
    set out [must_fail [gate drc_klayout.tcl -gds $F/out/nabra_ptat.gds -tsv $F/drc_klayout.tsv \
                            -work $F/drc_klayout] $F/drc_klayout.tsv drc_klayout_errors]
    assert {[regexp -line {^\s*[0-9]+\tdifftap\.3$} $out]} "the spacing rule difftap.3 is not among the errors"
    set pc [dict get [so::parse_lyrdb $F/drc_klayout/nabra_ptat.lyrdb] percat]
    assert {[dict keys $pc] eq {difftap.3}} "errors in other categories too: $pc"
    say "errors: [tsv $F/drc_klayout.tsv drc_klayout_errors], all difftap.3"
}

# --- the gate scripts with a planted fault ----------------------------------------------------------
foreach {case patch} {feol_off drc_klayout_feol_off.patch beol_off drc_klayout_beol_off.patch
                      offgrid_only drc_klayout_offgrid_only.patch} {
    test drc_klayout_${case}_fails [string map [list @C@ $case @P@ $patch] {
        set d [file join $T gate_@C@]
        set g [patched_copy @P@ $d signoff/drc_klayout.tcl]
        set out [must_fail [gate $g -gds $R/out/nabra_ptat.gds -tsv $d/drc_klayout.tsv \
                                -work $d/drc_klayout] $d/drc_klayout.tsv]
        assert {[string match "*could not run*the whole deck did not run*" $out]} "failed for another reason"
        assert {[file size $d/drc_klayout/nabra_ptat.lyrdb] > 0} "the deck wrote no report"
    }]
}
test drc_magic_style_misspelled_fails {
    set d [file join $T gate_style]
    set g [patched_copy drc_magic_style_misspelled.patch $d signoff/drc_magic.tcl]
    set out [must_fail [gate $g -mag $R/out/nabra_ptat.mag -tsv $d/drc_magic.tsv -work $d/drc_magic] \
                 $d/drc_magic.tsv]
    assert {[string match "*could not run*style in use is 'drc(fast)'*" $out]} "failed for another reason"
}

# --- a KLayout log that does not show the whole deck ---------------------------------------------
# a stand-in 'klayout' on PATH: runs the real one and drops the log lines matching FAKE_KLAYOUT_DROP
set fakebin [file join $T fakebin]
fake_tool $fakebin/klayout [string map [list @REAL@ [auto_execok klayout]] {#!/bin/sh
# stand-in for klayout in tests/test_drc_gates.tcl: the real one, one line of its log dropped
'@REAL@' "$@" 2>&1 | grep -v -x -e "$FAKE_KLAYOUT_DROP"
exit 0
}]
foreach {case drop} {beol_line {BEOL section} release_line {release .*}} {
    test drc_klayout_log_without_${case}_fails [string map [list @C@ $case @D@ $drop] {
        with_env [list PATH "$fakebin:$::env(PATH)" FAKE_KLAYOUT_DROP {@D@}] {
            set d [file join $T log_@C@]
            set out [must_fail [gate drc_klayout.tcl -gds $R/out/nabra_ptat.gds -tsv $d/drc_klayout.tsv \
                                    -work $d/drc_klayout] $d/drc_klayout.tsv]
            # the report itself is the full one: only the log tells
            assert {[llength [categories $d/drc_klayout/nabra_ptat.lyrdb]] == 236} "the report is not the full one"
            assert {[string match "*the whole deck did not run*" $out]} "failed for another reason"
        }
    }]
}
test drc_klayout_garbled_gds_fails {
    set g [write $T/garbled/nabra_ptat.gds [string range [read_text $R/out/nabra_ptat.gds] 0 1999]]
    set out [must_fail [gate drc_klayout.tcl -gds $g -tsv $T/garbled/drc_klayout.tsv \
                            -work $T/garbled/drc_klayout] $T/garbled/drc_klayout.tsv]
}

# --- -parse: the same requirement on a report ---------------------------------------------------
set LYRDB $R/drc_klayout/nabra_ptat.lyrdb
test klayout_parse_full_report_passes {
    lassign [gate drc_klayout.tcl -parse $LYRDB] st out
    assert {$st == 0} "the gate failed the real report: [verdict $out]"
    say "gate exit 0: [verdict $out]"
}
# the reports the deck itself wrote with a group off (the planted gate runs above)
foreach {case dir} {feol_removed gate_feol_off beol_removed gate_beol_off offgrid_only gate_offgrid_only} {
    test klayout_parse_${case}_fails [string map [list @D@ $dir] {
        set f $T/@D@/drc_klayout/nabra_ptat.lyrdb
        set out [must_fail [gate drc_klayout.tcl -parse $f] $T/none.tsv]
        assert {[string match "*the whole deck did not run*" $out]} "failed for another reason"
    }]
}
test klayout_parse_offgrid_removed_fails {
    set t [read_text $LYRDB]
    foreach c [categories $LYRDB] {
        if {[regexp {_(OFFGRID|angle)$} $c]} { set t [drop_category $t $c] }
    }
    set f [write $T/parse/no_offgrid.lyrdb $t]
    assert {[llength [categories $f]] == 161}
    set out [must_fail [gate drc_klayout.tcl -parse $f] $T/none.tsv]
}
# just past the exact count, each side; and one named category gone while the count is right
test klayout_parse_one_category_fewer_fails {
    # m2.5 is none of the named categories: only the count catches it
    set f [write $T/parse/fewer.lyrdb [drop_category [read_text $LYRDB] m2.5]]
    assert {[llength [categories $f]] == 235}
    set out [must_fail [gate drc_klayout.tcl -parse $f] $T/none.tsv]
    assert {[string match "*235 rule categories*236*" $out]} "failed for another reason"
}
test klayout_parse_one_category_more_fails {
    set extra "  <category>\n   <name>extra.1</name>\n   <description>extra.1 : not a rule of the deck</description>\n   <categories>\n   </categories>\n  </category>\n"
    set t [read_text $LYRDB]
    assert {[regsub {<categories>\n} $t "<categories>\n$extra" t] == 1}
    set f [write $T/parse/more.lyrdb $t]
    assert {[llength [categories $f]] == 237}
    set out [must_fail [gate drc_klayout.tcl -parse $f] $T/none.tsv]
    assert {[string match "*237 rule categories*236*" $out]} "failed for another reason"
}
test klayout_parse_named_category_renamed_fails {
    # m1.1 renamed: still 236 categories, the named metal-1 width rule is gone
    set t [read_text $LYRDB]
    assert {[regsub {<name>m1\.1</name>} $t {<name>m1.1x</name>} t] == 1}
    set f [write $T/parse/renamed.lyrdb $t]
    assert {[llength [categories $f]] == 236}
    set out [must_fail [gate drc_klayout.tcl -parse $f] $T/none.tsv]
    assert {[string match "*BEOL m1.1*" $out]} "failed for another reason"
}
test klayout_parse_one_item_fails {
    # just past 0 errors on a full report: one item
    set item "  <item>\n   <tags/>\n   <category>'difftap.3'</category>\n   <cell>nabra_ptat</cell>\n   <visited>false</visited>\n   <multiplicity>1</multiplicity>\n   <values>\n    <value>edge-pair: (0,0;1,0)/(0,1;1,1)</value>\n   </values>\n  </item>\n"
    set t [read_text $LYRDB]
    assert {[regsub {<items>\s*</items>} $t "<items>\n$item </items>" t] == 1}
    set f [write $T/parse/one.lyrdb $t]
    lassign [gate drc_klayout.tcl -parse $f] st out
    assert {$st == 1} "the gate did not fail on one item: [verdict $out]"
    assert {[string match "drc_klayout: 1 items in 236 categories*" [verdict $out]]} "not judged as one item: [verdict $out]"
    say "gate exit $st: [verdict $out]"
}

test flow_results_untouched {
    assert {[flow_results] eq $::flow_before} "the tests changed files of the flow under build/"
}

harness_done

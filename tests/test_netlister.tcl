#!/usr/bin/env tclsh
# Tests of the netlister's judgement (xschem/netlist.tcl, proc netlist_problems, and the script
# around it). Everything runs under build/tests/netlister/:
#   - the flow's netlists and xschem logs are judged usable, and the script netlists the real
#     schematic and benches;
#   - an error word on any line of the log fails (line 3, a later line, each word xschem uses);
#   - 'IS MISSING' in the netlist, a '.subckt nabra_ptat' left open while another subcircuit's
#     '.ends' is there, an LVS netlist of another cell, a bench netlist cut before '.end' fail;
#   - a stand-in xschem on PATH that writes a good netlist and a log with an error on line 3
#     makes the script exit non-zero; the same stand-in with a clean log passes;
#   - tests/faults/missing_symbol.patch (a symbol that does not exist) makes the real xschem run
#     fail the script.
# Needs the flow's netlists (make netlist); without them the test fails.
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $::harness::root tests gate_helpers.tcl]
set root $::harness::root
cd $root
source [file join $root xschem netlist.tcl]
set T [test_folder netlister]
set XS [file join $root build xschem]
foreach f {nabra_ptat.spice tb_nabra_ptat_dc.spice tb_nabra_ptat_ramp.spice} {
    if {![file exists [file join $XS $f]] || ![file exists [file join $XS $f.xschem.log]]} {
        puts "FAIL flow_netlists_present: build/xschem/$f or its log not made (make netlist)"
        exit 1
    }
}

proc real {f} { return [read_text [file join $::XS $f]] }
set LOG [real nabra_ptat.spice.xschem.log]
set LVS [real nabra_ptat.spice]
set TB [real tb_nabra_ptat_dc.spice]
# TEXT with LINE inserted so that it becomes line N
proc insert_line {text n line} {
    set l [split $text \n]
    return [join [linsert $l [expr {$n - 1}] $line] \n]
}
# the judgement must find a problem; its verdict is printed
proc must_reject {log text cell kind} {
    set bad [netlist_problems $log $text $cell $kind]
    if {![llength $bad]} { error "judged usable" }
    foreach b $bad { say "netlist_problems: $b" }
    return $bad
}

# --- the real netlists --------------------------------------------------------------------------
test real_netlists_are_usable {
    foreach {f cell kind} {nabra_ptat.spice nabra_ptat lvs tb_nabra_ptat_dc.spice tb_nabra_ptat_dc tb
                           tb_nabra_ptat_ramp.spice tb_nabra_ptat_ramp tb} {
        set bad [netlist_problems [real $f.xschem.log] [real $f] $cell $kind]
        assert {![llength $bad]} "$f: [join $bad {; }]"
    }
}
test real_schematics_netlist {
    foreach {sch lvs} {nabra_ptat lvs tb_nabra_ptat_dc "" tb_nabra_ptat_ramp ""} {
        lassign [run_cmd tclsh [file join $root xschem netlist.tcl] [file join $root xschem $sch.sch] \
                     [file join $T real] $sch.spice {*}$lvs] st out
        assert {$st == 0} "$sch: $out"
    }
    assert {[read_text [file join $T real nabra_ptat.spice]] eq $LVS} "the LVS netlist differs from the flow's"
}

# --- errors in the log --------------------------------------------------------------------------
test log_error_on_line_3_fails {
    set log [insert_line $LOG 3 "Error: Net shorted: N1 - N2"]
    assert {[lindex [split $log \n] 2] eq "Error: Net shorted: N1 - N2"}
    set bad [must_reject $log $LVS nabra_ptat lvs]
    assert {[string match "xschem log line 3: *" [lindex $bad 0]]} "not reported at line 3"
}
test log_error_on_a_later_line_fails {
    must_reject "$LOG\n-----------/work/x.sch\nError: overlapped instance found: l99(lab_pin.sym) -> l1\n" $LVS nabra_ptat lvs
}
test log_error_words_of_xschem_fail {
    # lines as xschem 3.4.7 prints them (seen in its output, or in its program's strings)
    foreach line {
        {l_s_d(): Symbol not found: sky130_fd_pr/nosuch.sym}
        {ERROR: rentrant bbox() call}
        {--ERROR--}
        {EOF reached, malformed {...} string input, missing close brace}
        {load_schematic(): unable to open file: /x/none.sch, ffname=/x/none.sch}
        {Error: undriven node: xxx}
        {syntax error in x}
        {descend_symbol: not found: x.sym}
        {Tcl_AppInit() err 3: xschem.tcl not found, you are probably missing XSCHEM_SHAREDIR}
        {l_s_d(): systemlib/missing.sym missing, I give up}
    } {
        set bad [netlist_problems [insert_line $LOG 5 $line] $LVS nabra_ptat lvs]
        if {![llength $bad]} { error "log line '$line' judged usable" }
        say "netlist_problems: [lindex $bad 0]"
    }
}

# --- the netlist ----------------------------------------------------------------------------------
test is_missing_in_netlist_fails {
    must_reject $LOG [insert_line $LVS 4 "*  MC -  nfet_g5v0d10v5_nokit  IS MISSING !!!!"] nabra_ptat lvs
}
test block_left_open_with_another_ends_fails {
    # '.subckt nabra_ptat' cut, then another subcircuit closed after it
    set i [string first "XMS1" $LVS]
    set t "[string range $LVS 0 [expr {$i - 1}]].subckt other a b\nR1 a b 1k\n.ends\n"
    must_reject $LOG $t nabra_ptat lvs
    # and the other way round: another subcircuit closed first, then the block cut
    set t ".subckt other a b\nR1 a b 1k\n.ends\n[string range $LVS 0 [expr {$i - 1}]]"
    must_reject $LOG $t nabra_ptat lvs
}
test lvs_netlist_of_another_cell_fails {
    must_reject $LOG [string map {".subckt nabra_ptat " ".subckt other_cell "} $LVS] nabra_ptat lvs
}
test lvs_netlist_with_a_card_after_ends_fails {
    must_reject $LOG "$LVS\nXM99 a b c d sky130_fd_pr__pfet_g5v0d10v5 L=1\n" nabra_ptat lvs
}
test bench_cut_before_end_fails {
    set t [string range $TB 0 [expr {[string last ".end" $TB] - 1}]]
    assert {[string match "*.ends*" $t]} "cut too far"
    must_reject $LOG $t tb_nabra_ptat_dc tb
}
test bench_with_open_subckt_fails {
    # ends with .end, but the DUT block lost its .ends
    set i [string last "\n.ends" $TB]
    set t "[string range $TB 0 $i][string range $TB [expr {$i + 6}] end]"
    must_reject $LOG $t tb_nabra_ptat_dc tb
}

# --- the script, with a stand-in xschem on PATH --------------------------------------------------
# The stand-in writes the flow's good LVS netlist to OUTDIR/NAME and prints LOGFILE.
proc standin {dir logfile} {
    fake_tool [file join $dir xschem] [string map [list @NET@ [file join $::XS nabra_ptat.spice] @LOG@ $logfile] {#!/bin/sh
# stand-in for xschem in tests/test_netlister.tcl: writes a good netlist and a given log
out=""; name=""
while [ $# -gt 0 ]; do
  case "$1" in
    -o) out="$2"; shift;;
    -N) name="$2"; shift;;
  esac
  shift
done
cp '@NET@' "$out/$name"
cat '@LOG@'
exit 0
}]]
}
proc run_with_standin {dir} {
    with_env [list PATH "$dir:$::env(PATH)"] {
        run_cmd tclsh [file join $::root xschem netlist.tcl] [file join $::root xschem nabra_ptat.sch] \
            [file join $dir out] nabra_ptat.spice lvs
    }
}
test standin_xschem_clean_log_passes {
    set d [file join $T standin_clean]
    standin $d [write [file join $d log.txt] $LOG]
    lassign [run_with_standin $d] st out
    assert {$st == 0} "the stand-in with a clean log failed: $out"
}
test standin_xschem_error_on_log_line_3_fails {
    set d [file join $T standin_error]
    standin $d [write [file join $d log.txt] [insert_line $LOG 3 "Error: Net shorted: N1 - N2"]]
    lassign [run_with_standin $d] st out
    assert {$st != 0} "netlist.tcl exited 0: $out"
    assert {[file exists [file join $d out nabra_ptat.spice]]} "the stand-in wrote no netlist"
    foreach l [split [string trim $out] \n] { if {![string match "child process*" $l]} { say "netlist.tcl exit $st: $l" } }
}

# --- a planted fault in the schematic, through the real xschem -----------------------------------
test missing_symbol_patch_fails {
    set c [file join $T missing]
    patched_copy missing_symbol.patch $c xschem/nabra_ptat.sch xschem/nabra_ptat.sym xschem/xschemrc \
        xschem/netlist.tcl lib/nabra.tcl
    lassign [run_cmd tclsh [file join $c xschem netlist.tcl] [file join $c xschem nabra_ptat.sch] \
                 [file join $c out] nabra_ptat.spice lvs] st out
    assert {$st != 0} "netlist.tcl exited 0 on a missing symbol: $out"
    foreach l [split [string trim $out] \n] { if {![string match "child process*" $l]} { say "netlist.tcl exit $st: $l" } }
}

harness_done

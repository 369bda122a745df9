#!/usr/bin/env tclsh
# Tests of the ideal-element gate (signoff/ideal.tcl). Everything runs on copies under
# build/tests/ideal/:
#   - the flow's four netlists of nabra_ptat (schematic, bench, layout LVS, extracted) pass (0);
#   - tests/faults/ideal_isource.patch (an ideal current source in the schematic), netlisted with
#     xschem/netlist.tcl, fails;
#   - planted netlist copies, one ideal element each while the rest stays clean: one card of each
#     letter V I B E F G H S W, an '_ideal' model, one in a subcircuit the block calls, each
#     netlist read in turn; all fail with 'ideal_elements 1';
#   - sources outside the block (the bench's supply and load, an uncalled subcircuit), comment
#     lines and continuation lines do not count or confuse it;
#   - a missing, empty, cut or garbled netlist makes the gate fail and leave no result file.
# Needs the flow's netlists (make netlist lvs pex); without them the test fails.
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $::harness::root tests gate_helpers.tcl]
set root $::harness::root
cd $root
set T [test_folder ideal]

set REAL [dict create -sch build/xschem/nabra_ptat.spice -tb build/xschem/tb_nabra_ptat_dc.spice \
              -lvs build/lvs/nabra_ptat.lvs.spice -pex build/pex/nabra_ptat.pex.spice]
dict for {k f} $REAL {
    if {![file exists [file join $root $f]]} {
        puts "FAIL flow_netlists_present: $f not made (make netlist lvs pex)"
        exit 1
    }
}

# gate, must_fail, must_pass: local, in place of the shared ones (four netlists a run, an exact count)
# runs the gate on the real netlists, with the ones given in ARGS replaced; result in TSV
proc gate {tsv args} {
    set o [dict merge $::REAL $args]
    return [run_cmd tclsh [file join $::root signoff ideal.tcl] {*}$o -tsv $tsv]
}
proc count {tsv} {
    set t [read_text $tsv]
    if {![regexp {^ideal_elements\t([0-9]+)\n$} $t -> n]} { error "$tsv: not one 'ideal_elements N' line: '$t'" }
    return $n
}
# The gate must fail. With N, it must count N ideal elements; without, it could not run and must
# leave no result file (one is planted beforehand so that its removal is seen).
proc must_fail {tsv result {n ""}} {
    lassign $result st out
    if {$st == 0} { error "the gate passed: [lindex [split [string trim $out] \n] end]" }
    foreach l [split [string trim $out] \n] {
        if {[string match "ideal: *:*: *" $l] || [string match "ideal: ERROR*" $l]} { say $l }
    }
    say "gate exit $st: [verdict $out]"
    if {$n eq ""} {
        if {[file exists $tsv]} { error "the gate left $tsv behind after failing to run" }
    } elseif {[count $tsv] != $n} {
        error "ideal_elements is [count $tsv], want $n"
    }
    return $out
}
proc must_pass {tsv result} {
    lassign $result st out
    if {$st != 0} { error "the gate failed (exit $st): [string trim $out]" }
    if {[count $tsv] != 0} { error "ideal_elements is [count $tsv], want 0" }
}
# TEXT with the lines LINES inserted just before the '.ends' of '.subckt CELL'
proc plant {text cell lines} {
    set out {}; set in 0; set done 0
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$cell\\s" $l]} { set in 1 }
        if {$in && [regexp -nocase {^\.ends} $l]} { lappend out {*}$lines; set in 0; set done 1 }
        lappend out $l
    }
    if {!$done} { error "no '.subckt $cell ... .ends' to plant into" }
    return [join $out \n]
}
proc real {k} { return [read_text [file join $::root [dict get $::REAL $k]]] }
# the line number of the one line of FILE that is exactly LINE
proc line_of {file line} {
    set i [lsearch -all -exact [split [read_text $file] \n] $line]
    if {[llength $i] != 1} { error "'$line' is [llength $i] times in $file, want once" }
    return [expr {[lindex $i 0] + 1}]
}
# the subcircuits that TEXT defines and that '.subckt CELL' calls (its X cards): {name ports} each
proc called_subckts {text cell} {
    set defs {}; set calls {}; set in ""
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $l -> name rest]} {
            set in $name
            dict set defs $name [lsearch -all -inline -not -glob $rest *=*]
        } elseif {[regexp -nocase {^\.ends} $l]} {
            set in ""
        } elseif {$in eq $cell && [string match -nocase x* $l]} {
            set w [lsearch -all -inline -not -glob [lrange $l 1 end] *=*]
            lappend calls [lindex $w end]
        }
    }
    set out {}
    foreach name [lsort -unique $calls] {
        if {[dict exists $defs $name]} { lappend out [list $name [dict get $defs $name]] }
    }
    return $out
}

# --- the real netlists --------------------------------------------------------------------------
test real_netlists_have_no_ideal_element {
    lassign [gate $T/real.tsv] st out
    assert {$st == 0} "gate failed: $out"
    assert {[count $T/real.tsv] == 0}
    # and it did read all four
    assert {[regexp -all {: ideal elements in nabra_ptat: 0} $out] == 4} "not four netlists read: $out"
}

# --- a planted fault in the schematic, through the netlister ------------------------------------
test schematic_with_ideal_isource_fails {
    # a copy of the schematic folder and its netlister: the copy's xschemrc puts the copy's
    # folder on the symbol path, so the bench picks up the patched block
    set c [file join $T patched]
    patched_copy ideal_isource.patch $c xschem/nabra_ptat.sch xschem/nabra_ptat.sym \
        xschem/tb_nabra_ptat_dc.sch xschem/xschemrc xschem/netlist.tcl lib/nabra.tcl
    set nl [file join $c xschem netlist.tcl]
    lassign [run_cmd tclsh $nl [file join $c xschem nabra_ptat.sch] [file join $c out] nabra_ptat.spice lvs] st out
    assert {$st == 0} "netlisting the patched schematic failed: $out"
    lassign [run_cmd tclsh $nl [file join $c xschem tb_nabra_ptat_dc.sch] [file join $c out] tb_nabra_ptat_dc.spice] st out
    assert {$st == 0} "netlisting the patched bench failed: $out"
    assert {[regexp -line {^IKICK VDD E 5n$} [read_text [file join $c out nabra_ptat.spice]]]} "the source did not reach the netlist"
    assert {[regexp -line {^IKICK VDD E 5n$} [read_text [file join $c out tb_nabra_ptat_dc.spice]]]} "the source did not reach the bench netlist"
    # the schematic netlist and the block as simulated both hold it
    must_fail $T/patched.tsv [gate $T/patched.tsv -sch [file join $c out nabra_ptat.spice] \
                                  -tb [file join $c out tb_nabra_ptat_dc.spice]] 2
}

# --- one planted card of each kind, alone -------------------------------------------------------
set cards {
    V {VPLANT E VSS 0.7}
    I {IPLANT VDD E 5n}
    B {BPLANT E VSS I=1n*V(O)}
    E {EPLANT E VSS O VSS 1}
    F {FPLANT E VSS VSENSE 1}
    G {GPLANT E VSS O VSS 1u}
    H {HPLANT E VSS VSENSE 1k}
    S {SPLANT E VSS X VSS swmod}
    W {WPLANT E VSS VSENSE swmod}
    v {vplant e vss dc 0.7}
    g {gplant e vss o vss 1u}
}
foreach {letter card} $cards {
    set kind [expr {[string is upper $letter] ? "" : "_lower_case"}]
    test "planted_${letter}${kind}_card_in_block_fails" [string map [list @C@ $card @L@ $letter] {
        set f [write $T/cards/@L@.spice [plant [real -sch] nabra_ptat [list {@C@}]]]
        set n [line_of $f {@C@}]
        set out [must_fail $T/cards/@L@.tsv [gate $T/cards/@L@.tsv -sch $f] 1]
        assert {[regexp -nocase "@L@.spice:$n: \[a-z\]plant in nabra_ptat: \[a-z -\]+ \\(@L@ element\\)" $out]} "finding not reported with its file and line $n"
    }]
}
test planted_ideal_model_x_instance_fails {
    set f [write $T/model/x.spice [plant [real -sch] nabra_ptat {{XOTA E O VSS VDD ota_ideal}}]]
    must_fail $T/model/x.tsv [gate $T/model/x.tsv -sch $f] 1
}
test planted_ideal_model_in_extracted_netlist_fails {
    set f [write $T/model/pex.spice [plant [real -pex] nabra_ptat {{M99 O E VSS VSS NMOS_IDEAL w=4 l=4}}]]
    must_fail $T/model/pex.tsv [gate $T/model/pex.tsv -pex $f] 1
}
test planted_ideal_model_on_continuation_line_fails {
    set f [write $T/model/cont.spice [plant [real -sch] nabra_ptat {{XOTA E O} {+ VSS VDD ota_ideal gain=1e6}}]]
    must_fail $T/model/cont.tsv [gate $T/model/cont.tsv -sch $f] 1
}
test planted_source_in_called_subcircuit_fails {
    # the layout LVS netlist calls the kit-device cells it defines (their names are made by the
    # layout generator); the resistor segment's cell, found by reading the netlist, gets a source
    # across its two ends
    set t [real -lvs]
    set sub [lsearch -inline -glob [called_subckts $t nabra_ptat] {sky130_fd_pr__res_xhigh_po_0p35*}]
    assert {$sub ne ""} "nabra_ptat calls no resistor cell that the LVS netlist defines"
    lassign $sub cell ports
    assert {[llength $ports] >= 2} "the resistor cell $cell has fewer than two ports: $ports"
    say "planted in the called subcircuit $cell, across its ports [lrange $ports 0 1]"
    set f [write $T/sub/lvs.spice [plant $t $cell [list "V1 [lindex $ports 0] [lindex $ports 1] 0"]]]
    set out [must_fail $T/sub/lvs.tsv [gate $T/sub/lvs.tsv -lvs $f] 1]
    assert {[string match "*lvs.spice:*: V1 in nabra_ptat/*$cell*(V element)*" $out]} "the finding does not name the called subcircuit $cell"
}
test planted_ideal_model_two_levels_down_fails {
    set t [plant [real -lvs] nabra_ptat {{XW1 VDD VSS wrap1}}]
    append t "\n.subckt wrap1 a b\nXW2 a b wrap2\n.ends\n.subckt wrap2 a b\nXD a b diode_ideal\n.ends\n"
    set f [write $T/sub/deep.spice $t]
    must_fail $T/sub/deep.tsv [gate $T/sub/deep.tsv -lvs $f] 1
}
test planted_source_in_bench_block_fails {
    # the block as simulated: the subcircuit inside the bench netlist
    set f [write $T/tb/in.spice [plant [real -tb] nabra_ptat {{VKICK X VSS 0}}]]
    must_fail $T/tb/in.tsv [gate $T/tb/in.tsv -tb $f] 1
}

# --- what must not count ------------------------------------------------------------------------
test sources_outside_the_block_do_not_count {
    # the bench's own VDD and VOUT are there already; add more at top level and an uncalled
    # subcircuit full of them
    set t [real -tb]
    assert {[regexp -line {^VDD vdd GND} $t] && [regexp -line {^VOUT iout GND} $t]} "bench supply not in the bench netlist"
    regsub -line {^\.end$} $t "VEXTRA x 0 1\nBEXTRA y 0 V=2*V(x)\n.subckt helper a b\nVH a b 1\nXH a b cell_ideal\n.ends\n.end" t
    set f [write $T/outside/tb.spice $t]
    must_pass $T/outside/tb.tsv [gate $T/outside/tb.tsv -tb $f]
}
test comments_and_continuations_do_not_confuse_it {
    set lines {
        {* VFAKE E VSS 1 a comment that looks like a source}
        {*XFAKE E O VSS ota_ideal}
        {XM9 N9 O VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=10 W=4 $ VDD E 1 trailing comment}
        {+ nf=1 m=1}
        {+ mult=1 ; I1 a b 1n}
        {XM10 N9}
        {+ O VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=10 W=4}
        {}
    }
    set f [write $T/noise/sch.spice [plant [real -sch] nabra_ptat $lines]]
    must_pass $T/noise/sch.tsv [gate $T/noise/sch.tsv -sch $f]
}

# --- inputs that cannot be judged ---------------------------------------------------------------
proc stale {tsv} { write $tsv "ideal_elements\t0\n"; return $tsv }
test missing_netlist_fails {
    must_fail $T/in/a.tsv [gate [stale $T/in/a.tsv] -pex $T/nothing/here.spice]
}
test empty_netlist_fails {
    must_fail $T/in/b.tsv [gate [stale $T/in/b.tsv] -lvs [write $T/in/empty.spice ""]]
}
test netlist_cut_before_ends_fails {
    set t [real -sch]
    set f [write $T/in/cut.spice [string range $t 0 [expr {[string first "XMS1" $t] + 10}]]]
    must_fail $T/in/c.tsv [gate [stale $T/in/c.tsv] -sch $f]
}
test netlist_without_the_block_fails {
    regsub -all {nabra_ptat} [real -pex] {other_cell} t
    must_fail $T/in/d.tsv [gate [stale $T/in/d.tsv] -pex [write $T/in/other.spice $t]]
}
test block_with_no_element_fails {
    must_fail $T/in/e.tsv [gate [stale $T/in/e.tsv] -sch [write $T/in/hollow.spice ".subckt nabra_ptat VDD VSS IOUT\n.ends\n"]]
}
test garbled_netlist_fails {
    # an '.ends' with nothing open, and a continuation with nothing to continue
    must_fail $T/in/f.tsv [gate [stale $T/in/f.tsv] -sch [write $T/in/ends.spice ".ends\n[real -sch]"]]
    must_fail $T/in/g.tsv [gate [stale $T/in/g.tsv] -sch [write $T/in/plus.spice "+ V1 a b 1\n[real -sch]"]]
}
test include_inside_block_fails {
    set f [write $T/in/inc.spice [plant [real -sch] nabra_ptat {{.include hidden.spice}}]]
    must_fail $T/in/h.tsv [gate [stale $T/in/h.tsv] -sch $f]
}
test unknown_option_fails {
    lassign [run_cmd tclsh [file join $root signoff ideal.tcl] -netlist x] st out
    assert {$st != 0} "an unknown option passed"
    say "gate exit $st: [string trim $out]"
}

harness_done

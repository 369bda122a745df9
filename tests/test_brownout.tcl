#!/usr/bin/env tclsh
# Tests of the re-arm bench (bench/brownout.tcl, bench/brownout.control) and of the design target
# rearm_time in the check (check::read_rearm, check::rearm_lines in signoff/check_lib.tcl).
# Check cases: planted records, judged with the check's procs and with signoff/check.tcl on a
# planted folder. Bench cases: stand-in DUTs of tests/cases/brownout/ whose output current is a
# known piecewise-linear waveform, run through the real runner with the short case list
# tests/cases/brownout/rearm_short.tsv; two planted faults of the runner (tests/faults/) must make
# it report 'nan'. Everything runs on copies under build/tests/brownout/.
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
source [file join $harness::root signoff check_lib.tcl]
set R $harness::root
set W [file join $R build tests brownout]
file delete -force $W
file mkdir $W
set C [file join $R tests cases brownout]

proc slurp {f} { return [nabra::slurp $f] }
proc spit {f t} { nabra::spit $f $t }

# ---- the check on planted records ----------------------------------------------------------------

set spec_rearm [check::read_rearm [file join $R spec rearm.tsv]]
set cond [check::conditions [check::read_corners [file join $R spec corners.tsv]]]
dict set cond rearm $spec_rearm
set targets [check::read_spec [file join $R spec targets.tsv] {target}]
set row [check::spec_row $targets rearm_time]
set IDC 1e-07

proc rec {view corner rm bench q temp value} {
    return [list $view $corner $rm $bench $q [expr {double($temp)}] 3.3 [check::value $value] planted]
}
# A complete passing set of VIEW: every case of spec/rearm.tsv at every corner, temperature and
# resistor model back in 50 us, at the DC current before and after, with the DC current at 3.3 V.
proc passing {{view sch}} {
    set out {}
    foreach c [dict get $::cond procs] {
        foreach rm {kit tc} {
            foreach t [dict get $::spec_rearm temps] {
                lappend out [rec $view $c $rm dc imaster $t $::IDC]
                foreach k [dict get $::spec_rearm cases] {
                    set b [dict get $k bench]
                    lappend out [rec $view $c $rm $b trearm $t 5e-05] [rec $view $c $rm $b ifinal $t $::IDC]
                    if {[dict get $k kind] eq "dip"} { lappend out [rec $view $c $rm $b ibefore $t $::IDC] }
                }
            }
        }
    }
    return $out
}
# RECS with the value of one record (view corner rm bench quantity temp) set to VALUE; exactly one
# record must match.
proc with {recs view corner rm bench q temp value} {
    set hit 0; set out {}
    foreach r $recs {
        if {[lrange $r 0 4] eq [list $view $corner $rm $bench $q] && [lindex $r 5] == $temp} {
            lset r 7 [check::value $value]; incr hit
        }
        lappend out $r
    }
    if {$hit != 1} { error "with: $hit records match $view $corner $rm $bench $q $temp" }
    return $out
}
proc without {recs pattern} {
    set out {}; set hit 0
    foreach r $recs { if {[string match $pattern [join [lrange $r 0 5] " "]]} { incr hit } else { lappend out $r } }
    if {!$hit} { error "without: nothing matches '$pattern'" }
    return $out
}
# The rearm_time lines of VIEW for RECS; returns the verdict line (resistor model all) and prints
# the gate's lines under the case.
proc judge {recs {view sch} {show 1}} {
    set lines [check::rearm_lines $::row $recs $view $::cond]
    set v ""
    foreach l $lines {
        if {$show} { say "rearm_time $view [dict get $l resmodel]: [dict get $l status] [dict get $l figure] us at [dict get $l worst]; [dict get $l note]" }
        if {[dict get $l resmodel] eq "all"} { set v $l }
    }
    return $v
}

test "rearm cases of spec/rearm.tsv: 2 slow ramps and 6 brown-outs at -20 and 27 C, 3.3 V, band 10 %" {
    set names {}
    foreach k [dict get $::spec_rearm cases] { lappend names [dict get $k bench] }
    assert {$names eq {ramp10m ramp100m dip1v2_20u dip1v2_2000u dip0v8_20u dip0v8_2000u dip0v3_20u dip0v3_2000u}} "cases $names"
    assert {[dict get $::spec_rearm temps] eq {-20 27} && [dict get $::spec_rearm supply] == 3.3 && [dict get $::spec_rearm band] == 0.1} "conditions"
    assert {[dict get $::row max] == 200 && [dict get $::row unit] eq "us"} "limit [dict get $::row max] [dict get $::row unit]"
}
test "rearm_time: the complete passing set (50 us everywhere) -> PASS, 50 us" {
    set v [judge [passing] sch 0]
    assert {[dict get $v status] eq "PASS" && [dict get $v figure] eq "50"} "[dict get $v status] [dict get $v figure]"
}
test "rearm_time: 200 us (at the limit) -> PASS; 200.2 us (just past) -> FAIL" {
    set v [judge [with [passing] sch ss tc dip0v8_2000u trearm -20 2e-04] sch 0]
    assert {[dict get $v status] eq "PASS" && [dict get $v figure] eq "200"} "200 us: [dict get $v status] [dict get $v figure]"
    set v [judge [with [passing] sch ss tc dip0v8_2000u trearm -20 2.002e-04]]
    assert {[dict get $v status] eq "FAIL" && [dict get $v figure] eq "200.2"} "200.2 us: [dict get $v status] [dict get $v figure]"
    assert {[dict get $v worst] eq "tc:dip0v8_2000u:ss/-20C/3.3V"} "worst [dict get $v worst]"
}
test "rearm_time: one case past the limit, every other passing -> FAIL naming that case" {
    set v [judge [with [passing] sch ff kit ramp100m trearm 27 2.5e-04]]
    assert {[dict get $v status] eq "FAIL" && [dict get $v worst] eq "kit:ramp100m:ff/27C/3.3V"} "[dict get $v status] at [dict get $v worst]"
}
test "rearm_time: greatest of {120 us, 30 us} in both orders -> 120 us at the 120 us case" {
    set a [with [passing] sch tt kit dip1v2_20u trearm 27 1.2e-04]
    set a [with $a sch ss kit dip0v3_20u trearm -20 3e-05]
    foreach recs [list $a [lreverse $a]] {
        set v [judge $recs sch 0]
        assert {[dict get $v figure] eq "120" && [dict get $v worst] eq "kit:dip1v2_20u:tt/27C/3.3V"} "[dict get $v figure] at [dict get $v worst]"
    }
}
test "rearm_time: never back (inf) -> FAIL, figure inf" {
    set v [judge [with [passing] sch tt kit dip1v2_20u trearm -20 inf]]
    assert {[dict get $v status] eq "FAIL" && [string tolower [dict get $v figure]] eq "inf"} "[dict get $v status] [dict get $v figure]"
}
test "rearm_time: unmeasured (nan) -> FAIL" {
    set lines [check::rearm_lines $::row [with [passing] sch tt tc ramp10m trearm 27 nan] sch $::cond]
    set l [lindex $lines 1]
    say "rearm_time sch tc: [dict get $l status]; [dict get $l note]"
    assert {[dict get $l status] eq "FAIL" && [string match "*unmeasured (nan) at trearm ramp10m:tt/27C/3.3V*" [dict get $l note]]} "[dict get $l status]: [dict get $l note]"
    assert {[dict get [lindex $lines end] status] eq "FAIL"} "verdict [dict get [lindex $lines end] status]"
}
test "rearm_time: a negative time -> FAIL" {
    set v [judge [with [passing] sch tt kit dip0v3_20u trearm 27 -1e-06]]
    assert {[dict get $v status] eq "FAIL"} [dict get $v status]
}
test "rearm_time: a missing case (dip0v8_20u at ff/27C, kit) -> FAIL, named" {
    set recs [without [passing] "sch ff kit dip0v8_20u * 27.0"]
    set l [lindex [check::rearm_lines $::row $recs sch $::cond] 0]
    say "rearm_time sch kit: [dict get $l status]; [dict get $l note]"
    assert {[dict get $l status] eq "FAIL" && [string match "*missing trearm dip0v8_20u:ff/27C/3.3V*" [dict get $l note]]} [dict get $l note]
}
test "rearm_time: a missing corner (every ss record) -> FAIL" {
    set v [judge [without [passing] "sch ss *"]]
    assert {[dict get $v status] eq "FAIL"} [dict get $v status]
}
test "rearm_time: a missing temperature (every -20 C record) -> FAIL" {
    set v [judge [without [passing] "sch * * * * -20.0"]]
    assert {[dict get $v status] eq "FAIL"} [dict get $v status]
}
test "rearm_time: a missing quantity (ibefore of one brown-out) -> FAIL" {
    set v [judge [without [passing] "sch tt tc dip0v3_2000u ibefore 27.0"]]
    assert {[dict get $v status] eq "FAIL"} [dict get $v status]
}
test "rearm_time: one resistor model without data -> NOT BUILT, not a pass" {
    set v [judge [without [passing] "sch * tc *"]]
    assert {[dict get $v status] eq "NOT BUILT"} [dict get $v status]
}
test "rearm_time: a view without data -> NOT BUILT, not a pass" {
    set v [judge [passing sch] pex]
    assert {[dict get $v status] eq "NOT BUILT"} [dict get $v status]
}
test "rearm_time: state check, final current at 50 % of the DC current with a finite time -> FAIL" {
    # the bench would print inf here; the check holds the final current to the DC current itself
    set v [judge [with [passing] sch tt kit dip0v8_2000u ifinal 27 5e-08]]
    assert {[dict get $v status] eq "FAIL"} "verdict [dict get $v status]"
    set l [lindex [check::rearm_lines $::row [with [passing] sch tt kit dip0v8_2000u ifinal 27 5e-08] sch $::cond] 0]
    assert {[dict get $l status] eq "FAIL" && [string match "*dip0v8_2000u:tt/27C/3.3V ends at 50 % of the DC current*" [dict get $l note]]} [dict get $l note]
}
test "rearm_time: state band edges: final 90 % and 110 % -> PASS; 89.9 % and 110.1 % -> FAIL" {
    foreach {val want} {9e-08 PASS 1.1e-07 PASS 8.99e-08 FAIL 1.101e-07 FAIL} {
        set v [judge [with [passing] sch ff tc ramp10m ifinal -20 $val] sch [expr {$want eq "FAIL"}]]
        assert {[dict get $v status] eq $want} "final $val A: [dict get $v status], want $want"
    }
}
test "rearm_time: state before the dip at 0 (a block that was not running) -> FAIL" {
    set l [lindex [check::rearm_lines $::row [with [passing] sch ss kit dip1v2_2000u ibefore 27 0] sch $::cond] 0]
    say "rearm_time sch kit: [dict get $l status]; [dict get $l note]"
    assert {[dict get $l status] eq "FAIL" && [string match "*starts the dip at 0 % of the DC current*" [dict get $l note]]} [dict get $l note]
}
test "rearm_time: no DC current at 3.3 V to judge the state against -> FAIL" {
    set v [judge [without [passing] "sch tt kit dc imaster 27.0"]]
    assert {[dict get $v status] eq "FAIL" && [string match "*no DC current*" [dict get [lindex [check::rearm_lines $::row [without [passing] "sch tt kit dc imaster 27.0"] sch $::cond] 0] note]]} [dict get $v status]
}
test "rearm_time: a case given twice -> error (never a silent pick)" {
    set recs [passing]
    lappend recs [rec sch tt kit dip0v3_20u trearm 27 1e-05]
    expect_fail { check::rearm_lines $::row $recs sch $::cond } "*given twice*"
}
test "evaluate_targets without the re-arm cases -> error" {
    set c $::cond
    dict unset c rearm
    expect_fail { check::evaluate_targets $::targets $c {sch} [passing] {} } "*re-arm cases*"
}

# ---- spec/rearm.tsv garbled -> the reader fails ----------------------------------------------------
set rf [slurp [file join $R spec rearm.tsv]]
foreach {name from to pattern} {
    "an item missing"          "edge\t1\tus\t"  DROPLINE         "*item 'edge' missing*"
    "a unit changed"           "edge\t1\tus"   "edge\t1\tms"    "*unit of 'edge'*"
    "a value not a number"     "1.2 0.8 0.3"   "1.2 0,8 0.3"    "*not a number*"
    "a dip not below the rail" "1.2 0.8 0.3"   "1.2 0.8 3.3"    "*not below the supply*"
    "a field missing"          "\t-20 27\tC"   "\t-20 27"       "*fields*"
} {
    test "spec/rearm.tsv with $name -> the reader fails" [list apply {{rf from to pattern name} {
        set f [file join $::W rearm_[string map {" " _} $name].tsv]
        set n [string first $from $rf]
        if {$n < 0} { error "the edit did not apply" }
        if {$to eq "DROPLINE"} {
            spit $f [string replace $rf $n [string first \n $rf $n] ""]
        } else {
            spit $f [string replace $rf $n [expr {$n + [string length $from] - 1}] $to]
        }
        set msg [expect_fail { check::read_rearm $f } $pattern]
        say "read_rearm: $msg"
    }} $rf $from $to $pattern $name]
}
test "spec/rearm.tsv missing -> the reader fails" {
    expect_fail { check::read_rearm [file join $::W none.tsv] } "*missing*"
}

# ---- signoff/check.tcl end to end on a planted folder --------------------------------------------
# The check's passing set (tests/cases/check/pass) with the re-arm records and the DC current at
# 3.3 V of both views added.
proc plant_check {name edit} {
    set d [file join $::W check $name]
    file delete -force $d
    file mkdir $d
    set base [file join $::R tests cases check pass]
    file copy [file join $base sim] [file join $d sim]
    file copy [file join $base signoff] [file join $d signoff]
    foreach view {sch pex} {
        set lines {}
        foreach r [passing $view] {
            lassign $r v c m b q t vdd val
            lappend lines [join [list $v $c $m $b $q [format %g $t] 3.3 [check::fmt $val]] \t]
        }
        set f [file join $d sim $view results.tsv]
        spit $f "[slurp $f][join $lines \n]\n"
    }
    if {$edit ne ""} {
        set f [file join $d sim sch results.tsv]
        lassign $edit from to
        set t [slurp $f]
        set n [string first $from $t]
        if {$n < 0} { error "plant_check $name: '$from' not found" }
        spit $f [string replace $t $n [expr {$n + [string length $from] - 1}] $to]
    }
    spit [file join $d met.txt] ""
    lassign [run_cmd tclsh [file join $::R signoff check.tcl] -results [file join $d sim] -signoff [file join $d signoff] \
        -out [file join $d out] -met [file join $d met.txt]] st out
    set lines {}
    foreach l [split $out \n] { if {[string match "rearm_time*" $l] || [string match "*note:*re-arm*" $l]} { lappend lines $l } }
    return [list $st $out $lines]
}
test "check.tcl: the planted passing set with every re-arm case -> rearm_time PASS on both views" {
    lassign [plant_check pass {}] st out lines
    assert {$st == 0} "exit $st: $out"
    set n 0
    foreach l $lines { if {[regexp {^rearm_time\s+(sch|pex)\s+all\s+.*\sPASS$} $l]} { incr n } }
    assert {$n == 2} "rearm_time verdicts: [join $lines { | }]"
}
test "check.tcl: one re-arm time garbled ('5e-05x') -> hard failure (exit 2)" {
    lassign [plant_check garbled [list "dip0v3_20u\ttrearm\t27\t3.3\t5e-05" "dip0v3_20u\ttrearm\t27\t3.3\t5e-05x"]] st out lines
    say [lindex [split $out \n] 0]
    assert {$st == 2 && [string match "*not a number*" $out]} "exit $st: $out"
}
test "check.tcl: one re-arm line cut to 7 fields -> hard failure (exit 2)" {
    lassign [plant_check cut [list "dip0v3_20u\ttrearm\t27\t3.3\t5e-05" "dip0v3_20u\ttrearm\t27\t5e-05"]] st out lines
    say [lindex [split $out \n] 0]
    assert {$st == 2} "exit $st"
}
test "check.tcl: a time to re-arm of nan -> hard failure (exit 2) and rearm_time FAIL" {
    lassign [plant_check nan [list "dip0v3_20u\ttrearm\t27\t3.3\t5e-05" "dip0v3_20u\ttrearm\t27\t3.3\tnan"]] st out lines
    foreach l $lines { say $l }
    assert {$st == 2} "exit $st"
    assert {[llength [lsearch -all -regexp $lines {^rearm_time\s+sch\s+all\s.*FAIL$}]] == 1} "no FAIL verdict"
}
test "check.tcl: a garbled spec/rearm.tsv -> hard failure (exit 2)" {
    set d [file join $::W check badrearm]
    lassign [plant_check badrearm_base {}] st out lines
    set src [file join $::W check badrearm_base]
    spit [file join $src rearm.tsv] [string map [list "dip_hold\t20 2000\tus" "dip_hold\t20 2000\tparsecs"] [slurp [file join $::R spec rearm.tsv]]]
    lassign [run_cmd tclsh [file join $::R signoff check.tcl] -results [file join $src sim] -signoff [file join $src signoff] \
        -out [file join $src out2] -met [file join $src met.txt] -rearm [file join $src rearm.tsv]] st out
    say [lindex [split $out \n] 0]
    assert {$st == 2 && [string match "*dip_hold*" $out]} "exit $st: $out"
}

# ---- the bench on stand-in DUTs whose output waveform is known -------------------------------------
set TB [file join $R build xschem tb_nabra_ptat_brownout.spice]
# Runs bench/brownout.tcl (of ROOT) on the stand-in NAME with the short case list; returns a dict
# bench,quantity -> value.
proc standin {name {root ""}} {
    if {$root eq ""} { set root $::R }
    set out [file join $::W run $name]
    lassign [run_cmd tclsh [file join $root bench brownout.tcl] -view sch -corner tt -resmodel kit -out $out \
        -tb $::TB -dut [file join $::C standin_[lindex [split $name _] 0].spice] -iref [file join $::C dc_ref.tsv] \
        -rearm [file join $::C rearm_short.tsv] -lead 1e-4 -tail 3e-4 \
        -lib [file join $::R build models tt.lib.spice]] st msg
    if {$st} { error "bench failed: $msg" }
    set d {}
    foreach l [split [string trim [slurp [file join $out results.tsv]]] \n] {
        lassign [split $l \t] v c m b q t vdd val
        dict set d $b,$q $val
    }
    return $d
}
test "bench netlist of the re-arm bench exists" {
    nabra::need_file $::TB "re-arm bench netlist"
}
test "stand-in that recovers: times to re-arm 130 us (brown-out) and 153 us (0.1 ms ramp), as drawn" {
    set d [standin recover]
    foreach {k want} {dip0v3_20u,trearm 130e-6 ramp0v1m,trearm 153e-6} {
        set v [dict get $d $k]
        say "$k = $v s, drawn [format %g $want] s"
        assert {[string is double -strict $v] && abs($v - $want) < 0.5e-6} "$k = $v, want $want"
    }
    foreach k {dip0v3_20u,ifinal dip0v3_20u,ibefore ramp0v1m,ifinal} {
        assert {abs([dict get $d $k] / 1e-7 - 1) < 1e-3} "$k = [dict get $d $k], want 100 nA"
    }
}
test "stand-in stuck at zero after the dip: inf in both cases, and the check fails it" {
    set d [standin zero]
    assert {[dict get $d dip0v3_20u,trearm] eq "inf" && [dict get $d ramp0v1m,trearm] eq "inf"} "dip [dict get $d dip0v3_20u,trearm], ramp [dict get $d ramp0v1m,trearm]"
    assert {abs([dict get $d dip0v3_20u,ifinal]) < 1e-9} "final [dict get $d dip0v3_20u,ifinal]"
}
test "stand-in ending on a non-physical 82 uA: each case run again at a tenth of the step limit (RETRY), then inf" {
    set d [standin huge]
    assert {[dict get $d dip0v3_20u,trearm] eq "inf" && [dict get $d ramp0v1m,trearm] eq "inf"} "dip [dict get $d dip0v3_20u,trearm], ramp [dict get $d ramp0v1m,trearm]"
    assert {abs([dict get $d dip0v3_20u,ifinal] / 82e-6 - 1) < 1e-3} "final [dict get $d dip0v3_20u,ifinal]"
    set log [slurp [file join $::W run huge ngspice.log]]
    set n [regexp -all -line {^RETRY (dip0v3_20u|ramp0v1m) 27 } $log]
    say "$n RETRY lines (one a case); the second run's step limit a tenth of the first"
    assert {$n == 2} "$n RETRY lines, want 2"
    assert {[regexp -all -line {^\s*tran 0.1u \$tstop 0 \$&tmx uic$} [slurp [file join $::W run huge deck.spice]]] == 2} "the deck's transients do not take the retried step limit"
}
test "stand-in that recovers runs each case once (no RETRY); the stand-in stuck at zero runs each again (RETRY), still inf" {
    assert {![regexp -line {^RETRY } [slurp [file join $::W run recover ngspice.log]]]} "a RETRY line in the recovering stand-in's log"
    set n [regexp -all -line {^RETRY (dip0v3_20u|ramp0v1m) 27 } [slurp [file join $::W run zero ngspice.log]]]
    assert {$n == 2} "$n RETRY lines in the zero stand-in's log, want 2"
}
test "stand-in stuck at 50 %: inf from the bench, and the check's state check fails the settled 50 % state" {
    set d [standin half]
    assert {[dict get $d dip0v3_20u,trearm] eq "inf"} "dip [dict get $d dip0v3_20u,trearm]"
    # the state check alone: the bench's results with the times to re-arm made finite
    set recs [check::read_results [file join $::W run half results.tsv] sch {tt}]
    lappend recs [list sch tt kit dc imaster 27.0 3.3 1e-07 planted]
    set fin {}
    foreach r $recs { if {[lindex $r 4] eq "trearm"} { lset r 7 1e-05 }; lappend fin $r }
    set c $::cond
    dict set c procs tt
    dict set c rearm [check::read_rearm [file join $::C rearm_short.tsv]]
    set l [lindex [check::rearm_lines $::row $fin sch $c] 0]
    say "rearm_time sch kit: [dict get $l status] [dict get $l figure] us; [dict get $l note]"
    assert {[dict get $l status] eq "FAIL" && [string match "*dip0v3_20u:tt/27C/3.3V ends at 50 % of the DC current*" [dict get $l note]]} [dict get $l note]
}
test "stand-in results of the recovering case pass the check (PASS, 153 us)" {
    set recs [check::read_results [file join $::W run recover results.tsv] sch {tt}]
    lappend recs [list sch tt kit dc imaster 27.0 3.3 1e-07 planted]
    set c $::cond
    dict set c procs tt
    dict set c rearm [check::read_rearm [file join $::C rearm_short.tsv]]
    set l [lindex [check::rearm_lines $::row $recs sch $c] 0]
    assert {[dict get $l status] eq "PASS" && abs([dict get $l figure] - 153) < 0.5} "[dict get $l status] [dict get $l figure]"
}

# ---- the runner refuses what it cannot judge -------------------------------------------------------
test "bench fails without its DC reference" {
    lassign [run_cmd tclsh [file join $R bench brownout.tcl] -view sch -corner tt -resmodel kit -out [file join $W noref] \
        -tb $TB -dut [file join $C standin_recover.spice] -iref [file join $W none.tsv] -rearm [file join $C rearm_short.tsv]] st out
    assert {$st != 0 && [string match "*DC results*" $out]} "exit $st: $out"
}
test "bench fails on a DC reference without the supply's value (27 C at 1.8 V only)" {
    spit [file join $W dc18.tsv] "sch\ttt\tkit\tdc\timaster\t27\t1.8\t1e-07\n"
    lassign [run_cmd tclsh [file join $R bench brownout.tcl] -view sch -corner tt -resmodel kit -out [file join $W ref18] \
        -tb $TB -dut [file join $C standin_recover.spice] -iref [file join $W dc18.tsv] -rearm [file join $C rearm_short.tsv]] st out
    assert {$st != 0 && [string match "*no usable DC reference*" $out]} "exit $st: $out"
}
test "bench fails on a garbled case list" {
    spit [file join $W bad_rearm.tsv] [string map [list "band\t10\t%" "band\tten\t%"] [slurp [file join $C rearm_short.tsv]]]
    lassign [run_cmd tclsh [file join $R bench brownout.tcl] -view sch -corner tt -resmodel kit -out [file join $W badre] \
        -tb $TB -dut [file join $C standin_recover.spice] -iref [file join $C dc_ref.tsv] -rearm [file join $W bad_rearm.tsv]] st out
    assert {$st != 0 && [string match "*not a number*" $out]} "exit $st: $out"
}
test "bench fails on a missing bench netlist" {
    lassign [run_cmd tclsh [file join $R bench brownout.tcl] -view sch -corner tt -resmodel kit -out [file join $W notb] \
        -tb [file join $W none.spice] -dut [file join $C standin_recover.spice] -iref [file join $C dc_ref.tsv] -rearm [file join $C rearm_short.tsv]] st out
    assert {$st != 0 && [string match "*missing*" $out]} "exit $st: $out"
}

# ---- planted faults of the runner: the bench must report nan, never a figure ------------------------
proc patched_copy {name patch} {
    set c [file join $::W fault $name]
    file mkdir $c
    foreach d {bench lib spec signoff} { file copy [file join $::R $d] [file join $c $d] }
    set pf [nabra::need_file [file join $::R tests faults $patch] "fault patch"]
    if {![string match "DELIBERATE TEST BUG*" [lindex [split [slurp $pf] \n] 0]]} { error "$patch does not say in its first line that it is a deliberate test bug" }
    if {[catch {exec patch -p1 --batch --forward -d $c < $pf} msg]} { error "patch $patch did not apply: $msg" }
    return $c
}
test "fault: no breakpoints after the return (the step-control windows moved past the run) -> trearm nan" {
    set c [patched_copy nogrid brownout_no_grid.patch]
    set d [standin recover_nogrid $c]
    say "trearm dip [dict get $d dip0v3_20u,trearm], ramp [dict get $d ramp0v1m,trearm]"
    foreach l [split [slurp [file join $::W run recover_nogrid ngspice.log]] \n] { if {[string match BADSTEP* $l]} { say $l } }
    assert {[dict get $d dip0v3_20u,trearm] eq "nan" && [dict get $d ramp0v1m,trearm] eq "nan"} "not nan"
}
test "fault: the supply waveform not applied (its alter deleted) -> trearm nan" {
    set c [patched_copy noalter brownout_no_alter.patch]
    set d [standin recover_noalter $c]
    say "trearm dip [dict get $d dip0v3_20u,trearm], ramp [dict get $d ramp0v1m,trearm]"
    foreach l [split [slurp [file join $::W run recover_noalter ngspice.log]] \n] { if {[string match BADSUPPLY* $l]} { say $l; break } }
    assert {[dict get $d dip0v3_20u,trearm] eq "nan" && [dict get $d ramp0v1m,trearm] eq "nan"} "not nan"
}

# ---- junction geometry of the schematic's simulation netlist ---------------------------------------
test "every MOS of nabra_ptat in the re-arm bench netlist carries its junction geometry (ad as pd ps > 0)" {
    set t [slurp $::TB]
    regsub -all {\n\+} $t { } t
    regexp -nocase {\n\.subckt nabra_ptat .*?\n\.ends} $t block
    set n 0
    foreach l [split $block \n] {
        if {![regexp -nocase {^x\S+\s.*sky130_fd_pr__[np]fet_} $l]} { continue }
        incr n
        foreach p {ad as pd ps} {
            assert {[regexp -nocase "\\s$p=(\\S+)" $l -> v] && [string is double -strict $v] && $v > 0} "[lindex $l 0]: no $p > 0"
        }
    }
    assert {$n > 0} "no MOS found"
    say "$n MOS, each with ad, as, pd and ps"
}

# ---- the step check script ---------------------------------------------------------------------------
test "brownout_steps.tcl: a moved figure is reported (exit 0), a changed verdict fails (exit 1), a garbled file fails" {
    set a [file join $W steps a.tsv]; set b [file join $W steps b.tsv]; set c [file join $W steps c.tsv]; set g [file join $W steps g.tsv]
    spit $a "sch\ttt\tkit\tdip0v3_20u\ttrearm\t27\t3.3\t2e-05\nsch\ttt\tkit\tdip1v2_20u\ttrearm\t27\t3.3\tinf\n"
    spit $b "sch\ttt\tkit\tdip0v3_20u\ttrearm\t27\t3.3\t2.3e-05\nsch\ttt\tkit\tdip1v2_20u\ttrearm\t27\t3.3\tinf\n"
    spit $c "sch\ttt\tkit\tdip0v3_20u\ttrearm\t27\t3.3\t2e-05\nsch\ttt\tkit\tdip1v2_20u\ttrearm\t27\t3.3\t4e-05\n"
    spit $g "sch\ttt\tkit\tdip0v3_20u\ttrearm\t27\t3.3\n"
    lassign [run_cmd tclsh [file join $R bench brownout_steps.tcl] $a $b] st out
    assert {$st == 0 && [string match "*greatest change of a finite time to re-arm 3.000 us*" $out]} "moved: exit $st: $out"
    lassign [run_cmd tclsh [file join $R bench brownout_steps.tcl] $a $c] st out
    say [lindex [split $out \n] end]
    assert {$st == 1 && [string match "*VERDICT CHANGED*" $out]} "verdict: exit $st: $out"
    lassign [run_cmd tclsh [file join $R bench brownout_steps.tcl] $a $g] st out
    assert {$st != 0} "garbled: exit $st"
}

harness_done

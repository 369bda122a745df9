#!/usr/bin/env tclsh
# Tests of the specification check (signoff/check.tcl, signoff/check_lib.tcl) and of the unmet
# list (signoff/unmet.tcl) on planted results. The planted passing set is
# tests/cases/check/pass/ (written by the project, not measured); each case copies it under
# build/tests/check/<case>/, changes it, runs the check on the copy and reads the verdicts.

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root $::harness::root
source [file join $root signoff check_lib.tcl]
source [file join $here check_helpers.tcl]
source [file join $here mc_helpers.tcl]

set work [file join $root build tests check]
set unmettcl [file join $root signoff unmet.tcl]
file delete -force $work
file mkdir $work


set spec [check::read_spec [file join $root spec specification.tsv]]
set cond [check::conditions [check::read_corners [file join $root spec corners.tsv]]]
dict set cond rearm [check::read_rearm [file join $root spec rearm.tsv]]
source [file join $root signoff signoff_lib.tcl]
dict set cond outputs [nabra::outputs [so::declared_ports [file join $root spec pins.tsv] nabra_ptat]]
set binding {}; set signoffrows {}
foreach r $spec {
    if {[dict get $r class] eq "binding"} { lappend binding [dict get $r id] }
    if {[dict get $r class] eq "signoff"} { lappend signoffrows [dict get $r id] }
}

# --- the passing set ----------------------------------------------------------------------------

test "complete passing set: exit 0 with every binding and sign-off row in the met list" {
    lassign [run_check [plant pass {}] [concat $::binding $::signoffrows]] st out table
    assert {$st == 0} "exit $st: $out"
    foreach id [concat $::binding $::signoffrows] {
        foreach l $table {
            if {[dict get $l row] eq $id} { assert {[dict get $l status] eq "PASS"} "$id [dict get $l view] [dict get $l resmodel]: [dict get $l status]" }
        }
    }
}
test "passing set: master current shown per resistor model (kit and tc) and as the worse of both" {
    lassign [run_check [plant pass2 {}]] st out table
    foreach view {sch pex} {
        foreach rm {kit tc all} { tline $table master_current $view $rm [expr {$rm eq "all" ? "all" : "dc"}] }
    }
    assert {[string match "*master_current*sch*kit*" $out] && [string match "*master_current*sch*tc*" $out]} "printed table lacks kit/tc lines"
    assert {[dict get [tline $table master_current sch kit dc] figure] eq "84..119.11"} "kit figure [dict get [tline $table master_current sch kit dc] figure]"
    assert {[dict get [tline $table master_current sch tc dc] figure] eq "85.5..120.63"} "tc figure"
    assert {[dict get [tline $table master_current sch] figure] eq "84..120.63"} "verdict figure"
}
test "passing set: a stretch row that fails is reported and gates nothing" {
    lassign [run_check [plant pass3 {}] $::binding] st out table
    assert {$st == 0} "exit $st"
    assert {[status $table stretch_spread sch] eq "FAIL"} "stretch_spread [status $table stretch_spread sch]"
    assert {[status $table stretch_mismatch sch] eq "FAIL"} "stretch_mismatch [status $table stretch_mismatch sch]"
}
test "a stretch row in the met list is refused (exit 2)" {
    lassign [run_check [plant stretchmet {}] {stretch_spread}] st out
    assert {$st == 2} "exit $st"
}
test "table.md is written with every verdict" {
    set md [slurp [file join $::work pass out table.md]]
    foreach id [concat $::binding $::signoffrows stretch_spread stretch_area stretch_mismatch] {
        assert {[string first "| $id |" $md] >= 0} "table.md lacks $id"
    }
}

# --- master current, each side, each resistor model, one corner ------------------------------

foreach {name value want} {
    "just above +35 % (135.2 nA)" 1.352e-07 FAIL
    "just below -35 % (64.8 nA)" 6.48e-08 FAIL
    "exactly at +35 % (135 nA)" 1.35e-07 PASS
    "exactly at -35 % (65 nA)" 6.5e-08 PASS
} {
    foreach rm {kit tc} {
        foreach view {sch pex} {
            test "master current $name at one corner ($view $rm ss/27C/2.5V), all others pass -> $want" [string map [list @N@ $name @V@ $value @S@ $want @R@ $rm @W@ $view] {
                set other [expr {"@R@" eq "kit" ? "tc" : "kit"}]
                set oview [expr {"@W@" eq "sch" ? "pex" : "sch"}]
                lassign [run_check [plant mc_@R@_@W@_@V@ {{set @W@ ss @R@ dc imaster 27 2.5 @V@}}] {master_current}] st out table
                assert {[status $table master_current @W@] eq "@S@"} "verdict [status $table master_current @W@]"
                assert {[status $table master_current @W@ @R@ dc] eq "@S@"} "@R@ part [status $table master_current @W@ @R@ dc]"
                assert {[status $table master_current @W@ $other dc] eq "PASS"} "$other part not PASS"
                assert {[status $table master_current $oview] eq "PASS"} "other view not PASS"
                assert {$st == ("@S@" eq "PASS" ? 0 : 1)} "exit $st with master_current in the met list"
                set fig [dict get [tline $table master_current @W@ @R@ dc] figure]
                set wfig [check::fmt [expr {@V@ * 1e9}]]
                assert {[string match "$wfig..*" $fig] || [string match "*..$wfig" $fig]} "figure $fig does not show $wfig"
                assert {[string match "*ss/27C/2.5V*" [dict get [tline $table master_current @W@ @R@ dc] worst]]} "worst corner not named"
            }]
        }
    }
}

# --- the other corner rows: one value just past (fails) and exactly at the limit (passes) -----

foreach {row edit atlimit past} {
    quiescent_current {dc iq 85 3.3} 5e-07 5.001e-07
    settle_time {ramp1u tsettle -20 3.3} 0.0002 0.0002002
    settle_time {ramp1m tsettle 85 3.3} 0.0002 0.0002002
    compliance {comp compliance 27 3.6} 2 2.01
    compliance {comp compliance -20 1.8} -2 -2.01
} {
    lassign $edit bench qty temp vdd
    foreach rm {kit tc} {
        foreach {v want} [list $atlimit PASS $past FAIL] {
            test "$row $bench/$qty $rm ff/${temp}C = $v at one corner -> $want" [string map [list @ROW@ $row @B@ $bench @Q@ $qty @T@ $temp @VD@ $vdd @R@ $rm @V@ $v @S@ $want] {
                set other [expr {"@R@" eq "kit" ? "tc" : "kit"}]
                lassign [run_check [plant @ROW@_@B@_@R@_@T@_@V@ {{set sch ff @R@ @B@ @Q@ @T@ @VD@ @V@}}] {@ROW@}] st out table
                assert {[status $table @ROW@ sch] eq "@S@"} "verdict [status $table @ROW@ sch]"
                assert {[status $table @ROW@ sch @R@ @B@] eq "@S@"} "part [status $table @ROW@ sch @R@ @B@]"
                assert {[status $table @ROW@ sch $other @B@] eq "PASS"} "other model's part not PASS"
                assert {[status $table @ROW@ pex] eq "PASS"} "pex not PASS"
                assert {$st == ("@S@" eq "PASS" ? 0 : 1)} "exit $st"
            }]
        }
    }
}

# line sensitivity: I(1.8 V) = 100 nA at tt/27C, I(3.6 V) set to 3 %/V exactly and just past
foreach rm {kit tc} {
    set i18 [expr {$rm eq "kit" ? 100.0 : 101.5}]
    foreach {ls want} {3.0 PASS 3.01 FAIL 0.0 PASS} {
        # (3.0 %/V exactly; 3.01 %/V just past; the decrease of 3.01 %/V below is the other sense)
        set i36 [format %.10g [expr {$i18 * (1 + $ls / 100.0 * 1.8) * 1e-9}]]
        test "line sensitivity $rm tt/27C = $ls %/V at one corner -> $want" [string map [list @R@ $rm @I@ $i36 @S@ $want] {
            set other [expr {"@R@" eq "kit" ? "tc" : "kit"}]
            lassign [run_check [plant ls_@R@_@I@ {{set sch tt @R@ dc imaster 27 3.6 @I@}}] {line_sensitivity}] st out table
            assert {[status $table line_sensitivity sch] eq "@S@"} "verdict [status $table line_sensitivity sch]: [dict get [tline $table line_sensitivity sch] figure]"
            assert {[status $table line_sensitivity sch $other dc] eq "PASS"} "other model not PASS"
            assert {$st == ("@S@" eq "PASS" ? 0 : 1)} "exit $st"
        }]
    }
    set i36 [format %.10g [expr {$i18 * (1 - 3.01 / 100.0 * 1.8) * 1e-9}]]
    test "line sensitivity $rm tt/27C = -3.01 %/V (current falling with supply) -> FAIL" [string map [list @R@ $rm @I@ $i36] {
        lassign [run_check [plant lsneg_@R@ {{set sch tt @R@ dc imaster 27 3.6 @I@}}] {line_sensitivity}] st out table
        assert {[status $table line_sensitivity sch] eq "FAIL"} "verdict [status $table line_sensitivity sch]"
        assert {$st == 1} "exit $st"
    }]
}

# --- the rows over every output: ONE tree output (a source, then a sink) just past the limit ----
# while IOUT and the seven others pass; the verdict and the part fail, the other resistor model
# and the other view pass, and the worst location names that output.
foreach tout {isrc3 isnk2} {
    # compliance: greatest magnitude, both signs; the planted tree values are at most 0.95 %
    # one resistor model an output (the source on kit, the sink on tc), to keep the test's time
    foreach {v want} {2 PASS 2.01 FAIL -2 PASS -2.01 FAIL} {
        foreach rm [expr {[string match isrc* $tout] ? "kit" : "tc"}] {
            test "compliance of $tout alone = $v % ($rm ff/27C/3.6V), every other output passes -> $want" [string map [list @O@ $tout @V@ $v @S@ $want @R@ $rm] {
                set other [expr {"@R@" eq "kit" ? "tc" : "kit"}]
                lassign [run_check [plant comp_@O@_@R@_@V@ {{set sch ff @R@ comp compliance_@O@ 27 3.6 @V@}}] {compliance}] st out table
                assert {[status $table compliance sch] eq "@S@"} "verdict [status $table compliance sch]"
                assert {[status $table compliance sch @R@ comp] eq "@S@"} "part [status $table compliance sch @R@ comp]"
                assert {[status $table compliance sch $other comp] eq "PASS"} "other model's part not PASS"
                assert {[status $table compliance pex] eq "PASS"} "pex not PASS"
                assert {$st == ("@S@" eq "PASS" ? 0 : 1)} "exit $st"
                set l [tline $table compliance sch @R@ comp]
                assert {[dict get $l worst] eq "@O@:ff/27C/3.6V" && [dict get $l figure] == abs(@V@)} "worst [dict get $l worst] figure [dict get $l figure]"
                assert {[dict get [tline $table compliance sch] worst] eq "@R@:@O@:ff/27C/3.6V"} "verdict worst [dict get [tline $table compliance sch] worst]"
                if {"@S@" eq "FAIL"} {
                    assert {[string match "*@O@: *" [dict get $l note]]} "the failing output is not named in the note: [dict get $l note]"
                    say "check exit $st: compliance sch @R@ comp [dict get $l figure] % at [dict get $l worst] FAIL"
                }
            }]
        }
    }
    # one ramp an output (the source on the 1 us ramp, the sink on the 1 ms one): at and just
    # past the limit, and a negative time (the source) or inf (the sink)
    set cases [expr {[string match isrc* $tout] ? {ramp1u 0.0002 PASS ramp1u 0.0002002 FAIL ramp1u -1e-6 FAIL}
                                                : {ramp1m 0.0002 PASS ramp1m 0.0002002 FAIL ramp1m inf FAIL}}]
    foreach {bench v want} $cases {
        test "settling of $tout alone = $v s ($bench pex tc ss/-20C/3.3V), every other output passes -> $want" [string map [list @O@ $tout @V@ $v @S@ $want @B@ $bench] {
            lassign [run_check [plant settle_@O@_@B@_@V@ {{set pex ss tc @B@ tsettle_@O@ -20 3.3 @V@}}] {settle_time}] st out table
            assert {[status $table settle_time pex] eq "@S@"} "verdict [status $table settle_time pex]"
            assert {[status $table settle_time pex tc @B@] eq "@S@"} "part [status $table settle_time pex tc @B@]"
            assert {[status $table settle_time pex kit @B@] eq "PASS"} "kit part not PASS"
            set ob [expr {"@B@" eq "ramp1u" ? "ramp1m" : "ramp1u"}]
            assert {[status $table settle_time pex tc $ob] eq "PASS"} "the other ramp's part not PASS"
            assert {[status $table settle_time sch] eq "PASS"} "sch not PASS"
            assert {$st == ("@S@" eq "PASS" ? 0 : 1)} "exit $st"
            set l [tline $table settle_time pex tc @B@]
            if {"@V@" ne "-1e-6"} {
                assert {[dict get $l worst] eq "@O@:ss/-20C/3.3V"} "worst [dict get $l worst]"
                assert {[dict get [tline $table settle_time pex] worst] eq "tc:@B@:@O@:ss/-20C/3.3V"} "verdict worst [dict get [tline $table settle_time pex] worst]"
            }
            if {"@S@" eq "FAIL"} {
                assert {[string match "*@O@: *" [dict get $l note]]} "the failing output is not named in the note: [dict get $l note]"
                say "check exit $st: settle_time pex tc @B@ [dict get $l figure] us at [dict get $l worst]: [string range [dict get $l note] 0 120]"
            }
        }]
    }
    # line sensitivity: the output's current at 3.6 V set for 3 %/V exactly and just past, rising
    # and falling, from its own current at 1.8 V
    set i18 ""
    foreach l [split [slurp [file join $base sim sch results.tsv]] \n] {
        set f [split $l \t]
        if {[lrange $f 0 6] eq [list sch tt kit dc $tout 27 1.8]} { set i18 [lindex $f 7] }
    }
    foreach {ls want} {3.0 PASS 3.01 FAIL -3.0 PASS -3.01 FAIL} {
        set i36 [format %.10g [expr {$i18 * (1 + $ls / 100.0 * 1.8)}]]
        test "line sensitivity of $tout alone = $ls %/V (kit tt/27C), every other output passes -> $want" [string map [list @O@ $tout @I@ $i36 @S@ $want @L@ $ls] {
            lassign [run_check [plant ls_@O@_@L@ {{set sch tt kit dc @O@ 27 3.6 @I@}}] {line_sensitivity}] st out table
            assert {[status $table line_sensitivity sch] eq "@S@"} "verdict [status $table line_sensitivity sch]: [dict get [tline $table line_sensitivity sch] figure]"
            assert {[status $table line_sensitivity sch kit dc] eq "@S@"} "part"
            assert {[status $table line_sensitivity sch tc dc] eq "PASS"} "tc part not PASS"
            assert {[status $table line_sensitivity pex] eq "PASS"} "pex not PASS"
            assert {$st == ("@S@" eq "PASS" ? 0 : 1)} "exit $st"
            set l [tline $table line_sensitivity sch kit dc]
            assert {[dict get $l worst] eq "@O@:tt/27C" && abs([dict get $l figure] - abs(@L@)) < 1e-4} "worst [dict get $l worst] figure [dict get $l figure]"
            assert {[dict get [tline $table line_sensitivity sch] worst] eq "kit:@O@:tt/27C"} "verdict worst"
            # the master current row stays on IOUT: a tree output's current is not judged there
            assert {[status $table master_current sch] eq "PASS"} "master_current [status $table master_current sch]"
        }]
    }
}

# --- an output's data missing, garbled, unmeasured or of an output not declared ----------------
foreach {name edits row rm bench pattern} {
    "every compliance figure of isnk4 deleted" {{drop sch "sch\t*\tcomp\tcompliance_isnk4\t*"}} compliance kit comp "*no data for output isnk4 (comp/compliance_isnk4)*"
    "one corner (ss/85C) of isrc1's compliance missing" {{drop sch "sch\tss\ttc\tcomp\tcompliance_isrc1\t85\t*"}} compliance tc comp "*isrc1: 8 of 9*missing ss/85C*"
    "isnk1's compliance at 3.6 V deleted" {{drop sch "sch\t*\tcomp\tcompliance_isnk1\t*\t3.6\t*"}} compliance kit comp "*isnk1: *missing *at 3.6 V*"
    "every settling time of isrc2 on the 1 ms ramp deleted" {{drop sch "sch\t*\tramp1m\ttsettle_isrc2\t*"}} settle_time kit ramp1m "*no data for output isrc2 (ramp1m/tsettle_isrc2)*"
    "IOUT's settling times on the 1 us ramp deleted, the tree's kept" {{drop sch "sch\t*\tramp1u\ttsettle\t*"}} settle_time tc ramp1u "*no data for output iout (ramp1u/tsettle)*"
    "isnk3's current at 1.8 V at ff/27C missing" {{drop sch "sch\tff\tkit\tdc\tisnk3\t27\t1.8\t*"}} line_sensitivity kit dc "*isnk3: *lacking a supply end: ff/27C*"
    "every dc current of isrc4 deleted" {{drop sch "sch\t*\tdc\tisrc4\t*"}} line_sensitivity tc dc "*no data for output isrc4 (dc/isrc4)*"
} {
    test "output data: $name -> FAIL, the output named" [string map [list @E@ [list $edits] @ROW@ $row @RM@ $rm @B@ $bench @P@ $pattern @N@ [string map {" " _ ( "" ) "" / _ ' ""} $name]] {
        lassign [run_check [plant outdata_@N@ @E@] {@ROW@}] st out table
        set l [tline $table @ROW@ sch @RM@ @B@]
        assert {[dict get $l status] eq "FAIL"} "part @RM@ @B@ [dict get $l status]"
        assert {[status $table @ROW@ sch] eq "FAIL"} "verdict [status $table @ROW@ sch]"
        assert {[string match {@P@} [dict get $l note]]} "note: [dict get $l note]"
        assert {$st == 1} "exit $st"
        say "check exit $st: @ROW@ sch @RM@ @B@ FAIL: [string range [dict get $l note] 0 160]"
    }]
}
foreach {name edits pattern} {
    "garbled value of a tree output" {{set sch tt kit comp compliance_isnk2 27 1.8 0.5x}} "*not a number*"
    "an output the ports do not declare (isrc5)" {{append sch "sch\ttt\tkit\tcomp\tcompliance_isrc5\t27\t1.8\t0.5"}} "*isrc5*not one of the block's declared outputs*"
    "a garbled output name (tsettle_isnkX)" {{append sch "sch\ttt\tkit\tramp1u\ttsettle_isnkX\t27\t1.8\t5e-05"}} "*isnkX*not one of the block's declared outputs*"
    "IOUT under a tree name (compliance_iout)" {{append sch "sch\ttt\tkit\tcomp\tcompliance_iout\t27\t1.8\t0.5"}} "*'iout'*"
    "a tree current under an undeclared sink (dc/isnk9)" {{append sch "sch\ttt\tkit\tdc\tisnk9\t27\t1.8\t2e-08"}} "*isnk9*"
} {
    test "output data: $name -> exit 2, no table" [string map [list @E@ [list $edits] @P@ $pattern @N@ [string map {" " _ ( "" ) "" / _} $name]] {
        lassign [run_check [plant outhard_@N@ @E@]] st out table
        assert {$st == 2} "exit $st: $out"
        assert {[string match "@P@" $out]} "message: $out"
        assert {![llength $table]} "a table was written"
    }]
}
test "output data: a tree output unmeasured (nan settling of isnk1) -> exit 2 and the row FAIL, the output named" {
    lassign [run_check [plant outnan {{set sch tt kit ramp1m tsettle_isnk1 85 1.8 nan}}]] st out table
    assert {$st == 2} "exit $st"
    assert {[status $table settle_time sch] eq "FAIL"} "verdict [status $table settle_time sch]"
    assert {[string match "*isnk1: *unmeasured (nan) at tt/85C/1.8V*" [dict get [tline $table settle_time sch kit ramp1m] note]]} "note: [dict get [tline $table settle_time sch kit ramp1m] note]"
}
test "output data: the check without the declared ports (-pins of a missing file, or of ports with no IOUT) -> exit 2" {
    set dir [plant nopins {}]
    spit $dir/met.txt ""
    lassign [run_cmd tclsh $::checktcl -results $dir/sim -signoff $dir/signoff -out $dir/out -met $dir/met.txt -pins $dir/none.tsv] st msg
    assert {$st == 2} "missing pins: exit $st"
    spit $dir/pins.tsv "cell\tports\nnabra_ptat\tVDD VSS ISRC1 ISNK1\n"
    lassign [run_cmd tclsh $::checktcl -results $dir/sim -signoff $dir/signoff -out $dir/out -met $dir/met.txt -pins $dir/pins.tsv] st msg
    assert {$st == 2 && [string match "*no output IOUT*" $msg]} "no IOUT: exit $st: $msg"
    spit $dir/pins.tsv "cell\tports\nnabra_ptat\tVDD VSS IOUT ISRC1 IBIAS\n"
    lassign [run_cmd tclsh $::checktcl -results $dir/sim -signoff $dir/signoff -out $dir/out -met $dir/met.txt -pins $dir/pins.tsv] st msg
    assert {$st == 2 && [string match "*IBIAS*neither*" $msg]} "unknown port: exit $st: $msg"
}
test "output data: with a tenth output declared (ISRC5) and no data for it, the three rows fail naming it" {
    set dir [plant pins10 {}]
    spit $dir/pins.tsv "cell\tports\nnabra_ptat\tVDD VSS IOUT ISRC1 ISRC2 ISRC3 ISRC4 ISRC5 ISNK1 ISNK2 ISNK3 ISNK4\n"
    spit $dir/met.txt "line_sensitivity\nsettle_time\ncompliance\n"
    lassign [run_cmd tclsh $::checktcl -results $dir/sim -signoff $dir/signoff -out $dir/out -met $dir/met.txt -pins $dir/pins.tsv] st msg
    set table [check::read_table $dir/out/table.tsv]
    assert {$st == 1} "exit $st"
    foreach {row bench} {line_sensitivity dc settle_time ramp1u settle_time ramp1m compliance comp} {
        set l [tline $table $row sch kit $bench]
        assert {[dict get $l status] eq "FAIL" && [string match "*no data for output isrc5*" [dict get $l note]]} "$row $bench: [dict get $l status] [dict get $l note]"
    }
}
test "quiescent current: every line says it excludes the nine delivered outputs (the sinks' current not from the supply)" {
    lassign [run_check [plant iqnote {}]] st out table
    set n 0
    foreach l $table {
        if {[dict get $l row] ne "quiescent_current"} { continue }
        incr n
        assert {[string match "*excluding the nine delivered outputs (IOUT, ISRC1..4 fed from the supply, taken out; ISNK1..4 draw theirs from their loads, not through the supply)*" [dict get $l note]]} "[dict get $l view] [dict get $l resmodel] [dict get $l bench]: [dict get $l note]"
    }
    assert {$n == 14} "$n quiescent lines"
}
test "the table shows every output's own figure on the lines of compliance, settling and line sensitivity (each its greatest in the planted set)" {
    set t [run_check [plant eachfig {}]]
    set table [lindex $t 2]
    # this test's own scan of the planted file: each output's greatest |compliance| of sch, kit
    set want {}
    foreach l [split [slurp [file join $::base sim sch results.tsv]] \n] {
        lassign [split $l \t] v c m b q tt vv val
        if {$v ne "sch" || $m ne "kit" || $b ne "comp" || ![regexp {^compliance(?:_(.+))?$} $q -> o]} { continue }
        if {$o eq ""} { set o iout }
        set a [expr {abs($val)}]
        if {![dict exists $want $o] || $a > [dict get $want $o]} { dict set want $o $a }
    }
    assert {[dict size $want] == 9} "[dict size $want] outputs in the planted compliance lines"
    set note [dict get [tline $table compliance sch kit comp] note]
    assert {[regexp {each output's figure: ([^;]*)} $note -> figs]} "no figure per output: $note"
    set got {}
    foreach f [split $figs ,] { lassign [string trim $f] o x; dict set got $o $x }
    dict for {o x} $want { assert {[dict exists $got $o] && abs([dict get $got $o] - $x) <= 1e-4 * $x} "$o: table [expr {[dict exists $got $o] ? [dict get $got $o] : {none}}], planted greatest $x" }
    foreach {row bench} {settle_time ramp1u line_sensitivity dc} {
        set n [dict get [tline $table $row pex tc $bench] note]
        assert {[regexp {each output's figure: (\S+ \S+(, )?){9}$} $n]} "$row: $n"
    }
    say "compliance sch kit: $figs"
}

# --- the worst output: unequal outputs in both orders -------------------------------------------
# Two outputs at two corners with unequal figures: the greater is taken and its output named,
# whichever order the records come in; with the figures swapped between the outputs the other
# output is named (min for max, or one output for another, fails these).
foreach {row bench kind lo hi wantlo wanthi} {
    compliance comp compliance 0.5 1.5 0.5 1.5
    settle_time ramp1u tsettle 5e-05 0.00015 50 150
    settle_time ramp1m tsettle 5e-05 0.00015 50 150
} {
    test "$row: isrc2 and isnk3 unequal, in both orders and swapped -> the greater output named" [string map [list @ROW@ $row @B@ $bench @K@ $kind @LO@ $lo @HI@ $hi @WL@ $wantlo @WH@ $wanthi] {
        foreach {a b want at} [list @LO@ @HI@ @WH@ isnk3:ff/85C/1.8V @HI@ @LO@ @WH@ isrc2:tt/27C/1.8V] {
            set ra [rec tt kit @B@ [nabra::output_quantity isrc2 @K@] 27 1.8 $a]
            set rb [rec ff kit @B@ [nabra::output_quantity isnk3 @K@] 85 1.8 $b]
            foreach recs [list [list $ra $rb] [list $rb $ra]] {
                set l [tline [eval_planted $recs] @ROW@ sch kit @B@]
                assert {[dict get $l figure] == $want && [dict get $l worst] eq $at} "{$a $b}: figure [dict get $l figure] at [dict get $l worst], want $want at $at"
                set v [tline [eval_planted $recs] @ROW@ sch]
                assert {[dict get $v figure] == $want && [dict get $v worst] eq "kit:[expr {"@ROW@" eq "settle_time" ? "@B@:" : ""}]$at"} "verdict [dict get $v figure] at [dict get $v worst]"
            }
        }
    }]
}
test "line sensitivity: isrc2 at 1 %/V and isnk3 at 2 %/V, in both orders and swapped -> the greater output named" {
    # 20 nA -> 20.36 nA is 1 %/V, 20 nA -> 20.72 nA 2 %/V
    foreach {q1 q2 want} {isrc2 isnk3 isnk3:ff/85C isnk3 isrc2 isrc2:ff/85C} {
        set r [list [rec tt kit dc $q1 27 1.8 2e-08] [rec tt kit dc $q1 27 3.6 2.036e-08] \
                   [rec ff kit dc $q2 85 1.8 2e-08] [rec ff kit dc $q2 85 3.6 2.072e-08]]
        foreach recs [list $r [lreverse $r]] {
            set l [tline [eval_planted $recs] line_sensitivity sch kit dc]
            assert {abs([dict get $l figure] - 2) < 1e-9 && [dict get $l worst] eq $want} "figure [dict get $l figure] at [dict get $l worst], want 2 at $want"
        }
    }
}
test "over_outputs: a sink past the compliance limit while a source passes, and a source past it while a sink passes: the part fails, the failing output named" {
    foreach {bad ok} {isnk1 isrc1 isrc4 isnk4} {
        set recs [list [rec tt kit comp [nabra::output_quantity $bad compliance] 27 1.8 2.01] [rec tt kit comp [nabra::output_quantity $ok compliance] 27 1.8 1.99]]
        set p [check::over_outputs [check::spec_row $::spec compliance] $recs sch kit comp compliance $::cond check::judge_compliance]
        assert {[dict get $p status] eq "FAIL" && [string match "$bad:*" [dict get $p worst]]} "$bad: [dict get $p status] at [dict get $p worst]"
    }
}

# mismatch (the distribution tree's Monte Carlo, bench mc; planted with tests/mc_helpers.tcl; the
# other cases of these rows are in tests/test_mc.tcl): one output just past the binding limit and
# exactly at it, the seven others and the other groups passing
# Edits replacing the passing set's tree lines of VIEW at VDD by those of FIGS (the set's master
# currents kept).
proc tree_edits {view vdd figs} {
    set grp {}
    foreach l [split [slurp [file join $::base sim $view results.tsv]] \n] {
        set x [split $l \t]
        if {[lindex $x 0] eq $view && [lindex $x 3] eq "mc" && [lindex $x 6] == $vdd} { lappend grp $l }
    }
    set edits {}
    foreach pat {is* mismatch_* dev_iout_5m} { lappend edits [list drop $view "$view\ttt\tkit\tmc\t$pat\t27\t$vdd\t*"] }
    foreach l [mch::tree_lines $view $vdd [mch::imasters $grp] $figs -dev [lindex [dict get $mch::pass_figs $view $vdd] 1]] {
        lappend edits [list append $view $l]
    }
    return $edits
}
foreach {fig want} {3.001 FAIL 3 PASS} {
    test "mismatch: output isnk1 (sch, 1.8 V) at $fig %, the others passing -> mismatch_20n $want" [string map [list @F@ $fig @W@ $want] {
        set figs [lindex [dict get $mch::pass_figs sch 1.8] 0]
        lset figs 4 @F@
        lassign [run_check [plant mm_@F@ [tree_edits sch 1.8 $figs]] {mismatch_20n}] st out table
        assert {[status $table mismatch_20n sch] eq "@W@" && [status $table mismatch_20n sch kit mc] eq "@W@"} "[status $table mismatch_20n sch] [dict get [tline $table mismatch_20n sch kit mc] note]"
        assert {[dict get [tline $table mismatch_20n sch] figure] eq [check::fmt @F@] && [dict get [tline $table mismatch_20n sch] worst] eq "kit:isnk1 tt/27C/1.8V"} "figure [dict get [tline $table mismatch_20n sch] figure] at [dict get [tline $table mismatch_20n sch] worst]"
        assert {[status $table mismatch_20n pex] eq "PASS"} "pex"
        assert {$st == ("@W@" eq "PASS" ? 0 : 1)} "exit $st"
    }]
}
test "mismatch rows: no tree lines while the master's Monte Carlo lines stay -> FAIL (outputs missing); no Monte Carlo lines at all -> NOT BUILT; exit 1 in the met list" {
    lassign [run_check [plant mm_notree {{drop sch "sch\ttt\tkit\tmc\tis*"} {drop sch "sch\ttt\tkit\tmc\tmismatch_*"} {drop sch "sch\ttt\tkit\tmc\tdev_iout_5m\t*"}}] {mismatch_20n}] st out table
    assert {[status $table mismatch_20n sch] eq "FAIL" && [status $table stretch_mismatch sch] eq "FAIL" && $st == 1} "[status $table mismatch_20n sch] exit $st"
    assert {[string match "*sample 1: no isrc1*" [dict get [tline $table mismatch_20n sch kit mc] note]]} "note [dict get [tline $table mismatch_20n sch kit mc] note]"
    lassign [run_check [plant mm_none {{drop sch "*\tmc\t*"}}] {mismatch_20n}] st out table
    assert {[status $table mismatch_20n sch] eq "NOT BUILT"} "[status $table mismatch_20n sch]"
    assert {[status $table stretch_mismatch sch] eq "NOT BUILT"} "stretch"
    assert {$st == 1} "exit $st"
}
test "mismatch_20n greatest: outputs at 1 and 2.5 % in two groups, in both orders -> 2.5 at its output and group" {
    set im {}
    for {set k 1} {$k <= [dict get $::cond mc_ci]} {incr k} { lappend im [expr {9.1e-08 * (1 + 0.01 * cos($k))}] }
    foreach {fa fb wat} {
        {1 1 1 1 1 1 1 1} {1 1 2.5 1 1 1 1 1} "isrc3 tt/27C/3.6V"
        {1 1 2.5 1 1 1 1 1} {1 1 1 1 1 1 1 1} "isrc3 tt/27C/1.8V"
    } {
        set recs {}
        foreach {vdd figs} [list 1.8 $fa 3.6 $fb] {
            set k 0
            foreach x $im {
                lappend recs [rec tt kit mc imaster_s[incr k] 27 $vdd $x]
                lappend recs [rec tt kit mc state_s$k 27 $vdd 1]
            }
            foreach l [mch::tree_lines sch $vdd $im $figs] {
                lassign [split $l \t] v c m b q t d val
                lappend recs [rec $c $m $b $q $t $d $val]
            }
        }
        foreach order [list $recs [lreverse $recs]] {
            set l [tline [eval_planted $order] mismatch_20n sch kit mc]
            assert {[dict get $l figure] eq "2.5" && [dict get $l worst] eq $wat} "figure [dict get $l figure] at [dict get $l worst], want 2.5 at $wat"
            set v [tline [eval_planted $order] mismatch_20n sch]
            assert {[dict get $v figure] eq "2.5" && [dict get $v worst] eq "kit:$wat"} "verdict [dict get $v figure] at [dict get $v worst]"
        }
    }
}

# sign-off rows: one count just past, area just past
foreach id {drc_magic_errors drc_klayout_errors lvs_errors lvs_port_order_errors lef_pin_errors} {
    test "sign-off $id = 1 -> FAIL (exit 1 when in the met list)" [string map [list @ID@ $id] {
        set t [string map {"@ID@\t0" "@ID@\t1"} [slurp [file join $::base signoff signoff.tsv]]]
        lassign [run_check [plant so_@ID@ [list [list signoff $t]]] {@ID@}] st out table
        assert {[status $table @ID@ layout - signoff] eq "FAIL"} "status"
        assert {$st == 1} "exit $st"
    }]
    test "sign-off $id missing -> NOT BUILT; exit 1 when in the met list, 0 when not" [string map [list @ID@ $id] {
        set t [regsub -line {^@ID@\t0$} [slurp [file join $::base signoff signoff.tsv]] ""]
        set dir [plant sonb_@ID@ [list [list signoff $t]]]
        lassign [run_check $dir {@ID@}] st out table
        assert {[status $table @ID@ layout - signoff] eq "NOT BUILT"} "status"
        assert {$st == 1} "exit $st with the row in the met list"
        lassign [run_check $dir {}] st out table
        assert {$st == 0} "exit $st with an empty met list"
    }]
}
test "area 0.0401 mm2 -> stretch_area FAIL, gates nothing; 0.04 -> PASS" {
    set t [string map {"area_mm2\t0.031" "area_mm2\t0.0401"} [slurp [file join $::base signoff signoff.tsv]]]
    lassign [run_check [plant area_past [list [list signoff $t]]] [concat $::binding $::signoffrows]] st out table
    assert {[status $table stretch_area layout - signoff] eq "FAIL" && $st == 0} "past: [status $table stretch_area layout - signoff] exit $st"
    set t [string map {"area_mm2\t0.031" "area_mm2\t0.04"} [slurp [file join $::base signoff signoff.tsv]]]
    lassign [run_check [plant area_at [list [list signoff $t]]]] st out table
    assert {[status $table stretch_area layout - signoff] eq "PASS"} "at limit"
}

# --- settle: inf, missing ramp bench ------------------------------------------------------------

test "inf settle time (never settled) -> settle_time FAIL, exit 1 when in the met list" {
    lassign [run_check [plant inf_settle {{set sch tt kit ramp1m tsettle 27 3.3 inf}}] {settle_time}] st out table
    assert {[status $table settle_time sch kit ramp1m] eq "FAIL"} "part"
    assert {[status $table settle_time sch] eq "FAIL"} "verdict"
    assert {[string match "*never settled*" [dict get [tline $table settle_time sch kit ramp1m] note]]} "note"
    assert {$st == 1} "exit $st"
}
test "negative settle time -> FAIL" {
    lassign [run_check [plant neg_settle {{set sch tt tc ramp1u tsettle 27 3.3 -1e-6}}] {settle_time}] st out table
    assert {[status $table settle_time sch tc ramp1u] eq "FAIL" && $st == 1} "[status $table settle_time sch tc ramp1u] exit $st"
}
test "one ramp bench with no data at all -> that ramp NOT BUILT (printed so), the row not a pass" {
    lassign [run_check [plant no_ramp1u {{drop sch "*\tramp1u\ttsettle*"}}] {settle_time}] st out table
    foreach rm {kit tc} {
        assert {[status $table settle_time sch $rm ramp1u] eq "NOT BUILT"} "$rm ramp1u [status $table settle_time sch $rm ramp1u]"
        assert {[status $table settle_time sch $rm ramp1m] eq "PASS"} "$rm ramp1m"
    }
    assert {[status $table settle_time sch] eq "NOT BUILT"} "verdict [status $table settle_time sch]"
    assert {[string match "*ramp1u*NOT BUILT*" $out] && [string match "*not built*ramp1u*" $out]} "not printed as not built"
    assert {$st == 1} "exit $st"
}

# --- kit / tc: the worse of the two -------------------------------------------------------------

foreach {row edit bad} {
    master_current {dc imaster ff 85 3.6} 1.36e-07
    quiescent_current {dc iq ss -20 3.3} 5.1e-07
    compliance {comp compliance tt 27 1.8} 2.5
} {
    lassign $edit bench qty corner temp vdd
    foreach rm {kit tc} {
        test "$row: $rm fails while the other model passes -> row FAIL" [string map [list @ROW@ $row @B@ $bench @Q@ $qty @C@ $corner @T@ $temp @VD@ $vdd @X@ $bad @R@ $rm] {
            set other [expr {"@R@" eq "kit" ? "tc" : "kit"}]
            lassign [run_check [plant worse_@ROW@_@R@ {{set pex @C@ @R@ @B@ @Q@ @T@ @VD@ @X@}}] {@ROW@}] st out table
            assert {[status $table @ROW@ pex $other @B@] eq "PASS"} "$other part [status $table @ROW@ pex $other @B@]"
            assert {[status $table @ROW@ pex @R@ @B@] eq "FAIL"} "@R@ part"
            assert {[status $table @ROW@ pex] eq "FAIL"} "verdict [status $table @ROW@ pex]"
            assert {$st == 1} "exit $st"
        }]
    }
}
test "one resistor model with no master current data at all -> NOT BUILT, not a pass" {
    lassign [run_check [plant no_tc {{drop sch "sch\t*\ttc\tdc\timaster\t*"}}] {master_current}] st out table
    assert {[status $table master_current sch tc dc] eq "NOT BUILT"} "tc part"
    assert {[status $table master_current sch kit dc] eq "PASS"} "kit part"
    assert {[status $table master_current sch] eq "NOT BUILT"} "verdict"
    assert {$st == 1} "exit $st"
}

# --- coverage of the corners --------------------------------------------------------------------

test "master current at the typical corner only -> FAIL (every corner of the grid is needed)" {
    lassign [run_check [plant cov_typ {{drop sch "sch\tff\t*\tdc\timaster\t*"} {drop sch "sch\tss\t*\tdc\timaster\t*"}
        {drop sch "sch\ttt\t*\tdc\timaster\t-20\t*"} {drop sch "sch\ttt\t*\tdc\timaster\t85\t*"}}] {master_current}] st out table
    assert {[status $table master_current sch kit dc] eq "FAIL"} "[status $table master_current sch kit dc]"
    assert {[string match "*1 of 9 corner-temperatures; missing tt/-20C,*" [dict get [tline $table master_current sch kit dc] note]]} "note: [dict get [tline $table master_current sch kit dc] note]"
    assert {$st == 1} "exit $st"
}

# --- coverage: the full grid of spec/corners.tsv, both supply ends, every final supply -----------
# Each case removes one item while every other one stays; the row must fail and say what is missing.
foreach {name edits row rm bench pattern} {
    "every ff and ss line deleted" {{drop sch "sch\tff\t*"} {drop sch "sch\tss\t*"}} master_current kit dc "*missing ff/-20C*ss/85C*"
    "one corner (ss/85C) of the master current missing" {{drop sch "sch\tss\tkit\tdc\timaster\t85\t*"}} master_current kit dc "*8 of 9*missing ss/85C*"
    "ff/27C missing its 3.6 V master current" {{drop sch "sch\tff\ttc\tdc\timaster\t27\t3.6\t*"}} master_current tc dc "*missing ff/27C at 3.6 V*"
    "ff/27C missing its 1.8 V master current (line sensitivity)" {{drop sch "sch\tff\tkit\tdc\timaster\t27\t1.8\t*"}} line_sensitivity kit dc "*lacking a supply end: ff/27C*"
    "the 3.6 V ramp results deleted" {{drop sch "sch\t*\tramp1u\ttsettle\t*\t3.6\t*"}} settle_time kit ramp1u "*missing *at 3.6 V*"
    "one final supply (ss/-20C 1 ms ramp to 1.8 V) missing" {{drop sch "sch\tss\ttc\tramp1m\ttsettle\t-20\t1.8\t*"}} settle_time tc ramp1m "*missing ss/-20C at 1.8 V*"
    "the 1.8 V compliance results deleted" {{drop sch "sch\t*\tcomp\tcompliance\t*\t1.8\t*"}} compliance kit comp "*missing *at 1.8 V*"
    "one final supply (tt/85C compliance at 3.6 V) missing" {{drop sch "sch\ttt\ttc\tcomp\tcompliance\t85\t3.6\t*"}} compliance tc comp "*missing tt/85C at 3.6 V*"
    "one corner (ff/-20C) of the quiescent current at the end of the 1 us ramp missing" {{drop sch "sch\tff\tkit\tramp1u\tiq\t-20\t*"}} quiescent_current kit ramp1u "*missing ff/-20C*"
    "the quiescent current of the 1 ms ramp deleted" {{drop sch "sch\t*\ttc\tramp1m\tiq\t*"}} quiescent_current tc ramp1m "*no ramp1m/iq data*"
} {
    test "coverage: $name -> FAIL" [string map [list @E@ [list $edits] @ROW@ $row @RM@ $rm @B@ $bench @P@ $pattern @N@ [string map {" " _ ( "" ) "" / _} $name]] {
        lassign [run_check [plant cov_@N@ @E@] {@ROW@}] st out table
        set l [tline $table @ROW@ sch @RM@ @B@]
        assert {[dict get $l status] ne "PASS"} "part @RM@ @B@ [dict get $l status]"
        assert {[status $table @ROW@ sch] ne "PASS"} "verdict [status $table @ROW@ sch]"
        assert {[string match {@P@} [dict get $l note]]} "note: [dict get $l note]"
        assert {$st == 1} "exit $st"
        say "check exit $st: @ROW@ sch @RM@ @B@ [dict get $l status]: [dict get $l note]"
    }]
}

# --- the master current over the whole supply sweep: a dip in the middle of the range ---------
foreach {name value want} {
    "64.9 nA at 2.65 V (ends pass)" 6.49e-08 FAIL
    "135.1 nA at 2.65 V (ends pass)" 1.351e-07 FAIL
    "65 nA at 2.65 V" 6.5e-08 PASS
} {
    test "master current $name at one corner, all others pass -> $want" [string map [list @V@ $value @S@ $want] {
        lassign [run_check [plant mid_@V@ {{append sch "sch\tff\tkit\tdc\timaster\t27\t2.65\t@V@"}}] {master_current}] st out table
        assert {[status $table master_current sch] eq "@S@"} "verdict [status $table master_current sch]"
        assert {[status $table master_current sch tc dc] eq "PASS"} "tc part"
        assert {$st == ("@S@" eq "PASS" ? 0 : 1)} "exit $st"
        if {"@S@" eq "FAIL"} { assert {[string match "*ff/27C/2.65V*" [dict get [tline $table master_current sch kit dc] worst]]} "worst point not named" }
    }]
}

# --- quiescent current at the end of the ramps, and the start-up's own current (design target) ---
foreach {bench rm} {ramp1u kit ramp1m tc} {
    foreach {v want} {5e-07 PASS 5.001e-07 FAIL} {
        test "quiescent current at the end of the $bench ramp ($rm, ss/85C) = $v -> $want" [string map [list @B@ $bench @R@ $rm @V@ $v @S@ $want] {
            lassign [run_check [plant iqramp_@B@_@V@ {{set sch ss @R@ @B@ iq 85 3.3 @V@}}] {quiescent_current}] st out table
            assert {[status $table quiescent_current sch @R@ @B@] eq "@S@"} "part [status $table quiescent_current sch @R@ @B@]"
            assert {[status $table quiescent_current sch @R@ dc] eq "PASS"} "dc part"
            assert {[status $table quiescent_current sch] eq "@S@"} "verdict"
            assert {$st == ("@S@" eq "PASS" ? 0 : 1)} "exit $st"
        }]
    }
    foreach {v want} {1e-09 PASS 1.001e-09 FAIL -1.001e-09 FAIL} {
        test "design target startup_current: $bench $rm ff/-20C/3.6V = $v -> $want" [string map [list @B@ $bench @R@ $rm @V@ $v @S@ $want] {
            lassign [run_check [plant ist_@B@_@V@ {{set pex ff @R@ @B@ istartup -20 3.6 @V@}}] {startup_current}] st out table
            assert {[status $table startup_current pex @R@ @B@] eq "@S@"} "part [status $table startup_current pex @R@ @B@]"
            assert {[status $table startup_current pex] eq "@S@"} "verdict"
            assert {[status $table startup_current sch] eq "PASS"} "other view"
            assert {$st == ("@S@" eq "PASS" ? 0 : 1)} "exit $st"
            if {"@S@" eq "FAIL"} { say "check exit $st: startup_current pex @R@ @B@ [dict get [tline $table startup_current pex @R@ @B@] figure] nA FAIL" }
        }]
    }
}
test "design target startup_current with no istartup data -> NOT BUILT; exit 1 when in the met list" {
    lassign [run_check [plant ist_none {{drop sch "*\tistartup\t*"}}] {startup_current}] st out table
    assert {[status $table startup_current sch] eq "NOT BUILT" && $st == 1} "[status $table startup_current sch] exit $st"
}
test "design target ideal_elements = 1 -> FAIL; missing -> NOT BUILT (exit 1 in the met list)" {
    set t [string map {"ideal_elements\t0" "ideal_elements\t1"} [slurp [file join $::base signoff signoff.tsv]]]
    lassign [run_check [plant ideal_1 [list [list signoff $t]]] {ideal_elements}] st out table
    assert {[status $table ideal_elements layout - signoff] eq "FAIL" && $st == 1} "one: exit $st"
    set t [regsub -line {^ideal_elements\t0$} [slurp [file join $::base signoff signoff.tsv]] ""]
    lassign [run_check [plant ideal_none [list [list signoff $t]]] {ideal_elements}] st out table
    assert {[status $table ideal_elements layout - signoff] eq "NOT BUILT" && $st == 1} "missing: exit $st"
}
test "design targets are printed apart from the specification's rows" {
    lassign [run_check [plant targets_apart {}]] st out table
    set i [string first "Design targets of the project" $out]
    assert {$i > 0} "no heading for the design targets"
    assert {[string first "startup_current" $out] > $i && [string first "master_current" $out] < $i} "targets not after the heading"
    assert {[dict get [tline $table startup_current sch] class] eq "target"} "class"
}
test "startup_current greatest: {1e-16 5e-16} in both orders -> 5e-07 nA at ff/85C" {
    set a [rec tt kit ramp1u istartup 27 1.8 1e-16]
    set b [rec ff kit ramp1u istartup 85 1.8 5e-16]
    set targets [check::read_spec [file join $::root spec targets.tsv] {target}]
    foreach recs [list [list $a $b] [list $b $a]] {
        set lines [check::evaluate_targets $targets $::cond {sch} $recs {}]
        set l [tline $lines startup_current sch kit ramp1u]
        assert {[dict get $l figure] eq "5e-07" && [string match "ff/85C/*" [dict get $l worst]]} "[dict get $l figure] at [dict get $l worst]"
    }
}
test "master current without the typical corner -> FAIL" {
    lassign [run_check [plant cov_notyp {{drop sch "sch\ttt\t*\tdc\timaster\t27\t*"}}] {master_current}] st out table
    assert {[status $table master_current sch] eq "FAIL" && $st == 1} "[status $table master_current sch] exit $st"
}
test "master current without the 3.6 V end of the supply range -> master current and line sensitivity FAIL" {
    lassign [run_check [plant cov_vdd {{drop sch "sch\t*\tdc\timaster\t*\t3.6\t*"}}] {master_current line_sensitivity}] st out table
    assert {[status $table master_current sch] eq "FAIL"} "master [status $table master_current sch]"
    assert {[status $table line_sensitivity sch] eq "FAIL"} "line [status $table line_sensitivity sch]"
    assert {$st == 1} "exit $st"
}
test "values outside the specified conditions are reported, not judged (200 nA at 1.5 V, 125 C)" {
    lassign [run_check [plant outside {{append sch "sch\ttt\tkit\tdc\timaster\t27\t1.5\t2e-07"}
        {append sch "sch\ttt\tkit\tdc\timaster\t125\t3.3\t2e-07"}}] {master_current}] st out table
    assert {[status $table master_current sch] eq "PASS" && $st == 0} "[status $table master_current sch] exit $st"
    assert {[string match "*2 values outside the specified conditions not judged*" [dict get [tline $table master_current sch kit dc] note]]} "not reported"
}

# --- worst values: unequal inputs in both orders --------------------------------------------------

test "extremes: {80 120} and {120 80} give least 80 and greatest 120" {
    foreach items {{{80 a} {120 b}} {{120 b} {80 a}}} {
        set e [check::extremes $items]
        assert {[dict get $e least] == 80 && [dict get $e least_at] eq "a"} "least [dict get $e least] at [dict get $e least_at] for {$items}"
        assert {[dict get $e greatest] == 120 && [dict get $e greatest_at] eq "b"} "greatest [dict get $e greatest] at [dict get $e greatest_at] for {$items}"
    }
}
test "master current least/greatest: 80 and 120 nA in both orders" {
    set a [rec ss kit dc imaster -20 1.8 8e-08]
    set b [rec ff kit dc imaster 85 3.6 1.2e-07]
    foreach recs [list [list $a $b] [list $b $a]] {
        set l [tline [eval_planted $recs] master_current sch kit dc]
        assert {[dict get $l figure] eq "80..120"} "figure [dict get $l figure]"
        assert {[dict get $l worst] eq "least ss/-20C/1.8V; greatest ff/85C/3.6V"} "worst [dict get $l worst]"
        set v [tline [eval_planted $recs] master_current sch]
        assert {[dict get $v figure] eq "80..120"} "verdict figure [dict get $v figure]"
    }
}
test "master current: the least and greatest of kit and tc combine right in both orders" {
    set a [rec ss kit dc imaster -20 1.8 8e-08]
    set b [rec ff tc dc imaster 85 3.6 1.2e-07]
    foreach recs [list [list $a $b] [list $b $a]] {
        set v [tline [eval_planted $recs] master_current sch]
        assert {[dict get $v figure] eq "80..120"} "verdict figure [dict get $v figure]"
        assert {[dict get $v worst] eq "least kit:ss/-20C/1.8V; greatest tc:ff/85C/3.6V"} "worst [dict get $v worst]"
    }
}
test "line sensitivity greatest: 1 and 2 %/V in both orders" {
    # tt/27C: 100 -> 103.6 nA (2 %/V); ss/-20C: 100 -> 101.8 nA (1 %/V)
    set r [list [rec tt kit dc imaster 27 1.8 1e-07] [rec tt kit dc imaster 27 3.6 1.036e-07] \
               [rec ss kit dc imaster -20 1.8 1e-07] [rec ss kit dc imaster -20 3.6 1.018e-07]]
    foreach recs [list $r [lreverse $r]] {
        set l [tline [eval_planted $recs] line_sensitivity sch kit dc]
        assert {[dict get $l figure] eq "2"} "figure [dict get $l figure]"
        assert {[dict get $l worst] eq "iout:tt/27C"} "worst [dict get $l worst]"
    }
}
test "line sensitivity uses I(1.8 V) as the reference and the supply ends, in both orders of supply" {
    set r [list [rec tt kit dc imaster 27 1.8 1e-07] [rec tt kit dc imaster 27 3.6 1.036e-07]]
    foreach recs [list $r [lreverse $r]] {
        set ls [check::line_sensitivity $recs 1.8 3.6]
        set v [lindex [dict get $ls items] 0 0]
        assert {abs($v - 2.0) < 1e-9} "line sensitivity $v, want 2 %/V"
    }
}
foreach {row bench qty unit lo hi wantfig} {
    quiescent_current dc iq A 3e-07 4e-07 400
    settle_time ramp1u tsettle s 5e-05 0.00015 150
    settle_time ramp1m tsettle s 5e-05 0.00015 150
    compliance comp compliance % 0.5 1.5 1.5
    compliance comp compliance % -0.5 -1.5 1.5
} {
    test "$row $bench/$qty greatest: {$lo $hi} in both orders -> $wantfig" [string map [list @ROW@ $row @B@ $bench @Q@ $qty @LO@ $lo @HI@ $hi @W@ $wantfig] {
        set vdd [expr {"@Q@" eq "iq" ? 3.3 : 1.8}]
        set a [rec tt kit @B@ @Q@ 27 $vdd @LO@]
        set b [rec ff kit @B@ @Q@ 85 $vdd @HI@]
        foreach recs [list [list $a $b] [list $b $a]] {
            set l [tline [eval_planted $recs] @ROW@ sch kit @B@]
            assert {[dict get $l figure] eq "@W@"} "figure [dict get $l figure]"
            # the rows over every output name the output (IOUT here) before the corner
            set out [expr {"@ROW@" in {settle_time compliance} ? "iout:" : ""}]
            assert {[string match "${out}ff/85C/*" [dict get $l worst]]} "worst [dict get $l worst]"
            set v [tline [eval_planted $recs] @ROW@ sch]
            assert {[dict get $v figure] eq "@W@"} "verdict figure [dict get $v figure]"
        }
    }]
}
test "sign-off quantity given twice: the greater is taken, in both orders" {
    foreach vals {{{0 a:1} {2 b:1}} {{2 b:1} {0 a:1}}} {
        set l [tline [eval_planted {} [dict create drc_magic_errors $vals]] drc_magic_errors layout - signoff]
        assert {[dict get $l figure] eq "2" && [dict get $l status] eq "FAIL"} "figure [dict get $l figure] [dict get $l status]"
    }
}
test "the whole passing set read in reverse line order gives the same table" {
    lassign [run_check [plant fwd {}]] st1 out1 t1
    lassign [run_check [plant rev {{reverse sch} {reverse pex}}]] st2 out2 t2
    assert {[llength $t1] == [llength $t2] && [llength $t1] > 0} "table lengths"
    foreach a $t1 b $t2 {
        foreach k {row view resmodel bench figure status} {
            assert {[dict get $a $k] eq [dict get $b $k]} "[dict get $a row] [dict get $a view] [dict get $a resmodel] [dict get $a bench]: $k '[dict get $a $k]' vs '[dict get $b $k]'"
        }
    }
}

# --- inputs that cannot be read: hard failure, exit 2, no table ----------------------------------

foreach {name edits pattern} {
    "garbled line (7 fields)" {{append sch "sch\ttt\tkit\tdc\timaster\t27\t1e-07"}} "*fields*"
    "garbled line (spaces for tabs)" {{append sch "sch tt kit dc imaster 27 1.8 1e-07"}} "*fields*"
    "garbled value" {{set sch tt kit dc imaster 27 1.8 1e-07x}} "*not a number*"
    "hex value" {{set sch tt kit dc imaster 27 1.8 0x10}} "*not a number*"
    "unknown resistor model" {{append sch "sch\ttt\tkits\tdc\timaster\t27\t1.8\t1e-07"}} "*resistor model*"
    "unknown corner" {{append sch "sch\txx\tkit\tdc\timaster\t27\t1.8\t1e-07"}} "*corner*"
    "line of another view" {{append sch "pex\ttt\tkit\tdc\timaster\t27\t1.8\t1e-07"}} "*view*"
    "non-numeric temperature" {{append sch "sch\ttt\tkit\tdc\timaster\thot\t1.8\t1e-07"}} "*temperature*"
    "two different master currents at one condition" {{append sch "sch\ttt\tkit\tdc\timaster\t27\t1.8\t1.1e-07"}} "*two values*"
    "missing results file" {{rmfile pex}} "*missing*"
    "missing required view" {{rmview pex}} "*required view 'pex'*"
    "empty results file" {{write sch ""}} "*empty*"
    "results file with a header only" {{write sch "# view\tcorner\tresmodel\tbench\tquantity\ttemp\tvdd\tvalue\n"}} "*empty*"
    "missing sign-off folder" {{rmsignoff}} "*sign-off*"
    "empty sign-off file" {{signoff ""}} "*empty*"
    "garbled sign-off line" {{signoff "drc_magic_errors\t0\textra\n"}} "*quantity value*"
    "garbled sign-off value" {{signoff "drc_magic_errors\tzero\n"}} "*not a number*"
    "fractional error count" {{signoff "drc_magic_errors\t0.5\n"}} "*whole number*"
} {
    test "$name -> exit 2, no table" [string map [list @E@ [list $edits] @P@ $pattern @N@ [string map {" " _ ( "" ) ""} $name]] {
        lassign [run_check [plant hard_@N@ @E@]] st out table
        assert {$st == 2} "exit $st: $out"
        assert {[string match "@P@" $out]} "message: $out"
        assert {![llength $table]} "a table was written"
    }]
}
test "nan value -> exit 2 and the row FAIL (even with an empty met list)" {
    lassign [run_check [plant nan {{set sch ff kit dc imaster 85 3.6 nan}}]] st out table
    assert {$st == 2} "exit $st"
    assert {[string match "*unmeasured (nan)*" $out]} "message"
    assert {[status $table master_current sch] eq "FAIL"} "master_current [status $table master_current sch]"
    assert {[status $table line_sensitivity sch] eq "FAIL"} "line_sensitivity [status $table line_sensitivity sch]"
}
test "nan in the sign-off results -> exit 2 and the row FAIL" {
    set t [string map {"lvs_errors\t0" "lvs_errors\tnan"} [slurp [file join $::base signoff signoff.tsv]]]
    lassign [run_check [plant nan_so [list [list signoff $t]]]] st out table
    assert {$st == 2} "exit $st"
    assert {[status $table lvs_errors layout - signoff] eq "FAIL"} "status"
}
test "a hard failure removes the table of an earlier run" {
    set dir [plant stale {}]
    lassign [run_check $dir] st out table
    assert {$st == 0 && [llength $table]} "first run exit $st"
    file delete [file join $dir sim sch results.tsv]
    lassign [run_check $dir] st out table
    assert {$st == 2 && ![llength $table]} "second run exit $st, table [llength $table] lines"
}
test "garbled met list (a row not in the specification) -> exit 2" {
    lassign [run_check [plant badmet {}] {master_curent}] st out
    assert {$st == 2 && [string match "*not a row of the specification*" $out]} "exit $st: $out"
}
test "missing met list, missing or garbled specification, unknown option -> exit 2" {
    set dir [plant badspec {}]
    set out [file join $dir out]
    lassign [run_cmd tclsh $::checktcl -results $dir/sim -signoff $dir/signoff -out $out -met $dir/none.txt] st msg
    assert {$st == 2} "missing met: exit $st"
    spit $dir/met.txt ""
    lassign [run_cmd tclsh $::checktcl -results $dir/sim -signoff $dir/signoff -out $out -met $dir/met.txt -spec $dir/none.tsv] st msg
    assert {$st == 2} "missing spec: exit $st"
    spit $dir/spec.tsv "[slurp [file join $::root spec specification.tsv]]oops\n"
    lassign [run_cmd tclsh $::checktcl -results $dir/sim -signoff $dir/signoff -out $out -met $dir/met.txt -spec $dir/spec.tsv] st msg
    assert {$st == 2} "garbled spec: exit $st"
    lassign [run_cmd tclsh $::checktcl -bogus 1] st msg
    assert {$st == 2} "unknown option: exit $st"
}
test "a specification row the check cannot compute -> exit 2" {
    set dir [plant extrarow {}]
    spit $dir/spec.tsv "[slurp [file join $::root spec specification.tsv]]new_row\tbinding\tsomething\t-\t-\t1\t%\tcorners tt/ff/ss\n"
    spit $dir/met.txt ""
    lassign [run_cmd tclsh $::checktcl -results $dir/sim -signoff $dir/signoff -out $dir/out -met $dir/met.txt -spec $dir/spec.tsv] st msg
    assert {$st == 2 && [string match "*no computation*" $msg]} "exit $st: $msg"
}
test "a design target the check cannot compute, or one missing -> exit 2" {
    set dir [plant extratarget {}]
    spit $dir/met.txt ""
    spit $dir/targets.tsv "[slurp [file join $::root spec targets.tsv]]new_target\ttarget\tsomething\t-\t-\t1\tnA\tthe project's design target, not a row of the specification\n"
    lassign [run_cmd tclsh $::checktcl -results $dir/sim -signoff $dir/signoff -out $dir/out -met $dir/met.txt -targets $dir/targets.tsv] st msg
    assert {$st == 2 && [string match "*design targets: row 'new_target' has no computation*" $msg]} "extra: exit $st: $msg"
    spit $dir/targets2.tsv [regsub -line {^ideal_elements\t.*\n} [slurp [file join $::root spec targets.tsv]] ""]
    lassign [run_cmd tclsh $::checktcl -results $dir/sim -signoff $dir/signoff -out $dir/out -met $dir/met.txt -targets $dir/targets2.tsv] st msg
    assert {$st == 2 && [string match "*ideal_elements*missing*" $msg]} "missing: exit $st: $msg"
}
test "-views {sch} reads only sch and says the pex results were not read" {
    set dir [plant onlysch {}]
    lassign [run_check $dir {} -views sch] st out table
    assert {$st == 0} "exit $st"
    assert {[string match "*Not read*pex/results.tsv*" $out]} "pex not reported as not read"
    foreach l $table { assert {[dict get $l view] ne "pex"} "a pex line" }
}

# --- the unmet list -------------------------------------------------------------------------------

proc run_unmet {args} { return [run_cmd tclsh $::unmettcl {*}$args] }
test "unmet list holds the not-built scope items and leaves the built ones out" {
    # driven by the committed scope file: every item not built or partial is listed, no built one
    lassign [run_unmet -table [file join $::work nowhere table.tsv]] st out
    assert {$st == 0} "exit $st"
    set scope [file join $::root spec scope.tsv]
    set nb 0; set nbuilt 0
    foreach line [lrange [split [string trim [read [set h [open $scope]]][close $h]] \n] 1 end] {
        lassign [split $line \t] item kind status
        if {$status eq "built"} {
            incr nbuilt
            assert {[string first ": $item: " $out] < 0} "built item '$item' listed"
        } else {
            incr nb
            assert {[string first "$item: $status" $out] >= 0} "'$item' ($status) not in the list"
        }
    }
    assert {$nb > 0 && $nbuilt > 0} "scope file has $nb unbuilt and $nbuilt built items"
}
test "unmet list without a check table says so and lists every row as not checked" {
    lassign [run_unmet -table [file join $::work nowhere table.tsv]] st out
    assert {[string match "*not found: the check has not run*" $out]} "not said"
    foreach r $::spec {
        assert {[string match "*row [dict get $r id] (*NOT CHECKED*" $out]} "[dict get $r id] not listed"
    }
}
test "unmet list heading counts its lines" {
    lassign [run_unmet -table [file join $::work pass out table.tsv]] st out
    set lines [split [string trimright $out \n] \n]
    set i [lsearch -glob $lines "UNMET LIST (*"]
    assert {$i >= 0} "no heading"
    regexp {UNMET LIST \(([0-9]+) items\)} [lindex $lines $i] -> n
    assert {$n == [llength $lines] - $i - 1} "heading says $n, [expr {[llength $lines] - $i - 1}] lines follow"
}
test "unmet list from a failing check lists the row with its figure; passing rows are left out" {
    set dir [file join $::work mc_kit_sch_1.352e-07]
    lassign [run_unmet -table [file join $dir out table.tsv]] st out
    assert {$st == 0} "exit $st"
    assert {[string match "*row master_current (binding): FAIL; figure: sch 84..135.2 nA FAIL*" $out]} "master_current not listed: $out"
    assert {[string first "row quiescent_current" $out] < 0} "a passing row listed"
    assert {[string match "*row stretch_spread (stretch): FAIL*" $out]} "failing stretch row not listed"
}
foreach {name text pattern} {
    "garbled scope line" "item\tkind\tstatus\tnote\nCTAT branch\tcell not-built\tx\n" "*fields*"
    "unknown scope status" "item\tkind\tstatus\tnote\nCTAT branch\tcell\tdone\tx\n" "*status*"
    "unknown scope kind" "item\tkind\tstatus\tnote\nCTAT branch\tcircuit\tbuilt\tx\n" "*kind*"
    "scope header missing" "CTAT branch\tcell\tbuilt\tx\n" "*header*"
    "empty scope file" "" "*empty*"
} {
    test "unmet.tcl on a $name -> non-zero" [string map [list @T@ [list $text] @P@ $pattern @N@ [string map {" " _} $name]] {
        set f [file join $::work unmet @N@.tsv]
        spit $f @T@
        lassign [run_unmet -scope $f -table [file join $::work pass out table.tsv]] st out
        assert {$st != 0} "exit $st"
        assert {[string match "@P@" $out]} "message: $out"
    }]
}
test "unmet.tcl on a missing scope file or a garbled check table -> non-zero" {
    lassign [run_unmet -scope [file join $::work unmet none.tsv]] st out
    assert {$st != 0} "missing scope: exit $st"
    set f [file join $::work unmet table.tsv]
    spit $f "[slurp [file join $::work pass out table.tsv]]master_current\tbinding\n"
    lassign [run_unmet -table $f] st out
    assert {$st != 0} "garbled table: exit $st"
    spit $f "[slurp [file join $::work pass out table.tsv]]master_current\tbinding\tsch\tall\tall\t-\t-\tnA\t65..135\tOK\t-\n"
    lassign [run_unmet -table $f] st out
    assert {$st != 0} "unknown status: exit $st"
}
test "the committed scope file, spec file and met list are readable by unmet.tcl" {
    lassign [run_unmet] st out
    assert {$st == 0} "exit $st: $out"
}

harness_done

#!/usr/bin/env tclsh
# The Monte Carlo bench (bench/mc.tcl, bench/mc.control) of the master current and of the
# distribution tree, the design target master_mismatch (check::judge_mc_master in
# signoff/check_lib.tcl) and the specification's mismatch rows mismatch_20n and stretch_mismatch
# (check::judge_mc_tree: each 20 nA output's rms deviation from the mean of the eight outputs of
# the same sample).
#  - The check on planted results: copies of the passing set tests/cases/check/pass/ (written by
#    the project, not measured; 40 samples a group, the master at a sigma of 2 %, the tree's
#    outputs at 0.8 to 2.1 %, tests/mc_helpers.tcl) under build/tests/mc/, one group replaced by
#    generated samples of a chosen sigma, figure, state or defect.
#  - The CI form's own results (build/sim/<view>/tt_kit_mc, read only): the master's mean and
#    sigma and the tree's figures recomputed here from the printed per-sample currents; the
#    tree's figures also against an estimate from the device notes' mismatch coefficients.
#  - Short runs of the bench (5 samples, schematic, tt, 27 C) under build/tests/mc/: the same
#    seed gives the same sample whatever its place in the list, different seeds differ, and the
#    planted faults tests/faults/mc_*.patch applied to copies of the bench.
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
source [file join $harness::root signoff check_lib.tcl]
source [file join $harness::root tests mc_helpers.tcl]
set R $harness::root
set W [file join $R build tests mc]
file delete -force $W
file mkdir $W
set base [file join $R tests cases check pass]
set checktcl [file join $R signoff check.tcl]
set cond [check::conditions [check::read_corners [file join $R spec corners.tsv]]]
set targets [check::read_spec [file join $R spec targets.tsv] {target}]
set row [check::spec_row $targets master_mismatch]
set NCI [dict get $cond mc_ci]

# --- planting ---------------------------------------------------------------------------------

# The lines of one Monte Carlo group: n samples of the given mean and sigma (%): sample k is
# mean * (1 + sigma/100 * z_k), z_k evenly spaced with mean 0 and sample standard deviation 1,
# so that the samples give exactly that mean and sigma. Options: -states {k ...} samples with
# state 0; -nbad N (default: their count); -sigma_printed S (the sigma line, default sigma).
proc mc_group {view vdd n mean sigma args} {
    set o [dict merge [dict create -states {} -nbad "" -sigma_printed $sigma -corner tt -temp 27] $args]
    set h [expr {($n + 1) / 2.0}]
    set su 0.0
    for {set k 1} {$k <= $n} {incr k} { set su [expr {$su + ($k - $h) ** 2}] }
    set sd [expr {sqrt($su / ($n - 1))}]
    set pre [list $view [dict get $o -corner] kit mc]
    set t [dict get $o -temp]
    set out [list [join [concat $pre [list inom $t $vdd [format %.10g $mean]]] \t]]
    for {set k 1} {$k <= $n} {incr k} {
        set x [expr {$mean * (1 + $sigma / 100.0 * ($k - $h) / $sd)}]
        lappend out [join [concat $pre [list imaster_s$k $t $vdd [format %.10g $x]]] \t]
        lappend out [join [concat $pre [list state_s$k $t $vdd [expr {$k in [dict get $o -states] ? 0 : 1}]]] \t]
    }
    set nbad [dict get $o -nbad]
    if {$nbad eq ""} { set nbad [llength [dict get $o -states]] }
    lappend out [join [concat $pre [list mean_master $t $vdd [format %.10g $mean]]] \t]
    lappend out [join [concat $pre [list sigma_master $t $vdd [dict get $o -sigma_printed]]] \t]
    lappend out [join [concat $pre [list nbad_master $t $vdd $nbad]] \t]
    return $out
}

# Copies the passing set to build/tests/mc/NAME; for each {view vdd lines} of GROUPS replaces the
# mc lines of that view and supply by LINES; EDITS then apply in turn, each {VIEW GLOB} (drop the
# lines matching GLOB) or {VIEW GLOB NEWLINE} (replace them). Returns the case folder.
proc plant {name groups {edits {}}} {
    set dir [file join $::W $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::base sim] [file join $dir sim]
    file copy [file join $::base signoff] [file join $dir signoff]
    foreach g $groups {
        lassign $g view vdd lines
        set f [file join $dir sim $view results.tsv]
        set keep {}; set hit 0
        foreach l [split [string trimright [nabra::slurp $f] \n] \n] {
            set x [split $l \t]
            if {[lindex $x 3] eq "mc" && [lindex $x 6] == $vdd} { incr hit; continue }
            lappend keep $l
        }
        if {!$hit} { error "plant $name: no mc lines at $view $vdd V" }
        nabra::spit $f "[join [concat $keep $lines] \n]\n"
    }
    foreach e $edits {
        lassign $e view pat new
        set f [file join $dir sim $view results.tsv]
        set out {}; set hit 0
        foreach l [split [string trimright [nabra::slurp $f] \n] \n] {
            if {[string match $pat $l]} { incr hit; if {[llength $e] == 3} { lappend out $new }; continue }
            lappend out $l
        }
        if {!$hit} { error "plant $name: nothing matches '$pat'" }
        nabra::spit $f "[join $out \n]\n"
    }
    return $dir
}

# Runs the check on a case folder with MET (default master_mismatch) in the met list; returns
# {status output table}.
proc run_check {dir {met master_mismatch}} {
    nabra::spit [file join $dir met.txt] "[join $met \n]\n"
    set out [file join $dir out]
    lassign [run_cmd tclsh $::checktcl -results [file join $dir sim] -signoff [file join $dir signoff] \
        -out $out -met [file join $dir met.txt]] st text
    set table {}
    if {[file exists [file join $out table.tsv]]} { set table [check::read_table [file join $out table.tsv]] }
    return [list $st $text $table]
}
proc tline {table view rm} {
    foreach l $table {
        if {[dict get $l row] eq "master_mismatch" && [dict get $l view] eq $view && [dict get $l resmodel] eq $rm} { return $l }
    }
    error "no master_mismatch line $view $rm in the table"
}
# The gate's own verdict, for the output under a failing case.
proc verdict_text {st table} {
    set v [tline $table all all]
    set s "check exit $st: master_mismatch verdict [dict get $v figure] % [dict get $v status] (worst [dict get $v worst])"
    foreach view {sch pex} {
        if {![catch {tline $table $view kit} p] && [dict get $p status] ne "PASS"} {
            append s "\n$view kit: [dict get $p status]; [dict get $p note]"
        }
    }
    return $s
}

# --- the check on planted results --------------------------------------------------------------

test "passing set: master_mismatch PASS at 2 % on both views, exit 0 with it in the met list" {
    lassign [run_check [plant pass {}]] st out table
    assert {$st == 0} "exit $st: $out"
    assert {[dict get [tline $table all all] status] eq "PASS" && [dict get [tline $table all all] figure] eq "2"} "verdict [tline $table all all]"
    foreach v {sch pex} { assert {[dict get [tline $table $v kit] status] eq "PASS"} "$v part" }
}
foreach {view vdd sigma want} {
    sch 3.6 3.001 FAIL
    sch 3.6 3.0 PASS
    pex 1.8 3.001 FAIL
    pex 1.8 3.0 PASS
    sch 1.8 -3.001 FAIL
    pex 3.6 -0.5 FAIL
} {
    test "master_mismatch: $view $vdd V sigma $sigma % (the other view and supply at 2 %) -> $want" [string map [list @V@ $view @D@ $vdd @S@ $sigma @W@ $want] {
        # a negative sigma is written by the bench only if it is wrong: it fails at any size
        set lines [mc_group @V@ @D@ $::NCI 9.1e-08 [expr {abs(@S@)}] -sigma_printed @S@]
        lassign [run_check [plant sig_@V@_@D@_@S@ [list [list @V@ @D@ $lines]]]] st out table
        set v [tline $table all all]
        assert {[dict get $v status] eq "@W@"} "verdict [dict get $v status] [dict get $v figure]: [dict get [tline $table @V@ kit] note]"
        assert {$st == ("@W@" eq "PASS" ? 0 : 1)} "exit $st"
        set other [expr {"@V@" eq "sch" ? "pex" : "sch"}]
        assert {[dict get [tline $table $other kit] status] eq "PASS"} "the other view"
        if {@S@ > 0} { assert {[dict get $v figure] eq [check::fmt @S@]} "figure [dict get $v figure]" }
        if {"@W@" eq "FAIL"} { say [verdict_text $st $table] }
    }]
}
test "master_mismatch: one sample in a wrong state (state 0, nbad 1) at sigma 2 % -> FAIL" {
    lassign [run_check [plant bad1 [list [list sch 1.8 [mc_group sch 1.8 $::NCI 9.1e-08 2 -states 7]]]]] st out table
    assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "verdict [tline $table all all] exit $st"
    assert {[string match "*1 of $::NCI samples in a wrong state*" [dict get [tline $table sch kit] note]]} "note [dict get [tline $table sch kit] note]"
    say [verdict_text $st $table]
}
test "master_mismatch: nbad and the samples' states disagree (state 0 with nbad 0; nbad 1 with every state 1) -> FAIL" {
    lassign [run_check [plant bad2 [list [list pex 3.6 [mc_group pex 3.6 $::NCI 9.1e-08 2 -states 12 -nbad 0]]]]] st out table
    assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "state 0, nbad 0: [tline $table all all]"
    say [verdict_text $st $table]
    lassign [run_check [plant bad3 [list [list pex 3.6 [mc_group pex 3.6 $::NCI 9.1e-08 2 -nbad 1]]]]] st out table
    assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "nbad 1, states 1: [tline $table all all]"
    say [verdict_text $st $table]
}
test "master_mismatch: a sample missing, given twice or beyond the CI count -> FAIL" {
    foreach {name edit} [list \
        missing [list pex "pex\ttt\tkit\tmc\timaster_s13\t27\t3.6\t*"] \
        twice [list sch "sch\ttt\tkit\tmc\tstate_s40\t27\t1.8\t*" "sch\ttt\tkit\tmc\tstate_s40\t27\t1.8\t1\nsch\ttt\tkit\tmc\tstate_s40\t27\t1.8\t1"] \
        beyond [list sch "sch\ttt\tkit\tmc\tnbad_master\t27\t1.8\t*" "sch\ttt\tkit\tmc\tnbad_master\t27\t1.8\t0\nsch\ttt\tkit\tmc\timaster_s41\t27\t1.8\t9.1e-08\nsch\ttt\tkit\tmc\tstate_s41\t27\t1.8\t1"]] {
        lassign [run_check [plant sample_$name {} [list $edit]]] st out table
        assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "$name: [tline $table all all] exit $st"
        say "$name: [verdict_text $st $table]"
    }
}
test "master_mismatch: a garbled sample line (value, or a field missing) -> exit 2, no table" {
    foreach {name new} [list value "sch\ttt\tkit\tmc\timaster_s5\t27\t1.8\t9.1e-08x" \
                             field "sch\ttt\tkit\tmc\timaster_s5\t27\t9.1e-08"] {
        set dir [plant garbled_$name {} [list [list sch "sch\ttt\tkit\tmc\timaster_s5\t27\t1.8\t*" $new]]]
        lassign [run_check $dir] st out table
        assert {$st == 2 && ![llength $table]} "$name: exit $st"
        say "$name: [lindex [split [string trim $out] \n] 0]"
    }
}
test "master_mismatch: an unmeasured (nan) sample -> FAIL, and the check exits 2" {
    lassign [run_check [plant nan {} [list [list sch "sch\ttt\tkit\tmc\timaster_s2\t27\t3.6\t*" "sch\ttt\tkit\tmc\timaster_s2\t27\t3.6\tnan"]]]] st out table
    assert {$st == 2 && [dict get [tline $table all all] status] eq "FAIL"} "exit $st [tline $table all all]"
    say [verdict_text $st $table]
}
test "master_mismatch: the 3.6 V supply missing on one view -> FAIL; a view without Monte Carlo results -> NOT BUILT" {
    lassign [run_check [plant nosupply {} [list [list sch "sch\ttt\tkit\tmc\t*\t27\t3.6\t*"]]]] st out table
    assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "supply: [tline $table all all]"
    assert {[string match "*missing tt/27C at 3.6 V*" [dict get [tline $table sch kit] note]]} "note [dict get [tline $table sch kit] note]"
    say [verdict_text $st $table]
    lassign [run_check [plant noview {} [list [list pex "pex\t*\tmc\t*"]]]] st out table
    assert {[dict get [tline $table all all] status] eq "NOT BUILT" && $st == 1} "view: [tline $table all all]"
    assert {[dict get [tline $table pex kit] status] eq "NOT BUILT"} "pex part"
    say [verdict_text $st $table]
}
test "master_mismatch: a sigma the samples do not give (halved; over n instead of n - 1) -> FAIL" {
    set n $::NCI
    foreach {name printed} [list half 2 n_not_n1 [format %.6g [expr {4.0 * sqrt(($n - 1.0) / $n)}]]] {
        lassign [run_check [plant sig_$name [list [list sch 1.8 [mc_group sch 1.8 $n 9.1e-08 4 -sigma_printed $printed]]]]] st out table
        assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "$name: [tline $table all all]"
        assert {[string match "*but the samples give 4 %*" [dict get [tline $table sch kit] note]]} "$name note [dict get [tline $table sch kit] note]"
        say "$name (printed $printed %): [verdict_text $st $table]"
    }
}
test "master_mismatch: the greatest over views and supplies, records in either order" {
    set recs {}
    foreach {view vdd s} {sch 1.8 1.0 sch 3.6 1.5 pex 1.8 2.5 pex 3.6 0.5} {
        foreach l [mc_group $view $vdd $::NCI 9.1e-08 $s] {
            lassign [split $l \t] v c m b q t d val
            lappend recs [list $v $c $m $b $q [expr {double($t)}] [expr {double($d)}] [check::value $val] planted]
        }
    }
    set grid [list [list tt 27]]
    foreach order [list $recs [lreverse $recs]] {
        set lines [check::master_mismatch_lines $::row $order {sch pex} $::NCI $grid {1.8 3.6}]
        set v [lindex $lines end]
        assert {[dict get $v figure] eq "2.5" && [string match "pex:kit:tt/27C/1.8V" [dict get $v worst]]} "[dict get $v figure] at [dict get $v worst]"
        assert {[dict get $v status] eq "PASS"} "status [dict get $v status]"
        set s [lindex $lines 0]
        assert {[dict get $s view] eq "sch" && [dict get $s figure] eq "1.5" && [string match "tt/27C/3.6V" [dict get $s worst]]} "sch part [dict get $s figure] at [dict get $s worst]"
    }
}

# --- the distribution tree's mismatch rows on planted results -----------------------------------

# The passing set's mc lines of one view and supply.
proc pass_group {view vdd} {
    set out {}
    foreach l [split [nabra::slurp [file join $::base sim $view results.tsv]] \n] {
        set x [split $l \t]
        if {[lindex $x 0] eq $view && [lindex $x 3] eq "mc" && [lindex $x 6] == $vdd} { lappend out $l }
    }
    return $out
}
# The passing set's figures of one view and supply: {eight figures dev}.
proc pass_figs {view vdd} { return [dict get $::mch::pass_figs $view $vdd] }
# A group for plant: the passing set's master lines of VIEW and VDD, and the tree lines of FIGS
# (mch::tree_lines with ARGS; -dev defaults to the passing set's).
proc tree_group {view vdd figs args} {
    set keep {}
    foreach l [pass_group $view $vdd] {
        if {![regexp {^(isrc|isnk|mismatch_|dev_iout)} [lindex [split $l \t] 4]]} { lappend keep $l }
    }
    set args [dict merge [dict create -dev [lindex [pass_figs $view $vdd] 1]] $args]
    return [list $view $vdd [concat $keep [mch::tree_lines $view $vdd [mch::imasters $keep] $figs {*}$args]]]
}
# The passing set's figures of VIEW and VDD with output O set to F.
proc figs_with {view vdd o f} {
    set figs [lindex [pass_figs $view $vdd] 0]
    lset figs [lsearch -exact $mch::outputs $o] $f
    return $figs
}
proc rline {table row view rm} {
    foreach l $table {
        if {[dict get $l row] eq $row && [dict get $l view] eq $view && [dict get $l resmodel] eq $rm} { return $l }
    }
    error "no $row line $view $rm in the table"
}
proc tree_text {st table view} {
    set v [rline $table mismatch_20n $view all]
    set p [rline $table mismatch_20n $view kit]
    return "check exit $st: mismatch_20n $view [dict get $v figure] % [dict get $v status] (worst [dict get $v worst]); kit part: [dict get $p note]"
}

test "passing set: the tree's planted lines are those mch::pass_tree_lines writes from the set's master currents" {
    foreach view {sch pex} {
        set lines [split [string trimright [nabra::slurp [file join $::base sim $view results.tsv]] \n] \n]
        set have {}
        foreach l $lines { set x [split $l \t]; if {[lindex $x 3] eq "mc" && [regexp {^(isrc|isnk|mismatch_|dev_iout)} [lindex $x 4]]} { lappend have $l } }
        set want [concat [mch::pass_tree_lines $view 1.8 $lines] [mch::pass_tree_lines $view 3.6 $lines]]
        assert {$have eq $want} "$view: the committed tree lines differ from what the helper writes ([llength $have] against [llength $want] lines)"
    }
}
test "passing set: mismatch_20n PASS on both views (sch 1.8 %, pex 2.1 %, at isnk2, 1.8 V), stretch_mismatch FAIL; exit 0 with mismatch_20n in the met list" {
    lassign [run_check [plant tree_pass {}] {master_mismatch mismatch_20n}] st out table
    assert {$st == 0} "exit $st: $out"
    foreach {view fig} {sch 1.8 pex 2.1} {
        set v [rline $table mismatch_20n $view all]
        assert {[dict get $v status] eq "PASS" && [dict get $v figure] eq $fig} "$view verdict [dict get $v status] [dict get $v figure]"
        assert {[dict get $v worst] eq "kit:isnk2 tt/27C/1.8V"} "$view worst [dict get $v worst]"
        assert {[dict get [rline $table stretch_mismatch $view all] status] eq "FAIL"} "$view stretch"
        set p [rline $table mismatch_20n $view kit]
        assert {[string match "*the 100 nA output's rms deviation from 5 times the mean of the eight (reported, not judged): greatest *" [dict get $p note]]} "$view: the 100 nA output's deviation not in the note"
    }
    say [tree_text $st $table pex]
}
# one output just past the limit, just inside it and exactly at it, the seven others and the
# other groups passing: a source and a sink, each view and supply
foreach {view vdd o fig want} {
    sch 1.8 isrc3 3.001 FAIL
    sch 1.8 isrc3 2.999 PASS
    sch 1.8 isrc3 3 PASS
    pex 3.6 isnk2 3.001 FAIL
    pex 3.6 isnk2 2.999 PASS
    sch 3.6 isnk4 3.001 FAIL
    pex 1.8 isrc1 3.001 FAIL
    pex 1.8 isrc1 2.999 PASS
} {
    test "mismatch_20n: $view $vdd V, $o at $fig % (the seven others and the other groups pass) -> $want" [string map [list @V@ $view @D@ $vdd @O@ $o @F@ $fig @W@ $want] {
        set figs [figs_with @V@ @D@ @O@ @F@]
        lassign [run_check [plant tree_@V@_@D@_@O@_@F@ [list [tree_group @V@ @D@ $figs]]] {master_mismatch mismatch_20n}] st out table
        set v [rline $table mismatch_20n @V@ all]
        assert {[dict get $v status] eq "@W@"} "verdict [dict get $v status] [dict get $v figure]: [dict get [rline $table mismatch_20n @V@ kit] note]"
        assert {[dict get $v figure] eq [check::fmt @F@] && [dict get $v worst] eq "kit:@O@ tt/27C/@D@V"} "figure [dict get $v figure] at [dict get $v worst]"
        assert {$st == ("@W@" eq "PASS" ? 0 : 1)} "exit $st"
        set other [expr {"@V@" eq "sch" ? "pex" : "sch"}]
        assert {[dict get [rline $table mismatch_20n $other all] status] eq "PASS"} "the other view"
        assert {[dict get [tline $table all all] status] eq "PASS"} "master_mismatch"
        if {"@W@" eq "FAIL"} {
            assert {[string match "*1 of 16 output figures above 3 %*" [dict get [rline $table mismatch_20n @V@ kit] note]]} "note [dict get [rline $table mismatch_20n @V@ kit] note]"
            say [tree_text $st $table @V@]
        }
    }]
}
test "mismatch_20n: a negative figure printed (-3.001 and -0.5 %, the samples giving their magnitude) -> FAIL" {
    foreach {o f} {isrc2 3.001 isnk3 0.5} {
        set figs [figs_with sch 1.8 $o $f]
        lassign [run_check [plant tree_neg_$o [list [tree_group sch 1.8 $figs -printed [list mismatch_$o -$f]]]] {mismatch_20n}] st out table
        set p [rline $table mismatch_20n sch kit]
        assert {[dict get $p status] eq "FAIL" && $st == 1} "$o: [dict get $p status] exit $st"
        assert {[string match "*negative mismatch_$o -[check::fmt $f]*" [dict get $p note]]} "$o note [dict get $p note]"
        say "$o: [tree_text $st $table sch]"
    }
}
test "mismatch_20n worst: unequal outputs and groups in both orders of the records and of the values -> the greatest, named" {
    set im {}
    for {set k 1} {$k <= 40} {incr k} { lappend im [format %.10g [expr {9.1e-08 * (1 + 0.02 * sin($k))}]] }
    foreach {fa fb wfig wat} {
        {2.5 1 1 1 1 1 1.2 1} {1 1 1 1 1 1 1 1.4} 2.5 "isrc1 tt/27C/1.8V"
        {1.2 1 1 1 1 1 2.5 1} {1 1 1 1 1 1 1 1.4} 2.5 "isnk3 tt/27C/1.8V"
        {1 1 1 1 1 1 1 1.4} {2.5 1 1 1 1 1 1.2 1} 2.5 "isrc1 tt/27C/3.6V"
        {1 1 1 1 1 1 1 1.4} {1.2 1 1 1 1 1 2.5 1} 2.5 "isnk3 tt/27C/3.6V"
    } {
        set recs {}
        foreach {vdd figs} [list 1.8 $fa 3.6 $fb] {
            set k 0
            foreach x $im {
                lappend recs [list sch tt kit mc imaster_s[incr k] 27.0 $vdd $x planted]
                lappend recs [list sch tt kit mc state_s$k 27.0 $vdd 1.0 planted]
            }
            foreach l [mch::tree_lines sch $vdd $im $figs] {
                lassign [split $l \t] v c m b q t d val
                lappend recs [list $v $c $m $b $q [expr {double($t)}] [expr {double($d)}] [check::value $val] planted]
            }
        }
        set row [check::spec_row [check::read_spec [file join $::R spec specification.tsv]] mismatch_20n]
        foreach order [list $recs [lreverse $recs]] {
            set lines [check::mismatch_lines $row $order sch 40 {{tt 27}} {1.8 3.6}]
            set p [lindex $lines 0]; set v [lindex $lines end]
            assert {[dict get $p figure] eq $wfig && [dict get $p worst] eq $wat} "part [dict get $p figure] at [dict get $p worst], want $wfig at $wat"
            assert {[dict get $v figure] eq $wfig && [dict get $v worst] eq "kit:$wat" && [dict get $v status] eq "PASS"} "verdict [dict get $v figure] at [dict get $v worst] [dict get $v status]"
        }
    }
}
test "mismatch_20n: an output missing (every isnk3 sample), a sample missing, a figure missing, a sample beyond the count -> FAIL, named" {
    foreach {name edit pattern} [list \
        output [list sch "sch\ttt\tkit\tmc\tisnk3_s*\t27\t1.8\t*"] "*sample 1: no isnk3*" \
        sample [list pex "pex\ttt\tkit\tmc\tisrc1_s17\t27\t3.6\t*"] "*sample 17: no isrc1*" \
        figure [list sch "sch\ttt\tkit\tmc\tmismatch_isnk1\t27\t3.6\t*"] "*no mismatch_isnk1*" \
        worst [list pex "pex\ttt\tkit\tmc\tmismatch_worst\t27\t1.8\t*"] "*no mismatch_worst*" \
        dev [list pex "pex\ttt\tkit\tmc\tdev_iout_5m\t27\t1.8\t*"] "*no dev_iout_5m*" \
        beyond [list sch "sch\ttt\tkit\tmc\tdev_iout_5m\t27\t1.8\t*" "sch\ttt\tkit\tmc\tdev_iout_5m\t27\t1.8\t1.5\nsch\ttt\tkit\tmc\tisrc2_s41\t27\t1.8\t2e-08"] "*sample 41: isrc2 beyond the 40 samples*" \
        twice [list sch "sch\ttt\tkit\tmc\tdev_iout_5m\t27\t3.6\t*" "sch\ttt\tkit\tmc\tdev_iout_5m\t27\t3.6\t1.2\nsch\ttt\tkit\tmc\tisnk4_s3\t27\t3.6\t2e-08"] "*sample 3: isnk4 given 2 times*" \
        unknown [list sch "sch\ttt\tkit\tmc\tdev_iout_5m\t27\t1.8\t*" "sch\ttt\tkit\tmc\tdev_iout_5m\t27\t1.8\t1.5\nsch\ttt\tkit\tmc\tmismatch_isrc5\t27\t1.8\t1"] "*unknown tree quantity 'mismatch_isrc5'*"] {
        lassign [run_check [plant tree_miss_$name {} [list $edit]] {mismatch_20n}] st out table
        set view [lindex $edit 0]
        set p [rline $table mismatch_20n $view kit]
        assert {[dict get [rline $table mismatch_20n $view all] status] eq "FAIL" && $st == 1} "$name: [dict get $p status] exit $st"
        assert {[string match $pattern [dict get $p note]]} "$name note: [dict get $p note]"
        say "$name: [tree_text $st $table $view]"
    }
}
test "mismatch_20n: one sample in a wrong state (state 0; its eight outputs scaled with the master, so their spread is unchanged) -> FAIL; a state missing -> FAIL" {
    lassign [run_check [plant tree_state {} [list [list sch "sch\ttt\tkit\tmc\tstate_s7\t27\t3.6\t*" "sch\ttt\tkit\tmc\tstate_s7\t27\t3.6\t0"]]] {mismatch_20n}] st out table
    set p [rline $table mismatch_20n sch kit]
    assert {[dict get $p status] eq "FAIL" && $st == 1} "state 0: [dict get $p status] exit $st"
    assert {[string match "*1 of 40 samples in a wrong state (state 0: the outputs are not at 20 nA there)*" [dict get $p note]]} "note [dict get $p note]"
    say "state 0: [tree_text $st $table sch]"
    lassign [run_check [plant tree_nostate {} [list [list pex "pex\ttt\tkit\tmc\tstate_s21\t27\t1.8\t*"]]] {mismatch_20n}] st out table
    set p [rline $table mismatch_20n pex kit]
    assert {[dict get $p status] eq "FAIL" && [string match "*sample 21: no state*" [dict get $p note]]} "no state: [dict get $p status] [dict get $p note]"
}
test "mismatch_20n: the 3.6 V group missing on one view -> FAIL naming it; no Monte Carlo results on a view -> NOT BUILT" {
    lassign [run_check [plant tree_nosupply {} [list [list pex "pex\ttt\tkit\tmc\t*\t27\t3.6\t*"]]] {mismatch_20n}] st out table
    assert {[dict get [rline $table mismatch_20n pex all] status] eq "FAIL" && $st == 1} "supply: exit $st"
    assert {[string match "*missing tt/27C at 3.6 V*" [dict get [rline $table mismatch_20n pex kit] note]]} "note [dict get [rline $table mismatch_20n pex kit] note]"
    say [tree_text $st $table pex]
    lassign [run_check [plant tree_noview {} [list [list sch "sch\t*\tmc\t*"]]] {mismatch_20n}] st out table
    assert {[dict get [rline $table mismatch_20n sch all] status] eq "NOT BUILT" && $st == 1} "view: [dict get [rline $table mismatch_20n sch all] status] exit $st"
}
test "mismatch_20n: a garbled sample current (value, a field missing) -> exit 2, no table" {
    foreach {name new} [list value "sch\ttt\tkit\tmc\tisrc2_s5\t27\t1.8\t2e-08x" field "sch\ttt\tkit\tmc\tisrc2_s5\t27\t2e-08"] {
        lassign [run_check [plant tree_garbled_$name {} [list [list sch "sch\ttt\tkit\tmc\tisrc2_s5\t27\t1.8\t*" $new]]] {mismatch_20n}] st out table
        assert {$st == 2 && ![llength $table]} "$name: exit $st"
        say "$name: [lindex [split [string trim $out] \n] 0]"
    }
}
test "mismatch_20n: an unmeasured (nan) sample current or figure -> FAIL, and the check exits 2" {
    foreach {name edit} [list current [list pex "pex\ttt\tkit\tmc\tisnk1_s9\t27\t1.8\t*" "pex\ttt\tkit\tmc\tisnk1_s9\t27\t1.8\tnan"] \
                              figure [list pex "pex\ttt\tkit\tmc\tmismatch_isnk1\t27\t1.8\t*" "pex\ttt\tkit\tmc\tmismatch_isnk1\t27\t1.8\tnan"]] {
        lassign [run_check [plant tree_nan_$name {} [list $edit]] {mismatch_20n}] st out table
        assert {$st == 2 && [dict get [rline $table mismatch_20n pex all] status] eq "FAIL"} "$name: exit $st [dict get [rline $table mismatch_20n pex all] status]"
        say "$name: [tree_text $st $table pex]"
    }
}
test "mismatch_20n: figures the samples do not give (halved; over the mean of every sample instead of each sample's; worst not the greatest; the 100 nA deviation halved) -> FAIL" {
    set figs [lindex [pass_figs sch 1.8] 0]
    # the figure of isrc2 computed over the mean of the eight outputs of every sample together (a
    # bench that lets the master's own spread count): computed here from the planted currents
    set g [tree_group sch 1.8 $figs]
    set cur {}
    foreach l [lindex $g 2] {
        set x [split $l \t]
        if {[regexp {^(isrc[1-4]|isnk[1-4])_s([0-9]+)$} [lindex $x 4] -> o k]} { dict set cur $o $k [lindex $x 7] }
    }
    set all {}
    dict for {o ks} $cur { dict for {k v} $ks { lappend all $v } }
    set gm [expr {[tcl::mathop::+ {*}$all] / [llength $all]}]
    set s 0.0
    dict for {k v} [dict get $cur isrc2] { set s [expr {$s + ($v / $gm - 1) ** 2}] }
    set global [format %.6g [expr {100 * sqrt($s / 40)}]]
    assert {abs($global - 1.5) > 0.2} "the planted samples do not tell the two means apart ($global %)"
    foreach {name printed pattern} [list \
        half {mismatch_isrc2 0.75} "*mismatch_isrc2 0.75 % but the samples give 1.5 %*" \
        global [list mismatch_isrc2 $global] "*mismatch_isrc2 [check::fmt $global] % but the samples give 1.5 %*" \
        dev {dev_iout_5m 0.75} "*dev_iout_5m 0.75 % but the samples give 1.5 %*"] {
        lassign [run_check [plant tree_wrong_$name [list [tree_group sch 1.8 $figs -printed $printed]]] {mismatch_20n}] st out table
        set p [rline $table mismatch_20n sch kit]
        assert {[dict get $p status] eq "FAIL" && $st == 1} "$name: [dict get $p status] exit $st"
        assert {[string match $pattern [dict get $p note]]} "$name note: [dict get $p note]"
        say "$name: [tree_text $st $table sch]"
    }
    lassign [run_check [plant tree_wrong_worst [list [tree_group sch 1.8 $figs -worst 1.5]]] {mismatch_20n}] st out table
    set p [rline $table mismatch_20n sch kit]
    assert {[dict get $p status] eq "FAIL" && [string match "*mismatch_worst 1.5 % is not the greatest of the eight (1.8 %, isnk2)*" [dict get $p note]]} "worst: [dict get $p note]"
}

# --- the summary of make mc-full on planted results -----------------------------------------------

# Writes planted mc-full results (every corner and temperature, both supplies, NFULL samples: the
# master at 2 %, or SIGMA at one {view corner temp vdd}; the tree's outputs at 1 to 1.6 %, or
# the output O at figure F at one {view corner temp vdd}: TREE = {view corner temp vdd O F})
# under build/tests/mc/full_NAME/; returns the files.
set NFULL [dict get $cond mc_full]
proc plant_full {name {at {}} {sigma 2} {tree {}}} {
    set files {}
    foreach view {sch pex} {
        foreach c [dict get $::cond procs] {
            set lines {}
            foreach t [dict get $::cond temps] {
                foreach v [list [dict get $::cond vmin] [dict get $::cond vmax]] {
                    set s [expr {[list $view $c $t $v] eq $at ? $sigma : 2}]
                    set g [mc_group $view $v $::NFULL 9.1e-08 $s -corner $c -temp $t]
                    set figs {1.0 1.2 1.4 1.6 1.1 1.3 1.5 1.05}
                    if {[lrange $tree 0 3] eq [list $view $c $t $v]} { lset figs [lsearch -exact $mch::outputs [lindex $tree 4]] [lindex $tree 5] }
                    set lines [concat $lines $g [mch::tree_lines $view $v [mch::imasters $g] $figs -corner $c -temp $t]]
                }
            }
            set f [file join $::W full_$name $view ${c}_kit results.tsv]
            nabra::spit $f "[join $lines \n]\n"
            lappend files $f
        }
    }
    return $files
}
proc summary {files} { return [run_cmd tclsh [file join $::R bench mc_summary.tcl] -out [file join $::W summary.tsv] {*}$files] }
proc summary_verdict {out} {
    foreach l [split $out \n] { if {[string match "master_mismatch all all:*" $l]} { return $l } }
    error "no verdict line in the summary: $out"
}
test "mc-full summary: planted results at 2 % -> PASS; one group at 3.001 % -> FAIL naming it" {
    lassign [summary [plant_full pass]] st out
    assert {$st == 0 && [string match "*2 % (limit <= 3 %) PASS*" [summary_verdict $out]]} "exit $st: [summary_verdict $out]"
    lassign [summary [plant_full past {pex ss 85 3.6} 3.001]] st out
    assert {[string match "*3.001 % (limit <= 3 %) FAIL; worst pex:kit:ss/85C/3.6V*" [summary_verdict $out]]} "[summary_verdict $out]"
    say [summary_verdict $out]
}
proc summary_tree {out view} {
    foreach l [split $out \n] { if {[string match "mismatch_20n $view all:*" $l]} { return $l } }
    error "no mismatch_20n verdict line of $view in the summary: $out"
}
test "mc-full summary: the tree at 1.6 % -> mismatch_20n PASS on both views; one output (isnk3, ss/-20C/3.6V, pex) at 3.001 % -> FAIL naming it; the table names each group's worst output" {
    lassign [summary [plant_full tpass]] st out
    foreach view {sch pex} {
        assert {[string match "*1.6 % (limit <= 3 %) PASS; worst kit:isrc4 *" [summary_tree $out $view]]} "[summary_tree $out $view]"
    }
    lassign [summary [plant_full tpast {} 2 {pex ss -20 3.6 isnk3 3.001}]] st out
    assert {[string match "*3.001 % (limit <= 3 %) FAIL; worst kit:isnk3 ss/-20C/3.6V*" [summary_tree $out pex]]} "[summary_tree $out pex]"
    assert {[string match "*1.6 % (limit <= 3 %) PASS*" [summary_tree $out sch]]} "sch: [summary_tree $out sch]"
    set tsv [split [string trim [nabra::slurp [file join $::W summary.tsv]]] \n]
    assert {[lindex $tsv 0] eq "view\tresmodel\tcorner\ttemp\tvdd\tmean_nA\tsigma_pct\tnbad\tmismatch_worst_pct\tmismatch_worst_output\tdev_iout_5m_pct"} "header [lindex $tsv 0]"
    assert {[lsearch -exact $tsv "pex\tkit\tss\t-20\t3.6\t91.000\t2.000\t0\t3.001\tisnk3\t1.500"] >= 0} "no summary line naming isnk3 at 3.001 %"
    assert {[lsearch -exact $tsv "sch\tkit\tff\t85\t1.8\t91.000\t2.000\t0\t1.600\tisrc4\t1.500"] >= 0} "no summary line naming isrc4 at 1.6 %"
    say [summary_tree $out pex]
}
test "mc-full summary: a corner's results left out -> FAIL naming what is missing; a garbled line -> exit 2" {
    set files [plant_full miss]
    lassign [summary [lrange $files 0 end-1]] st out
    assert {[string match "*FAIL*" [summary_verdict $out]] && [string match "*missing ss/-20C at 1.8 V*" $out]} "[summary_verdict $out]"
    say [summary_verdict $out]
    set f [lindex $files 0]
    nabra::spit $f [string map [list "\tmean_master\t" "\tmean_master\t\t"] [nabra::slurp $f]]
    lassign [summary $files] st out
    assert {$st == 2} "garbled: exit $st"
    say [lindex [split [string trim $out] \n] 0]
    lassign [summary [concat $files [list [file join $::W nowhere results.tsv]]]] st out
    assert {$st == 2} "missing file: exit $st"
}

# --- the CI form's results: the bench's mean and sigma against an independent calculation -------

# Per {temp vdd} of a results file's mc lines: dict with samples (k -> master current), states,
# tree (k -> output -> current), lines (the group's lines), and the bench's other quantities
# (mean_master, sigma_master, nbad_master, inom, mismatch_<output>, mismatch_worst, dev_iout_5m).
proc mc_read {file} {
    set g {}; set ls {}
    foreach l [split [nabra::slurp [nabra::need_file $file "Monte Carlo results"]] \n] {
        set x [split $l \t]
        if {[llength $x] != 8 || [lindex $x 3] ne "mc"} { continue }
        lassign $x v c m b q t d val
        set key [list $t $d]
        if {[regexp {^imaster_s([0-9]+)$} $q -> k]} { dict set g $key samples $k $val
        } elseif {[regexp {^state_s([0-9]+)$} $q -> k]} { dict set g $key states $k $val
        } elseif {[regexp {^(isrc[1-4]|isnk[1-4])_s([0-9]+)$} $q -> o k]} { dict set g $key tree $k $o $val
        } else { dict set g $key $q $val }
        dict lappend ls $key $l
    }
    if {![dict size $g]} { error "$file: no mc line" }
    dict for {key l} $ls { dict set g $key lines $l }
    return $g
}
# mean, sample standard deviation (n - 1) in % of the mean, and the same over n
proc stats {xs} {
    set n [llength $xs]
    set mu 0.0
    foreach x $xs { set mu [expr {$mu + $x}] }
    set mu [expr {$mu / $n}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mu) ** 2}] }
    return [list $mu [expr {100 * sqrt($ss / ($n - 1)) / $mu}] [expr {100 * sqrt($ss / $n) / $mu}]]
}

foreach view {sch pex} {
    test "CI results $view: $NCI samples at 27 C, 1.8 and 3.6 V; the bench's mean and sigma equal the samples' (n - 1)" [string map [list @V@ $view] {
        set g [mc_read [file join $::R build sim @V@ tt_kit_mc results.tsv]]
        assert {[lsort [dict keys $g]] eq [lsort {{27 1.8} {27 3.6}}]} "groups [dict keys $g]"
        dict for {key d} $g {
            set ks [lsort -integer [dict keys [dict get $d samples]]]
            assert {[llength $ks] == $::NCI && [lindex $ks 0] == 1 && [lindex $ks end] == $::NCI} "$key: samples $ks"
            set xs {}
            foreach k $ks { lappend xs [dict get $d samples $k] }
            lassign [stats $xs] mu sg sgn
            set bm [dict get $d mean_master]; set bs [dict get $d sigma_master]
            assert {abs($mu - $bm) <= 1e-5 * $mu} "$key: mean $mu, bench $bm"
            assert {abs($sg - $bs) <= 1e-4 * $sg} "$key: sigma $sg %, bench $bs %"
            # the tolerance tells n from n - 1 and a factor of two apart
            assert {abs($sgn - $bs) > 10e-4 * $sg && abs(2 * $sg - $bs) > 10e-4 * $sg} "the tolerance does not tell n from n - 1"
            say "@V@ $key: mean [format %.4f [expr {$mu * 1e9}]] nA, sigma [format %.4f $sg] % (bench [format %.4f $bs] %; over n [format %.4f $sgn] %), nbad [dict get $d nbad_master]"
        }
    }]
}

# The tree's CI figures: recomputed here from the printed per-sample currents (mch::figures:
# each output's rms deviation from the mean of the eight of the same sample), held to the bench's
# within 1e-4 relative, a tolerance that tells them from a figure over the mean of every sample
# together and from a factor of 2 (both asserted apart on the data themselves).
foreach view {sch pex} {
    test "CI results $view: the tree's $NCI samples at 27 C, 1.8 and 3.6 V; the bench's figures equal those recomputed from the per-sample currents" [string map [list @V@ $view] {
        set g [mc_read [file join $::R build sim @V@ tt_kit_mc results.tsv]]
        assert {[lsort [dict keys $g]] eq [lsort {{27 1.8} {27 3.6}}]} "groups [dict keys $g]"
        dict for {key d} $g {
            assert {[dict size [dict get $d tree]] == $::NCI} "$key: [dict size [dict get $d tree]] samples of the tree"
            set f [mch::figures [dict get $d lines]]
            assert {[dict get $f n] == $::NCI} "$key: [dict get $f n] samples"
            # the figure over the mean of every sample together, for the tolerance
            set all {}
            dict for {k os} [dict get $d tree] { lappend all {*}[dict values $os] }
            set gm [expr {[tcl::mathop::+ {*}$all] / [llength $all]}]
            foreach o [concat $mch::outputs worst] {
                set b [dict get $d mismatch_$o]; set r [dict get $f $o]
                assert {abs($b - $r) <= 1e-4 * $r} "$key: bench mismatch_$o $b %, recomputed $r %"
                assert {abs(2 * $r - $r) > 1e-4 * $r} "the tolerance does not tell a factor of 2"
                if {$o ne "worst"} {
                    set s 0.0
                    dict for {k os} [dict get $d tree] { set s [expr {$s + ([dict get $os $o] / $gm - 1) ** 2}] }
                    set rg [expr {100 * sqrt($s / $::NCI)}]
                    assert {abs($rg - $r) > 10e-4 * $r} "$key $o: the figure over every sample's mean ($rg %) is within the tolerance of $r %"
                }
            }
            assert {[dict get $d mismatch_worst] == [tcl::mathfunc::max {*}[lmap o $mch::outputs {dict get $d mismatch_$o}]]} "$key: mismatch_worst not the greatest"
            assert {abs([dict get $d dev_iout_5m] - [dict get $f dev]) <= 1e-4 * [dict get $f dev]} "$key: dev_iout_5m [dict get $d dev_iout_5m], recomputed [dict get $f dev]"
            say "@V@ $key: worst [format %.4f [dict get $f worst]] % at [dict get $f worst_at] (bench [dict get $d mismatch_worst] %); [join [lmap o $mch::outputs {format "%s %.4f" $o [dict get $f $o]}] {, }] %; the 100 nA output from 5 m: [format %.4f [dict get $f dev]] %"
        }
    }]
}

# The tree's CI figures against an estimate from the device notes (section "Mismatch (tt_mm, 1:1
# mirror at 20 nA, 27 C)": sigma of a 1:1 pair's current ratio about 31.5 %-um/sqrt(WL) for the
# thick pfet and 21.5 %-um/sqrt(WL) for the thick nfet, so one device's current sigma is that
# over sqrt 2), with the sizes read from the schematic's netlist: each output has its own mirror
# device (the series pair A, B: gate area m W (LA + LB)); every sink also carries the error of
# the 40 nA feed (MFA, MFB) and of the NMOS diode (MGA, MGB), common to the four. The deviation of
# an output from the mean of the eight then has the variance
#   own^2 (1 - 1/8)^2 + (3 of its kind) own^2 / 64 + (4 of the other kind) other^2 / 64 + common^2 / 4
# (the common sink error weighs 1/2 on every output, the gate line's error cancels). The cascodes
# and a systematic error are left out. Every output's CI figure must be within a factor of 2 of
# its estimate (the 40-sample rms itself scatters about 11 %).
proc gate_area {net dev} {
    set net [string map {"\n+" " "} $net]
    if {![regexp -line "^X$dev \[^\n\]*\\mL=(\[0-9.e+-\]+) W=(\[0-9.e+-\]+) \[^\n\]*\\mm=(\[0-9\]+)" $net -> l w m]} { error "no device $dev with L, W and m in the netlist" }
    return [expr {$l * $w * $m}]
}
test "CI results: each output's figure within a factor of 2 of the estimate from the device notes' mismatch coefficients" {
    set net [nabra::slurp [nabra::need_file [file join $::R build xschem tb_nabra_ptat_dc.spice] "bench netlist"]]
    set kp [expr {31.5 / sqrt(2)}]; set kn [expr {21.5 / sqrt(2)}]
    set sp [expr {$kp / sqrt([gate_area $net MP1A] + [gate_area $net MP1B])}]
    set sn [expr {$kn / sqrt([gate_area $net MK1A] + [gate_area $net MK1B])}]
    set sf [expr {$kp / sqrt([gate_area $net MFA] + [gate_area $net MFB])}]
    set sg [expr {$kn / sqrt([gate_area $net MGA] + [gate_area $net MGB])}]
    set c2 [expr {$sf ** 2 + $sg ** 2}]
    set est(src) [expr {sqrt($sp ** 2 * 52 / 64.0 + $sn ** 2 * 4 / 64.0 + $c2 / 4)}]
    set est(snk) [expr {sqrt($sn ** 2 * 52 / 64.0 + $sp ** 2 * 4 / 64.0 + $c2 / 4)}]
    say "estimate: source [format %.3f $est(src)] %, sink [format %.3f $est(snk)] % (one device: pfet pair [format %.3f $sp] %, nfet pair [format %.3f $sn] %, feed [format %.3f $sf] %, diode [format %.3f $sg] %)"
    foreach view {sch pex} {
        dict for {key d} [mc_read [file join $::R build sim $view tt_kit_mc results.tsv]] {
            foreach o $mch::outputs {
                set e $est([string range $o 1 3])
                set b [dict get $d mismatch_$o]
                assert {$b > $e / 2 && $b < 2 * $e} "$view $key $o: [format %.3f $b] % against the estimate [format %.3f $e] %"
            }
        }
    }
}

# --- short runs of the bench ---------------------------------------------------------------------

set tb [file join $R build xschem tb_nabra_ptat_dc.spice]
set iref [file join $R build sim sch tt_kit_dc results.tsv]
proc runmc {runner out args} {
    return [run_cmd tclsh $runner -view sch -corner tt -resmodel kit -out $out -tb $::tb -dut $::tb \
        -iref $::iref -temps 27 -vdds {1.8 3.6} -lib [file join $::R build models tt_mm.lib.spice] {*}$args]
}
# A copy of the bench (bench lib spec signoff) under build/tests/mc/NAME with one patch of
# tests/faults applied; returns its runner.
proc patched_copy {name patch} {
    set c [file join $::W $name]
    file mkdir $c
    foreach d {bench lib spec signoff} { file copy [file join $::R $d] [file join $c $d] }
    set pf [nabra::need_file [file join $::R tests faults $patch] "fault patch"]
    if {![string match "DELIBERATE TEST BUG*" [lindex [split [nabra::slurp $pf] \n] 0]]} { error "$patch does not say it is a deliberate test bug" }
    if {[catch {exec patch -p1 --batch --forward -d $c < $pf} msg]} { error "patch $patch did not apply: $msg" }
    return [file join $c bench mc.tcl]
}
# A seed list of the given seeds, in that order.
proc seedfile {name seeds} {
    set t "sample\tseed\n"
    set k 0
    foreach s $seeds { append t "[incr k]\t$s\n" }
    set f [file join $::W $name]
    nabra::spit $f $t
    return $f
}
# The seeds of the committed list, in order.
proc seeds {} {
    set out {}
    foreach l [split [nabra::slurp [file join $::R bench mc_seeds.tsv]] \n] {
        if {[regexp {^([0-9]+)\t([0-9]+)$} $l -> k s]} { lappend out $s }
    }
    return $out
}
# seed -> {vdd -> current} of a run folder (the seed of sample k from the run's log).
proc draws {dir} {
    set seedof {}
    foreach l [split [nabra::slurp [file join $dir ngspice.log]] \n] {
        if {[regexp {^MCSAMPLE (\S+) (\S+)$} $l -> k s]} { dict set seedof $k $s }
    }
    set out {}
    dict for {key d} [mc_read [file join $dir results.tsv]] {
        dict for {k x} [dict get $d samples] { dict set out [dict get $seedof $k] [lindex $key 1] $x }
        dict for {k os} [dict get $d tree] {
            dict for {o x} $os { dict set out [dict get $seedof $k] "[lindex $key 1] $o" $x }
        }
    }
    return $out
}
# Determinism: every seed the two runs share gave the same master current and the same eight
# tree currents at every supply (the six digits printed), and they share at least two seeds.
# Errors otherwise, naming the first seed that differs.
proc same_draws {a b} {
    set da [draws $a]; set db [draws $b]
    set n 0
    dict for {s vs} $da {
        if {![dict exists $db $s]} { continue }
        incr n
        dict for {v x} $vs {
            set y [dict get $db $s $v]
            if {$x != $y} { error "seed $s at [lindex $v 0] V[expr {[llength $v] > 1 ? " ([lindex $v 1])" : ""}]: $x A in [file tail $a], $y A in [file tail $b]" }
        }
    }
    if {$n < 2} { error "the runs share $n seeds" }
    return $n
}

set S [lrange [seeds] 0 4]
test "bench run: 5 samples, 2 supplies -> 128 results (per supply 4, 10 a sample, 10 tree figures), every sample in the intended state, the tree's figures those of its samples" {
    lassign [runmc [file join $R bench mc.tcl] [file join $W runA] -nsamples 5] st out
    assert {$st == 0} "exit $st: $out"
    say [lindex [split [string trim $out] \n] 0]
    set nl [llength [split [string trim [nabra::slurp [file join $W runA results.tsv]]] \n]]
    assert {$nl == 2 * (4 + 10 * 5 + 10)} "$nl results"
    set g [mc_read [file join $W runA results.tsv]]
    dict for {key d} $g {
        dict for {k s} [dict get $d states] { assert {$s == 1} "$key sample $k state $s" }
        assert {[dict get $d nbad_master] == 0} "$key nbad"
        assert {[dict size [dict get $d tree]] == 5} "$key: [dict size [dict get $d tree]] samples of the tree"
        dict for {k os} [dict get $d tree] {
            assert {[lsort [dict keys $os]] eq [lsort $mch::outputs]} "$key sample $k: outputs [dict keys $os]"
            # the sinks negated as they should be: every output near 20 nA
            dict for {o x} $os { assert {$x > 15e-9 && $x < 25e-9} "$key sample $k: $o $x A, not near 20 nA" }
        }
        set f [mch::figures [dict get $d lines]]
        foreach o [concat $mch::outputs worst] {
            set b [dict get $d mismatch_$o]
            assert {abs($b - [dict get $f $o]) <= 1e-5 * [dict get $f $o]} "$key: bench mismatch_$o $b %, recomputed [dict get $f $o] %"
        }
        assert {abs([dict get $d dev_iout_5m] - [dict get $f dev]) <= 1e-5 * [dict get $f dev]} "$key: dev_iout_5m [dict get $d dev_iout_5m], recomputed [dict get $f dev]"
    }
}
test "determinism: the same seeds in another order give the same samples" {
    lassign [runmc [file join $R bench mc.tcl] [file join $W runB] -nsamples 5 \
        -seeds [seedfile rotated.tsv [concat [lrange $::S 2 end] [lrange $::S 0 1]]]] st out
    assert {$st == 0} "exit $st: $out"
    set n [same_draws [file join $::W runA] [file join $::W runB]]
    assert {$n == 5} "$n seeds shared"
}
test "determinism: the CI run's first 5 samples are this run's 5 (same seeds, another run of 40)" {
    set ci [file join $::R build sim sch tt_kit_mc]
    set n [same_draws [file join $::W runA] $ci]
    assert {$n == 5} "$n seeds shared"
}
test "different seeds give different samples, and none equals the no-mismatch current" {
    set g [mc_read [file join $::W runA results.tsv]]
    dict for {key d} $g {
        set xs [dict values [dict get $d samples]]
        assert {[llength [lsort -unique -real $xs]] == 5} "$key: samples $xs"
        assert {[dict get $d inom] ni $xs} "$key: a sample equals inom"
    }
}
test "planted fault mc_no_setseed.patch: the determinism test fails on a run without setseed" {
    set runner [patched_copy noseed mc_no_setseed.patch]
    lassign [runmc $runner [file join $::W noseed out] -nsamples 5 \
        -seeds [seedfile rotated2.tsv [concat [lrange $::S 2 end] [lrange $::S 0 1]]]] st out
    assert {$st == 0} "the patched run itself failed: $out"
    set msg [expect_fail { same_draws [file join $::W runA] [file join $::W noseed out] } "seed *"]
    say "determinism: $msg"
}
test "planted fault mc_bad_state_samples.patch: an unpowered and an unsettled sample are flagged and fail the target" {
    set runner [patched_copy badstate mc_bad_state_samples.patch]
    set out [file join $::W badstate out]
    lassign [runmc $runner $out -nsamples 5] st msg
    assert {$st == 0} "the patched run itself failed: $msg"
    dict for {key d} [mc_read [file join $out results.tsv]] {
        dict for {k s} [dict get $d states] {
            assert {$s == ($k in {2 4} ? 0 : 1)} "$key sample $k state $s"
        }
        assert {[dict get $d nbad_master] == 2} "$key nbad [dict get $d nbad_master]"
        say "$key: sample 2 [dict get $d samples 2] A, sample 4 [dict get $d samples 4] A, nbad [dict get $d nbad_master]"
    }
    set recs [check::read_results [file join $out results.tsv] sch [dict get $::cond procs]]
    set p [check::judge_mc_master $::row $recs 5 [list [list tt 27]] {1.8 3.6}]
    assert {[dict get $p status] eq "FAIL" && [string match "*2 of 5 samples in a wrong state*" [dict get $p note]]} "judged [dict get $p status]: [dict get $p note]"
    say "master_mismatch on this run: [dict get $p figure] % [dict get $p status]; [dict get $p note]"
}
test "planted fault mc_sample_dropped.patch: the runner refuses a run with a sample's current missing" {
    set runner [patched_copy dropped mc_sample_dropped.patch]
    set out [file join $::W dropped out]
    lassign [runmc $runner $out -nsamples 5] st msg
    assert {$st != 0 && [string match "*expected 108 results, ngspice printed 106*" $msg]} "exit $st: $msg"
    assert {![file exists [file join $out results.tsv]]} "a results file was left"
    say $msg
}
test "one temperature and one supply: 2 samples, both in the intended state" {
    set out [file join $::W one]
    lassign [run_cmd tclsh [file join $::R bench mc.tcl] -view sch -corner tt -resmodel kit -out $out \
        -tb $::tb -dut $::tb -iref $::iref -temps 27 -vdds 3.6 -nsamples 2] st msg
    assert {$st == 0} "exit $st: $msg"
    set d [dict get [mc_read [file join $out results.tsv]] {27 3.6}]
    assert {[dict get $d states] eq {1 1 2 1}} "states [dict get $d states]"
}
test "the runner refuses a no-mismatch current 5 % off the DC bench's" {
    set t {}
    foreach l [split [nabra::slurp $::iref] \n] {
        set x [split $l \t]
        if {[lindex $x 4] eq "imaster"} { lset x 7 [expr {[lindex $x 7] * 1.05}] }
        lappend t [join $x \t]
    }
    set f [file join $::W iref_off.tsv]
    nabra::spit $f [join $t \n]
    lassign [run_cmd tclsh [file join $::R bench mc.tcl] -view sch -corner tt -resmodel kit -out [file join $::W refoff] \
        -tb $::tb -dut $::tb -iref $f -temps 27 -vdds 1.8 -nsamples 2] st msg
    assert {$st != 0 && [string match "*more than 1.0 % apart*" $msg]} "exit $st: $msg"
    say $msg
}
foreach {name seeds n pattern} {
    "a seed given twice" {846422 846422 420878} 3 "*given twice*"
    "a seven-digit seed" {846422 1420878} 2 "*not a whole number of 1 to 6 digits*"
    "fewer seeds than samples" {846422 420878} 3 "*holds 2 seeds, 3 samples asked*"
    "one sample (no sigma over n - 1)" {846422 420878} 1 "*at least 2*"
} {
    test "the runner refuses $name" [string map [list @S@ $seeds @N@ $n @P@ $pattern @F@ [string map {" " _} $name]] {
        lassign [runmc [file join $::R bench mc.tcl] [file join $::W refuse] -nsamples @N@ -seeds [seedfile @F@.tsv {@S@}]] st msg
        assert {$st != 0 && [string match "@P@" $msg]} "exit $st: $msg"
    }]
}
test "the committed seed list: $NCI and [dict get $cond mc_full] samples' seeds, six digits, none twice" {
    set s [seeds]
    assert {[llength $s] >= [dict get $::cond mc_full] && [llength $s] >= $::NCI} "[llength $s] seeds"
    assert {[llength [lsort -unique $s]] == [llength $s]} "a seed twice"
    foreach x $s { assert {[regexp {^[1-9][0-9]{0,5}$} $x]} "seed $x" }
}

harness_done

#!/usr/bin/env tclsh
# Summary of the long Monte Carlo form (make mc-full): reads the results of its runs, prints for
# every view, resistor model, corner, temperature and supply the master current's mean, sigma (%
# of the mean) and count of samples in a wrong state, and the distribution tree's mismatch: the
# worst of the eight 20 nA outputs' figures (each output's rms deviation from the mean of the
# eight in the same sample, in %), the output it belongs to, and the 100 nA output's rms
# deviation from five times that mean (%, reported, not judged). Then the design target
# master_mismatch judged over all of them (check::judge_mc_master) and the specification's rows
# mismatch_20n and stretch_mismatch per view (check::mismatch_lines): mc_samples_full samples,
# every corner and temperature of spec/corners.tsv at both supply ends, on each view given.
#   tclsh bench/mc_summary.tcl ?-out SUMMARY.tsv? ?-views {sch pex}? RESULTS.tsv...
# Each results file is build/mc-full/<view>/<corner>_<resmodel>/results.tsv; its view is read
# from its lines. Writes SUMMARY.tsv (view resmodel corner temp vdd mean_nA sigma_pct nbad
# mismatch_worst_pct mismatch_worst_output dev_iout_5m_pct).
# Exit 2 when a file is missing or garbled; 1 when master_mismatch or mismatch_20n is in
# spec/met.txt and its verdict here is not PASS; 0 otherwise (the verdicts are printed either way).
source [file join [file dirname [info script]] .. lib nabra.tcl]
source [file join $nabra::root signoff check_lib.tcl]

set out ""; set views {sch pex}; set files {}
for {set i 0} {$i < [llength $argv]} {incr i} {
    set a [lindex $argv $i]
    switch -- $a {
        -out { set out [lindex $argv [incr i]] }
        -views { set views [lindex $argv [incr i]] }
        default { lappend files $a }
    }
}
if {![llength $files]} { nabra::die "no results file given" 2 }
if {[catch {
    set spec [check::read_spec [file join $nabra::root spec specification.tsv]]
    set targets [check::read_spec [file join $nabra::root spec targets.tsv] {target}]
    set row [check::spec_row $targets master_mismatch]
    set cond [check::conditions [check::read_corners [file join $nabra::root spec corners.tsv]]]
    set met [check::read_met [file join $nabra::root spec met.txt] [concat $spec $targets]]
    set data {}
    foreach f $files {
        set first [lindex [check::read_lines $f] 0 1]
        set view [lindex [split $first \t] 0]
        if {$view ni $views} { error "$f: view '$view' is not one of {$views}" }
        set data [concat $data [check::read_results $f $view [dict get $cond procs]]]
    }
    set grid {}
    foreach c [dict get $cond procs] { foreach t [dict get $cond temps] { lappend grid [list $c $t] } }
    set vends [list [dict get $cond vmin] [dict get $cond vmax]]
    set lines [check::master_mismatch_lines $row $data $views [dict get $cond mc_full] $grid $vends]
    set tlines {}
    foreach id {mismatch_20n stretch_mismatch} {
        foreach view $views {
            set tlines [concat $tlines [check::mismatch_lines [check::spec_row $spec $id] $data $view \
                [dict get $cond mc_full] $grid $vends]]
        }
    }
} err]} { nabra::die "mc summary: $err" 2 }

# one line per group
set table {}
foreach r $data {
    lassign $r view corner rm bench qty temp vdd val
    if {$qty ni {mean_master sigma_master nbad_master dev_iout_5m} && ![string match mismatch_* $qty]} { continue }
    dict set table [list $view $rm $corner $temp $vdd] $qty $val
}
# (an if, not expr's ?: : expr turns the word nan into a floating-point NaN and stops)
proc num {v fmt {k 1.0}} {
    if {[check::is_finite $v]} { return [format $fmt [expr {$v * $k}]] }
    return $v
}
set tsv "view\tresmodel\tcorner\ttemp\tvdd\tmean_nA\tsigma_pct\tnbad\tmismatch_worst_pct\tmismatch_worst_output\tdev_iout_5m_pct\n"
puts "Monte Carlo of the master current and of the distribution tree, [dict get $cond mc_full] samples a group (make mc-full)"
puts "(tree: the worst of the eight 20 nA outputs' rms deviation from the mean of the eight, and the 100 nA output's from 5 times it)"
set fmtl "%-5s %-4s %-4s %6s %5s %10s %9s %5s %10s %7s %9s"
puts [format $fmtl view rm corner temp vdd "mean nA" "sigma %" nbad "tree wst %" output "iout5m %"]
foreach key [lsort -dictionary [dict keys $table]] {
    lassign $key view rm corner temp vdd
    set g [dict get $table $key]
    foreach q {mean_master sigma_master nbad_master mismatch_worst dev_iout_5m} { if {![dict exists $g $q]} { dict set g $q nan } }
    # the output of the greatest figure (the first of equal ones in the outputs' order)
    set wo -; set wv -Inf
    foreach o $check::tree_outputs {
        if {[dict exists $g mismatch_$o] && [check::is_finite [dict get $g mismatch_$o]] && [dict get $g mismatch_$o] > $wv} {
            set wv [dict get $g mismatch_$o]; set wo $o
        }
    }
    set vals [list $view $rm $corner [check::fmt $temp] [check::fmt $vdd] [num [dict get $g mean_master] %.3f 1e9] \
        [num [dict get $g sigma_master] %.3f] [check::fmt [dict get $g nbad_master]] [num [dict get $g mismatch_worst] %.3f] $wo \
        [num [dict get $g dev_iout_5m] %.3f]]
    puts [format $fmtl {*}$vals]
    append tsv [join $vals \t]\n
}
puts ""
foreach l [concat $lines $tlines] {
    puts "[dict get $l row] [dict get $l view] [dict get $l resmodel]: [dict get $l figure] % (limit [dict get $l limit] %) [dict get $l status]; worst [dict get $l worst]"
    if {[dict get $l note] ne ""} { puts "    note: [dict get $l note]" }
}
if {$out ne ""} { nabra::spit $out $tsv; puts "wrote $out" }
set st 0
if {"master_mismatch" in $met && [dict get [lindex $lines end] status] ne "PASS"} { set st 1 }
foreach l $tlines {
    if {[dict get $l row] eq "mismatch_20n" && [dict get $l resmodel] eq "all" && "mismatch_20n" in $met && [dict get $l status] ne "PASS"} { set st 1 }
}
exit $st

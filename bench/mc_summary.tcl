#!/usr/bin/env tclsh
# Summary of the long Monte Carlo form (make mc-full): reads the results of its runs, prints the
# mean, the sigma (% of the mean) and the count of samples in a wrong state of every view,
# resistor model, corner, temperature and supply, and the design target master_mismatch judged
# over all of them (check::judge_mc_master: mc_samples_full samples, every corner and temperature
# of spec/corners.tsv at both supply ends, on each view given).
#   tclsh bench/mc_summary.tcl ?-out SUMMARY.tsv? ?-views {sch pex}? RESULTS.tsv...
# Each results file is build/mc-full/<view>/<corner>_<resmodel>/results.tsv; its view is read
# from its lines. Writes SUMMARY.tsv (view resmodel corner temp vdd mean_nA sigma_pct nbad).
# Exit 2 when a file is missing or garbled; 1 when master_mismatch is in spec/met.txt and its
# verdict here is not PASS; 0 otherwise (the verdict is printed either way).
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
    set targets [check::read_spec [file join $nabra::root spec targets.tsv] {target}]
    set row [check::spec_row $targets master_mismatch]
    set cond [check::conditions [check::read_corners [file join $nabra::root spec corners.tsv]]]
    set met [check::read_met [file join $nabra::root spec met.txt] [concat [check::read_spec [file join $nabra::root spec specification.tsv]] $targets]]
    set data {}
    foreach f $files {
        set first [lindex [check::read_lines $f] 0 1]
        set view [lindex [split $first \t] 0]
        if {$view ni $views} { error "$f: view '$view' is not one of {$views}" }
        set data [concat $data [check::read_results $f $view [dict get $cond procs]]]
    }
    set grid {}
    foreach c [dict get $cond procs] { foreach t [dict get $cond temps] { lappend grid [list $c $t] } }
    set lines [check::master_mismatch_lines $row $data $views [dict get $cond mc_full] $grid \
        [list [dict get $cond vmin] [dict get $cond vmax]]]
} err]} { nabra::die "mc summary: $err" 2 }

# one line per group
set table {}
foreach r $data {
    lassign $r view corner rm bench qty temp vdd val
    if {$qty ni {mean_master sigma_master nbad_master}} { continue }
    dict set table [list $view $rm $corner $temp $vdd] $qty $val
}
set tsv "view\tresmodel\tcorner\ttemp\tvdd\tmean_nA\tsigma_pct\tnbad\n"
puts "Monte Carlo of the master current, [dict get $cond mc_full] samples a group (make mc-full)"
puts [format "%-5s %-4s %-4s %6s %5s %10s %9s %5s" view rm corner temp vdd "mean nA" "sigma %" nbad]
foreach key [lsort -dictionary [dict keys $table]] {
    lassign $key view rm corner temp vdd
    set g [dict get $table $key]
    foreach q {mean_master sigma_master nbad_master} { if {![dict exists $g $q]} { dict set g $q nan } }
    set mean [dict get $g mean_master]
    # (an if, not expr's ?: : expr turns the word nan into a floating-point NaN and stops)
    if {[check::is_finite $mean]} { set mn [format %.3f [expr {$mean * 1e9}]] } else { set mn $mean }
    set sg [dict get $g sigma_master]
    if {[check::is_finite $sg]} { set sgs [format %.3f $sg] } else { set sgs $sg }
    set nb [check::fmt [dict get $g nbad_master]]
    puts [format "%-5s %-4s %-4s %6s %5s %10s %9s %5s" $view $rm $corner [check::fmt $temp] [check::fmt $vdd] $mn $sgs $nb]
    append tsv [join [list $view $rm $corner [check::fmt $temp] [check::fmt $vdd] $mn $sgs $nb] \t]\n
}
puts ""
foreach l $lines {
    puts "[dict get $l row] [dict get $l view] [dict get $l resmodel]: [dict get $l figure] % (limit [dict get $l limit] %) [dict get $l status]; worst [dict get $l worst]"
    if {[dict get $l note] ne ""} { puts "    note: [dict get $l note]" }
}
if {$out ne ""} { nabra::spit $out $tsv; puts "wrote $out" }
set verdict [lindex $lines end]
if {"master_mismatch" in $met && [dict get $verdict status] ne "PASS"} { exit 1 }
exit 0

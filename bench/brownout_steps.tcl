#!/usr/bin/env tclsh
# The step check of the re-arm bench: compares the time to re-arm (trearm) of the flow's runs with
# the runs at half the step limits (make brownout-halfstep).
#   tclsh bench/brownout_steps.tcl FLOW1 HALF1 ?FLOW2 HALF2 ...?   (results.tsv files, in pairs)
# Prints every case whose figure moved, the greatest change, and every case where one run is
# finite and the other is not (inf or nan). Exits 1 when a file is missing or garbled, when the
# two runs of a pair do not hold the same cases, or when a verdict changed (finite against inf or
# nan); 0 otherwise (a change of the figure alone is reported, not judged).
source [file join [file dirname [info script]] .. lib nabra.tcl]

proc trearm {file} {
    set d {}
    foreach l [split [nabra::slurp [nabra::need_file $file "re-arm results"]] \n] {
        if {$l eq ""} continue
        set f [split $l \t]
        if {[llength $f] != 8} { error "$file: not 8 fields: '$l'" }
        lassign $f v c r b q t vdd val
        if {$q ne "trearm"} continue
        if {![regexp {^[-+]?[0-9.]+([eE][-+]?[0-9]+)?$} $val] && $val ni {inf nan}} { error "$file: value '$val'" }
        dict set d "$v $c $r $b [format %g $t]C" $val
    }
    if {![dict size $d]} { error "$file: no trearm line" }
    return $d
}

if {[llength $argv] < 2 || [llength $argv] % 2} { nabra::die "usage: brownout_steps.tcl FLOW HALF ?FLOW HALF ...?" }
set worst 0.0; set worst_at "-"; set bad 0; set n 0
if {[catch {
    foreach {a b} $argv {
        set da [trearm $a]; set db [trearm $b]
        if {[lsort [dict keys $da]] ne [lsort [dict keys $db]]} { error "$a and $b hold different cases" }
        dict for {k x} $da {
            set y [dict get $db $k]
            incr n
            if {$x ni {inf nan} && $y ni {inf nan}} {
                set dx [expr {abs($y - $x)}]
                if {$dx > 0} { puts [format "%-44s %10.3f us -> %10.3f us (%+.3f us)" $k [expr {$x*1e6}] [expr {$y*1e6}] [expr {($y-$x)*1e6}]] }
                if {$dx > $worst} { set worst $dx; set worst_at $k }
            } elseif {$x ne $y} {
                puts "$k: $x -> $y (VERDICT CHANGED)"
                incr bad
            }
        }
    }
} err]} { nabra::die $err }
puts [format "brownout steps: %d cases; greatest change of a finite time to re-arm %.3f us (%s); %d verdicts changed" $n [expr {$worst*1e6}] $worst_at $bad]
exit [expr {$bad > 0}]

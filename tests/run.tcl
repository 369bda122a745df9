#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl (or those named on the command line) in its own tclsh and
# closes with one line "N passed, N failed". A test script that crashes or exits non-zero
# without a FAIL line counts as one more failure; so does a script that reports no case.
# Up to NABRA_TEST_JOBS scripts run at once (default: the machine's cores, at most 4); each
# script has its own folder under build/tests/, and its output is printed whole, as one
# block, when it ends. The longest scripts are started first (tests/durations.tsv: seconds
# measured on this project's CI; a script not listed there starts after the listed ones).
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $argv]} {
    set files {}
    foreach a $argv { lappend files [file normalize $a] }
}
if {![llength $files]} { puts "no test scripts found"; puts "0 passed, 1 failed"; exit 1 }

proc ncores {} {
    if {[catch {exec nproc} n] || ![string is integer -strict [string trim $n]]} { return 1 }
    return [string trim $n]
}
if {[info exists ::env(NABRA_TEST_JOBS)]} {
    set jobs $::env(NABRA_TEST_JOBS)
    if {![string is integer -strict $jobs] || $jobs < 1} {
        puts "NABRA_TEST_JOBS must be a whole number of at least 1, not '$jobs'"
        puts "0 passed, 1 failed"; exit 1
    }
} else {
    set jobs [ncores]
    if {$jobs > 4} { set jobs 4 }
}

# longest first: the order only changes when each script starts, never what it reports
set dur {}
set dfile [file join $here durations.tsv]
if {[file exists $dfile]} {
    set f [open $dfile]
    foreach l [split [read $f] \n] {
        if {[regexp {^(test_\S+\.tcl)\t([0-9]+)$} $l -> n s]} { dict set dur $n $s }
    }
    close $f
}
set order {}
foreach f $files {
    set n [file tail $f]
    lappend order [list $f [expr {[dict exists $dur $n] ? [dict get $dur $n] : -1}]]
}
set queue {}
foreach p [lsort -integer -decreasing -index 1 $order] { lappend queue [lindex $p 0] }

set pass 0; set fail 0; set miss 0; set misses {}
set running 0
array set out {}; array set nfail {}; array set ncases {}; array set t0 {}

proc start {f} {
    global running out nfail ncases t0
    set chan [open |[list tclsh $f 2>@1] r]
    fconfigure $chan -blocking 0 -buffering line
    set out($f) {}; set nfail($f) 0; set ncases($f) 0; set t0($f) [clock seconds]
    fileevent $chan readable [list readline $chan $f]
    incr running
}

proc readline {chan f} {
    global out nfail ncases pass fail miss misses
    while {[gets $chan line] >= 0} {
        lappend out($f) $line
        set name [file tail $f]
        if {[regexp {^PASS } $line]} { incr pass; incr ncases($f) }
        if {[regexp {^FAIL } $line]} { incr fail; incr nfail($f); incr ncases($f) }
        if {[regexp {^MISS } $line]} { incr miss; incr ncases($f); lappend misses "$name: $line" }
    }
    if {![eof $chan]} { return }
    finish $chan $f
}

proc finish {chan f} {
    global running out nfail ncases t0 fail queue
    fconfigure $chan -blocking 1
    set status 0
    if {[catch {close $chan} err]} { set status 1 }
    set name [file tail $f]
    puts "== $name"
    foreach l $out($f) { puts $l }
    if {$status && $nfail($f) == 0} {
        puts "FAIL $name: exited non-zero without a FAIL line ($err)"
        incr fail
    } elseif {$ncases($f) == 0} {
        puts "FAIL $name: reported no case"
        incr fail
    }
    puts "-- $name took [expr {[clock seconds]-$t0($f)}] s"
    flush stdout
    incr running -1
    if {[llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    if {$running == 0} { set ::alldone 1 }
}

puts "tests: [llength $queue] scripts, $jobs at a time"
flush stdout
while {$running < $jobs && [llength $queue]} {
    start [lindex $queue 0]
    set queue [lrange $queue 1 end]
}
vwait ::alldone

if {[llength $misses]} {
    puts "Listed misses (failing cases kept in; they do not fail CI):"
    foreach m [lsort $misses] { puts "  $m" }
}
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]

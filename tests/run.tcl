#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl (or those named on the command line) in its own tclsh and
# closes with one line "N passed, N failed". A test script that crashes or exits non-zero
# without a FAIL line counts as one more failure; so does a script that reports no case.
set here [file dirname [file normalize [info script]]]
set files [lsort [glob -nocomplain -directory $here test_*.tcl]]
if {[llength $argv]} {
    set files {}
    foreach a $argv { lappend files [file normalize $a] }
}
if {![llength $files]} { puts "no test scripts found"; puts "0 passed, 1 failed"; exit 1 }
set pass 0; set fail 0; set miss 0; set misses {}
foreach f $files {
    set name [file tail $f]
    puts "== $name"
    flush stdout
    set t0 [clock seconds]
    set chan [open |[list tclsh $f 2>@1] r]
    set nfile_fail 0; set ncases 0
    while {[gets $chan line] >= 0} {
        puts $line; flush stdout
        if {[regexp {^PASS } $line]} { incr pass; incr ncases }
        if {[regexp {^FAIL } $line]} { incr fail; incr nfile_fail; incr ncases }
        if {[regexp {^MISS } $line]} { incr miss; incr ncases; lappend misses "$name: $line" }
    }
    set status 0
    if {[catch {close $chan} err opts]} { set status 1 }
    if {$status && $nfile_fail == 0} {
        puts "FAIL $name: exited non-zero without a FAIL line ($err)"
        incr fail
    } elseif {$ncases == 0} {
        puts "FAIL $name: reported no case"
        incr fail
    }
    puts "-- $name took [expr {[clock seconds]-$t0}] s"
}
if {[llength $misses]} {
    puts "Listed misses (failing cases kept in; they do not fail CI):"
    foreach m $misses { puts "  $m" }
}
puts "$pass passed, $fail failed"
exit [expr {$fail > 0}]

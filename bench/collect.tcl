#!/usr/bin/env tclsh
# Concatenates the results of the run folders of one view into build/sim/<view>/results.tsv.
#   tclsh bench/collect.tcl OUT PART...
# Every part must exist and be non-empty; a missing part is an error, never a silent gap.
source [file join [file dirname [info script]] .. lib nabra.tcl]
set out [lindex $argv 0]
set parts [lrange $argv 1 end]
if {![llength $parts]} { nabra::die "no result parts given" }
set all "# view\tcorner\tresmodel\tbench\tquantity\ttemp\tvdd\tvalue\n"
if {[catch {
    foreach p $parts { append all [nabra::slurp [nabra::need_file $p "result part"]] }
} err]} { nabra::die $err }
nabra::spit $out $all
puts "collected [llength $parts] parts into $out"

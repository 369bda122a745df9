#!/usr/bin/env tclsh
# Netlists one xschem schematic in batch and checks the result.
#   tclsh xschem/netlist.tcl SCH OUTDIR NAME ?lvs?
# xschem exits 0 even when a symbol is missing: the netlist is searched for 'IS MISSING' and
# the log for 'Symbol not found' / 'Error', and the netlist must close with .end or .ends.
source [file join [file dirname [info script]] .. lib nabra.tcl]
lassign $argv sch outdir name lvs
if {$name eq ""} { nabra::die "usage: netlist.tcl SCH OUTDIR NAME ?lvs?" }
if {[catch {
    nabra::need_tool xschem
    nabra::need_file $sch schematic
    file mkdir $outdir
    if {[info exists ::env(HOME)]} { file mkdir [file join $::env(HOME) .xschem] }
    set rc [file join $nabra::root xschem xschemrc]
    set cmd [list xschem -n -s -q -x -r --rcfile $rc -o $outdir -N $name]
    if {$lvs eq "lvs"} { lappend cmd --tcl {set lvs_netlist 1} }
    lappend cmd $sch
    set status [catch {exec {*}$cmd 2>@1} log]
    nabra::spit [file join $outdir $name.xschem.log] $log
    if {$status} { error "xschem failed: $log" }
    set out [file join $outdir $name]
    set text [nabra::slurp [nabra::need_file $out "netlist"]]
    if {[regexp -nocase {IS MISSING} $text] || [regexp -nocase {Symbol not found|^Error} $log]} {
        error "xschem reported a missing symbol or an error; see $out and its log"
    }
    if {![regexp -line {^\.(end|ends)\s*$} $text]} { error "netlist $out is not closed" }
} err]} { nabra::die $err }
puts "netlisted $sch -> $outdir/$name"

#!/usr/bin/env tclsh
# Netlists one xschem schematic in batch and checks the result.
#   tclsh xschem/netlist.tcl SCH OUTDIR NAME ?lvs?
# xschem exits 0 even when a symbol is missing, so its log and the netlist are judged
# (netlist_problems): an error word on any line of the log, 'IS MISSING' in the netlist, and a
# netlist that is not closed. The LVS netlist of cell C (C is the schematic's name) must hold
# '.subckt C' and its '.ends', and nothing but '.end' or '.global' outside its subcircuits; a
# bench netlist must end with '.end'; in both, every '.subckt' must be closed by its '.ends'.
# Sourced by a test (which calls netlist_problems), it does not run.
source [file join [file dirname [info script]] .. lib nabra.tcl]

# What xschem prints on a failure (seen in its output and in the strings of xschem 3.4.7):
# 'Error: ...', 'ERROR: ...', '--ERROR--', 'syntax error', 'l_s_d(): Symbol not found: ...',
# '... not found: ...', 'unable to open file', 'EOF reached, malformed {...} string input,
# missing close brace', 'Tcl_AppInit() err 3: ...', '... I give up'.
set ::netlist_error_re {(?i)\merror\M|\merr [0-9]|not found|IS MISSING|unable to open|malformed|missing close brace|I give up|can ?not execute}

# Problems of one xschem run: LOG is xschem's output, TEXT the netlist it wrote, CELL the cell
# asked for, KIND 'lvs' (the cell's LVS netlist) or 'tb' (a bench). Returns a list of problems,
# empty when the netlist can be used.
proc netlist_problems {log text cell kind} {
    set bad {}
    set n 0
    foreach l [split $log \n] {
        incr n
        if {[regexp $::netlist_error_re $l]} { lappend bad "xschem log line $n: [string trim $l]" }
    }
    set n 0
    set stack {}
    set seen 0
    set last ""
    foreach l [split $text \n] {
        incr n
        if {[regexp {IS MISSING} $l]} { lappend bad "netlist line $n: [string trim $l]" }
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} { continue }
        set last $l
        set key [string tolower [lindex [regexp -inline {^\S+} $l] 0]]
        if {$key eq ".subckt"} {
            set name [lindex [regexp -inline {^\S+\s+(\S+)} $l] 1]
            if {$name eq $cell} { set seen 1 }
            lappend stack $name
        } elseif {$key eq ".ends"} {
            if {![llength $stack]} {
                lappend bad "netlist line $n: '.ends' with no open '.subckt'"
            } else {
                set stack [lrange $stack 0 end-1]
            }
        } elseif {$kind eq "lvs" && ![llength $stack] && $key ni {.end .global}} {
            lappend bad "netlist line $n: '$l' outside every subcircuit"
        }
    }
    foreach s $stack { lappend bad "netlist: '.subckt $s' is not closed by its '.ends' (cut?)" }
    switch $kind {
        lvs {
            if {!$seen} { lappend bad "netlist: no '.subckt $cell'" }
        }
        tb {
            if {![string equal -nocase $last ".end"]} {
                lappend bad "netlist does not end with '.end' (last card: '$last')"
            }
        }
        default { error "netlist_problems: kind '$kind' is neither lvs nor tb" }
    }
    return $bad
}

if {[file normalize [info script]] ne [file normalize $::argv0]} { return }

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
    set bad [netlist_problems $log $text [file rootname [file tail $sch]] \
                 [expr {$lvs eq "lvs" ? "lvs" : "tb"}]]
    if {[llength $bad]} {
        error "xschem netlist $out is not usable (log [file join $outdir $name.xschem.log]):\n  [join $bad "\n  "]"
    }
} err]} { nabra::die $err }
puts "netlisted $sch -> $outdir/$name"

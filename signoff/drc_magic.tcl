#!/usr/bin/env tclsh
# Magic DRC gate: full rule deck (drc style drc(full)) over the whole cell.
#   tclsh signoff/drc_magic.tcl ?-mag build/layout/nabra_ptat.mag? ?-cell nabra_ptat?
#                               ?-tsv build/signoff/drc_magic.tsv? ?-work build/signoff/drc_magic?
# Writes 'drc_magic_errors N' to the tsv (N = Magic's 'drc list count total' after selecting
# the top cell and 'drc check'). Exit 0 only when N is 0; exit 1 when N > 0 or when the check
# could not run: no Magic, a missing or empty .mag, a cell or subcell Magic could not read
# ('Failure to read in entire subtree', "couldn't be read"), no count printed, or a DRC style
# in use other than drc(full).
# The style: 'drc style NAME' with a name Magic does not know only prints a message and the check
# goes on in the style already set (drc(fast) after loading the kit's rc file). So after setting
# it the script prints 'drc list style' (Magic's style in use) and the gate requires exactly
# drc(full).
# On a failure to run, the tsv is removed rather than left with a number.
set here [file dirname [file normalize [info script]]]
source [file join $here signoff_lib.tcl]

set opt [so::options drc_magic [dict create -mag build/layout/nabra_ptat.mag -cell nabra_ptat \
             -tsv build/signoff/drc_magic.tsv -work build/signoff/drc_magic] $argv]
set mag [so::abs [dict get $opt -mag]]
set cell [dict get $opt -cell]
set tsv [so::abs [dict get $opt -tsv]]
set work [so::abs [dict get $opt -work]]
# no stale result survives a run that fails before writing its own
file delete -force $tsv

proc cant {msg} { so::cant drc_magic $msg [list $::tsv] }

if {[catch {
    so::slurp $mag
    if {[file rootname [file tail $mag]] ne $cell} { error "$mag is not cell $cell" }
} m]} { cant $m }

set script [string map [list @DIR@ [file dirname $mag] @CELL@ $cell] {
if {[catch {
    locking disable
    drc off
    cd @DIR@
    load @CELL@
    if {[cellname list self] ne "@CELL@"} { error "top cell is [cellname list self]" }
    select top cell
    expand
    drc style drc(full)
    puts "DRC_STYLE [drc list style]"
    drc check
    drc catchup
    set n [drc list count total]
    puts "DRC_WHY_BEGIN"
    foreach {why boxes} [drc listall why] { puts "  [llength $boxes]\t$why" }
    puts "DRC_WHY_END"
    puts "DRC_COUNT $n"
} err]} { puts "DRC_SCRIPT_ERROR $err" }
exit 0
}]
file mkdir $work
if {[catch {so::run_magic $script [file join $work drc_magic_run.tcl] [file join $work drc_magic.log]} r]} { cant $r }
lassign $r st out
if {[regexp -line {^DRC_SCRIPT_ERROR (.*)$} $out -> e]} { cant "Magic: $e" }
set bad [so::magic_read_problems $out]
if {[llength $bad]} { cant "Magic could not read the whole design: [join $bad {, }] (log [file join $work drc_magic.log])" }
if {[catch {so::marker $out DRC_STYLE} style]} { cant $style }
if {$style ne "drc(full)"} { cant "Magic's DRC style in use is '$style', not drc(full) (log [file join $work drc_magic.log])" }
if {[catch {so::marker $out DRC_COUNT} n]} { cant $n }
if {![string is integer -strict $n] || $n < 0} { cant "count '$n' is not a number" }
so::write_tsv $tsv [dict create drc_magic_errors $n]
if {[regexp {DRC_WHY_BEGIN\n(.*?)DRC_WHY_END} $out -> why] && $why ne ""} { puts -nonewline $why }
puts "drc_magic: $cell: $n errors (style in use: $style, verified)"
exit [expr {$n > 0}]

#!/usr/bin/env tclsh
# KLayout DRC gate: the kit's rule deck (sky130A_mr.drc) on the GDS.
#   tclsh signoff/drc_klayout.tcl ?-gds build/layout/nabra_ptat.gds? ?-cell nabra_ptat?
#                                 ?-tsv build/signoff/drc_klayout.tsv? ?-work build/signoff/drc_klayout?
#                                 ?-threads 2?
#   tclsh signoff/drc_klayout.tcl -parse REPORT.lyrdb   (judge an existing report only)
# The deck runs with -rd feol=1 -rd beol=1 -rd offgrid=1: without feol/beol it checks nothing
# and reports clean. Seal-ring and floating-metal groups stay off (no seal ring in this cell).
# Density and fill: this deck has no density rules; the kit's separate density deck is not run
# here, since the statement of work asks for density and fill only on a finished tile.
# Writes 'drc_klayout_errors N' (N = items in the report). Exit 0 only when N is 0; exit 1 when
# N > 0 or when the check could not run: no KLayout, a missing GDS, a missing, empty or
# unreadable report, or a report with no rule category (a deck that checked nothing).
set here [file dirname [file normalize [info script]]]
source [file join $here signoff_lib.tcl]

set opt [so::options drc_klayout [dict create -gds build/layout/nabra_ptat.gds -cell nabra_ptat \
             -tsv build/signoff/drc_klayout.tsv -work build/signoff/drc_klayout -threads 2 -parse ""] $argv]
set cell [dict get $opt -cell]
set tsv [so::abs [dict get $opt -tsv]]
set work [so::abs [dict get $opt -work]]
# -parse only judges a report: it writes and removes no tsv
if {[dict get $opt -parse] ne ""} { set tsv "" }
# no stale result survives a run that fails before writing its own
if {$tsv ne ""} { file delete -force $tsv }

proc cant {msg} { so::cant drc_klayout $msg [list $::tsv] }

# judges a report: returns the item count, or raises an error
proc judge {lyrdb} {
    set r [so::parse_lyrdb $lyrdb]
    if {[dict get $r categories] == 0} {
        error "$lyrdb: no rule category in the report (the deck checked nothing)"
    }
    return $r
}

if {[dict get $opt -parse] ne ""} {
    if {[catch {judge [dict get $opt -parse]} r]} { cant $r }
    puts "drc_klayout: [dict get $r items] items in [dict get $r categories] categories"
    exit [expr {[dict get $r items] > 0}]
}

set gds [so::abs [dict get $opt -gds]]
if {[catch {
    so::need_tool klayout
    so::slurp $gds
    set deck [file join [so::kit] libs.tech klayout drc sky130A_mr.drc]
    so::slurp $deck
} m]} { cant $m }
file mkdir $work
set lyrdb [file join $work $cell.lyrdb]
set log [file join $work klayout.log]
file delete -force $lyrdb
set st [catch {exec klayout -b -r $deck -rd input=$gds -rd top_cell=$cell -rd report=$lyrdb \
                   -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=[dict get $opt -threads] 2>@1} out]
set h [open $log w]; puts $h $out; close $h
if {$st} { cant "klayout failed (log $log): [lindex [split $out \n] end]" }
if {[catch {judge $lyrdb} r]} { cant $r }
set n [dict get $r items]
so::write_tsv $tsv [dict create drc_klayout_errors $n]
dict for {c k} [dict get $r percat] { puts "  $k\t$c" }
puts "drc_klayout: $cell: $n errors in [dict get $r categories] rule categories checked"
exit [expr {$n > 0}]

#!/usr/bin/env tclsh
# KLayout DRC gate: the kit's rule deck (sky130A_mr.drc) on the GDS.
#   tclsh signoff/drc_klayout.tcl ?-gds build/layout/nabra_ptat.gds? ?-cell nabra_ptat?
#                                 ?-tsv build/signoff/drc_klayout.tsv? ?-work build/signoff/drc_klayout?
#                                 ?-threads 2?
#   tclsh signoff/drc_klayout.tcl -parse REPORT.lyrdb   (judge an existing report only)
# The deck runs with -rd feol=1 -rd beol=1 -rd offgrid=1. Seal-ring and floating-metal groups
# stay off (no seal ring in this cell).
# Density and fill: this deck has no density rules; the kit's separate density deck is not run
# here, since the statement of work asks for density and fill only on a finished tile.
#
# The whole deck must have run. The deck switches three groups of rules with feol, beol and
# offgrid; a group switched off declares none of its rule categories and prints no section
# line, and the deck still exits 0 with a clean report. Measured on build/layout/nabra_ptat.gds
# of commit b37f053 (KLayout 0.30.8, deck release 2024.2.11_01.09), once per combination:
#   klayout -b -r sky130A_mr.drc -rd input=GDS -rd top_cell=nabra_ptat -rd report=R.lyrdb
#           -rd feol=F -rd beol=B -rd offgrid=O -rd thr=2
# rule categories in the report: all three 236; feol off 153; beol off 158; offgrid only 75;
# feol only 83; beol only 78; offgrid off 161; none 0. The three groups declare disjoint sets
# (83 + 78 + 75 = 236). The layout with the planted diffusion-spacing fault, and a GDS holding
# a single metal-1 rectangle, also gave 236: the deck declares every category of a group that
# is on whether or not the layout has its layer, so the count follows the deck (its release and
# switches), not the size of the block, and stays right as the block grows.
# The gate requires, or the check could not run:
#   - in the report (run and -parse alike): exactly FULL_CATEGORIES rule categories, and the
#     named categories of each group below (first, last and a few key rules of each: diffusion
#     spacing difftap.3, metal-1 width and spacing m1.1 m1.2, off-grid diff and metal-1);
#   - in KLayout's log (a run only): the section lines the deck prints, 'FEOL section' twice
#     (the front-end rules come in two blocks), 'BEOL section' and 'OFFGRID-ANGLES section' once,
#     and the closing 'release R' line with R = DECK_RELEASE. A kit whose deck has another
#     release stops the gate: re-measure the full count with the command above and update both.
# Writes 'drc_klayout_errors N' (N = items in the report). Exit 0 only when N is 0; exit 1 when
# N > 0 or when the check could not run: no KLayout, a missing GDS, a missing, empty or
# unreadable report, a report or log that does not show the whole deck ran.
set here [file dirname [file normalize [info script]]]
source [file join $here signoff_lib.tcl]

set DECK_RELEASE 2024.2.11_01.09
set FULL_CATEGORIES 236
set SECTION_CATEGORIES {
    FEOL    {dnwell.1 difftap.3 poly.1a licon.1 cap2m.11 hvi.1 hvntm.2}
    BEOL    {li.1 m1.1 m1.2 via.1a m5.1 pad.2}
    OFFGRID {dnwell_OFFGRID diff_OFFGRID m1_OFFGRID areaid_re_OFFGRID}
}
set SECTION_LINES {{FEOL section} 2 {BEOL section} 1 {OFFGRID-ANGLES section} 1}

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

# the rule categories a report declares (names, in order)
proc category_names {lyrdb} {
    set t [so::slurp $lyrdb]
    set ci [string first <categories> $t]
    set ii [string first <items> $t]
    set head [string range $t $ci [expr {$ii < 0 ? [string length $t] : $ii}]]
    set names {}
    foreach {all n} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $head] { lappend names $n }
    return $names
}

# judges a report: returns the parsed report, or raises an error when it is unreadable or
# does not show that every group of the deck ran
proc judge {lyrdb} {
    set r [so::parse_lyrdb $lyrdb]
    set n [dict get $r categories]
    if {$n == 0} { error "$lyrdb: no rule category in the report (the deck checked nothing)" }
    set names [category_names $lyrdb]
    set missing {}
    dict for {sec cats} $::SECTION_CATEGORIES {
        set m {}
        foreach c $cats { if {$c ni $names} { lappend m $c } }
        if {[llength $m]} { lappend missing "$sec [join $m {, }]" }
    }
    if {[llength $missing]} {
        error "$lyrdb: the whole deck did not run: categories missing: [join $missing {; }]"
    }
    if {$n != $::FULL_CATEGORIES} {
        error "$lyrdb: $n rule categories, the full deck (release $::DECK_RELEASE) declares $::FULL_CATEGORIES"
    }
    return $r
}

# judges KLayout's log: every section line, the deck's release; raises an error otherwise
proc judge_log {out} {
    set bad {}
    dict for {line k} $::SECTION_LINES {
        set n [regexp -all -line "^$line\\s*\$" $out]
        if {$n != $k} { lappend bad "'$line' printed $n times, not $k" }
    }
    if {![regexp -line {^release\s+(\S+)\s*$} $out -> rel]} {
        lappend bad "no closing 'release' line (the deck did not reach its end)"
    } elseif {$rel ne $::DECK_RELEASE} {
        lappend bad "deck release $rel, the full category count was measured on $::DECK_RELEASE"
    }
    if {[llength $bad]} { error "the whole deck did not run: [join $bad {; }]" }
}

set verdict "full deck: FEOL, BEOL and off-grid categories present"
if {[dict get $opt -parse] ne ""} {
    if {[catch {judge [dict get $opt -parse]} r]} { cant $r }
    puts "drc_klayout: [dict get $r items] items in [dict get $r categories] categories ($verdict)"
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
if {$st} {
    # KLayout's first ERROR line says why; else the last line it printed
    set why [lsearch -inline -regexp [split $out \n] {^ERROR:}]
    if {$why eq ""} { set why [lindex [lsearch -all -inline -not -regexp [split $out \n] {^\s*$|child process exited abnormally}] end] }
    cant "klayout failed (log $log): $why"
}
if {[catch {judge_log $out} m]} { cant "$m (log $log)" }
if {[catch {judge $lyrdb} r]} { cant $r }
set n [dict get $r items]
so::write_tsv $tsv [dict create drc_klayout_errors $n]
dict for {c k} [dict get $r percat] { puts "  $k\t$c" }
puts "drc_klayout: $cell: $n errors in [dict get $r categories] rule categories checked ($verdict, section lines in the log, release $DECK_RELEASE)"
exit [expr {$n > 0}]

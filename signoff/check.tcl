#!/usr/bin/env tclsh
# The specification check: holds every measured figure against the specification table (the
# statement of work, section Specification), prints the table and writes it to
# <out>/table.tsv and <out>/table.md.
#
# Usage: tclsh signoff/check.tcl ?-views {sch pex}? ?-results DIR? ?-signoff DIR? ?-out DIR?
#                                ?-spec FILE? ?-targets FILE? ?-corners FILE? ?-met FILE?
#                                ?-rearm FILE? ?-pins FILE?
# Defaults: -views {sch pex} -results build/sim -signoff build/signoff -out build/check
#           -spec spec/specification.tsv -targets spec/targets.tsv -corners spec/corners.tsv
#           -met spec/met.txt -rearm spec/rearm.tsv (the cases of the design target rearm_time)
#           -pins spec/pins.tsv (the block's declared ports: its outputs, every one of which the
#           rows line_sensitivity, settle_time and compliance judge)
# The project's own design targets (spec/targets.tsv) are judged the same way and printed apart
# from the specification's rows, under their own heading; the met list may name them too.
# (paths relative to the repository root unless absolute).
# Each view also needs <results>/<view>/reported.tsv: what the temperature sweep bench prints
# and the check never judges (its reported temperatures, -40 and 125 C, and the kit's resistor
# corners hh and ll over the whole sweep; spec/corners.tsv). It is printed in its own section,
# "Reported, not judged", after a table of the master current per corner and resistor model
# (least..greatest over the judged points and the spread in % of the typical value). A missing,
# garbled or incomplete reported file, or a nan in it, is a hard failure like one in results.tsv.
#
# Exit status: 0 when every row listed in the met file passes; 1 when a row listed there is
# FAIL or NOT BUILT; 2 on a hard failure: a missing or unparsable input (specification,
# corners, met list, a required view's results file, the sign-off results), an empty file, or
# any unmeasured (nan) value. Stretch rows are printed and gate nothing.

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here check_lib.tcl]
source [file join $here signoff_lib.tcl]

proc usage {msg} {
    puts stderr "check: $msg"
    puts stderr "usage: tclsh signoff/check.tcl ?-views {sch pex}? ?-results DIR? ?-signoff DIR? ?-out DIR? ?-spec FILE? ?-targets FILE? ?-corners FILE? ?-met FILE? ?-rearm FILE? ?-pins FILE?"
    exit 2
}
proc hard {msg} {
    puts stderr "check: ERROR: $msg"
    puts stderr "check: hard failure: the check could not run; no table written"
    exit 2
}
proc path {p} {
    global root
    return [file normalize [file join $root $p]]
}

set opt [dict create -views {sch pex} -results build/sim -signoff build/signoff -out build/check \
    -spec spec/specification.tsv -targets spec/targets.tsv -corners spec/corners.tsv -met spec/met.txt \
    -rearm spec/rearm.tsv -pins spec/pins.tsv]
if {[llength $argv] % 2} { usage "options come in pairs" }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { usage "unknown option '$k'" }
    dict set opt $k $v
}
set views [dict get $opt -views]
if {![llength $views]} { usage "no view given" }
foreach v $views { if {![regexp {^[a-z][a-z0-9_]*$} $v]} { usage "bad view name '$v'" } }
set resdir [path [dict get $opt -results]]
set sodir [path [dict get $opt -signoff]]
set outdir [path [dict get $opt -out]]
set tsvfile [file join $outdir table.tsv]
set mdfile [file join $outdir table.md]

# A table left by an earlier run must not stand for this one.
file delete -force $tsvfile $mdfile

if {[catch {
    set spec [check::read_spec [path [dict get $opt -spec]]]
    set targets [check::read_spec [path [dict get $opt -targets]] {target}]
    set corners [check::read_corners [path [dict get $opt -corners]]]
    set cond [check::conditions $corners]
    dict set cond rearm [check::read_rearm [path [dict get $opt -rearm]]]
    dict set cond outputs [nabra::outputs [so::declared_ports [path [dict get $opt -pins]] nabra_ptat]]
    set met [check::read_met [path [dict get $opt -met]] [concat $spec $targets]]
    set data {}
    set rep {}
    set read {}
    foreach v $views {
        set f [file join $resdir $v results.tsv]
        if {![file isdirectory [file join $resdir $v]]} { error "required view '$v': [file join $resdir $v] missing" }
        if {![file exists $f]} { error "required view '$v': $f missing" }
        if {[file size $f] == 0} { error "$f: empty file" }
        set recs [check::read_results $f $v [dict get $cond procs]]
        lappend read "$f ([llength $recs] values)"
        set data [concat $data $recs]
        # what the benches print and the check never judges: required, complete and measured
        set rf [file join $resdir $v reported.tsv]
        if {![file exists $rf]} { error "required view '$v': $rf missing (the data reported, not judged)" }
        set rrecs [check::read_reported $rf $v $cond]
        set miss [check::reported_missing $rrecs $v $cond]
        if {[llength $miss]} {
            error "$rf: [llength $miss] points of the data reported, not judged, missing: [join [lrange $miss 0 9] {, }][expr {[llength $miss] > 10 ? { ...} : {}}]"
        }
        lappend read "$rf ([llength $rrecs] values, reported, not judged)"
        set rep [concat $rep $rrecs]
    }
    set signoff [check::read_signoff $sodir]
    foreach f [lsort [glob -nocomplain -directory $sodir *.tsv]] { lappend read $f }
    set lines [check::evaluate $spec $cond $views $data $signoff]
    set tlines [check::evaluate_targets $targets $cond $views $data $signoff]
    set sweep [check::sweep_summary $views $data $cond]
    set reported [check::reported_summary $views $rep $data $cond]
} err]} {
    hard $err
}

set notread {}
foreach d [lsort [glob -nocomplain -type d -directory $resdir *]] {
    if {[file tail $d] ni $views && [file exists [file join $d results.tsv]]} {
        lappend notread [file join $d results.tsv]
    }
}

# --- print and write the table ---
set cols {row view resmodel bench worst figure unit limit status}
set w {}
foreach c $cols { dict set w $c [string length $c] }
foreach l [concat $lines $tlines] {
    foreach c $cols {
        set n [string length [dict get $l $c]]
        if {$n > [dict get $w $c]} { dict set w $c $n }
    }
}
proc rowtext {vals} {
    global cols w
    set s {}
    foreach c $cols v $vals { append s [format "%-*s  " [dict get $w $c] $v] }
    return [string trimright $s]
}
puts "Specification check (the statement of work, section Specification)"
puts "Read:"
foreach r $read { puts "  $r" }
if {[llength $notread]} {
    puts "Not read (view not asked for with -views):"
    foreach r $notread { puts "  $r" }
}
puts "Rows gated by the met list: [expr {[llength $met] ? [join $met {, }] : {none (the met list is empty)}}]"
proc print_lines {lines} {
    global cols
    puts [rowtext $cols]
    foreach l $lines {
        set vals {}
        foreach c $cols { lappend vals [dict get $l $c] }
        puts [rowtext $vals]
        if {[dict get $l note] ne ""} { puts "    note: [dict get $l note]" }
    }
}
puts ""
print_lines $lines
puts ""
puts "Design targets of the project (its own limits, not rows of the specification):"
print_lines $tlines

# The master current per corner and resistor model, and the data reported, not judged.
set typ "[dict get $cond ptyp]/[check::fmt [dict get $cond ttyp]]C/[check::fmt [dict get $cond vmin]]V"
set sweephead "The master current over the temperature sweep and the DC bench, [check::fmt [dict get $cond tmin]]..[check::fmt [dict get $cond tmax]] C and [check::fmt [dict get $cond vmin]]..[check::fmt [dict get $cond vmax]] V (judged above as master_current), per corner and resistor model; spread in % of the typical value ($typ, DC bench):"
set sweepcols {view resmodel corner nA spread_% typical_nA}
set rephead "Reported, not judged: the temperature sweep at [join [lmap t [dict get $cond trep] {check::fmt $t}] { and }] C (outside the specified conditions), and the kit's resistor corners [join [dict get $cond preported] { and }] (tt MOS) over the same sweep; spread in % of the typical value ($typ, DC bench):"
set repcols {view resmodel corner temperatures nA spread_% note}
proc print_rows {cols rows} {
    set w {}
    foreach c $cols { lappend w [string length $c] }
    foreach r $rows {
        set i 0
        foreach v $r { if {[string length $v] > [lindex $w $i]} { lset w $i [string length $v] }; incr i }
    }
    foreach r [concat [list $cols] $rows] {
        set s {}
        foreach v $r n $w { append s [format "%-*s  " $n $v] }
        puts [string trimright $s]
    }
}
puts ""
puts $sweephead
print_rows $sweepcols $sweep
puts ""
puts $rephead
print_rows $repcols $reported

file mkdir $outdir
set f [open $tsvfile w]
puts -nonewline $f [check::table_tsv [concat $lines $tlines]]
close $f

set md "# Specification check\n\n"
append md "Figures held against the specification table (the statement of work, section Specification) by signoff/check.tcl.\n"
append md "A line with resistor model `all` (simulation rows) or `-` (sign-off rows) is the row's verdict: the worse of its parts.\n\n"
append md "Read:\n\n"
foreach r $read { append md "- `[file tail [file dirname $r]]/[file tail $r]`\n" }
if {[llength $notread]} {
    append md "\nNot read (view not asked for):\n\n"
    foreach r $notread { append md "- `[file tail [file dirname $r]]/[file tail $r]`\n" }
}
append md "\nRows gated by the met list: [expr {[llength $met] ? [join $met {, }] : {none (the met list is empty)}}].\n\n"
proc md_table {lines} {
    set md "| row | class | view | resistor model | bench | worst at | figure | unit | limit | status | note |\n"
    append md "|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach l $lines {
        set vals {}
        foreach c $check::table_header { lappend vals [string map {| \\|} [dict get $l $c]] }
        append md "| [join $vals { | }] |\n"
    }
    return $md
}
append md [md_table $lines]
append md "\n## Design targets of the project\n\nThe project's own limits (spec/targets.tsv), not rows of the specification.\n\n"
append md [md_table $tlines]
proc md_rows {cols rows} {
    set md "| [join $cols { | }] |\n|[string repeat {---|} [llength $cols]]\n"
    foreach r $rows { append md "| [join $r { | }] |\n" }
    return $md
}
append md "\n## The master current per corner and resistor model\n\n$sweephead\n\n[md_rows $sweepcols $sweep]"
append md "\n## Reported, not judged\n\n$rephead\n\n[md_rows $repcols $reported]"
set f [open $mdfile w]
puts -nonewline $f $md
close $f
puts ""
puts "Wrote $tsvfile and $mdfile"

set status 0
set nans [check::nans [concat $data $rep] $signoff]
if {[llength $nans]} {
    puts stderr "check: ERROR: [llength $nans] unmeasured (nan) values: [join [lrange $nans 0 9] {, }][expr {[llength $nans] > 10 ? { ...} : {}}]"
    set status 2
}
set bad [check::gate [concat $lines $tlines] $met]
if {[llength $bad]} {
    puts stderr "check: FAILED: rows in the met list not met:"
    foreach b $bad { puts stderr "  $b" }
    if {!$status} { set status 1 }
}
if {!$status} {
    puts "check: every row and design target of the met list passes ([llength $met] in the list); those not in the met list are reported, not gated"
}
exit $status

#!/usr/bin/env tclsh
# THE UNMET LIST: (a) every row of the specification table (the statement of work, section
# Specification) whose figure is not met or not built, from the check's table, with the figure
# reached, and likewise every design target of the project (spec/targets.tsv) not met; (b) every
# item of the statement of work not built yet, from spec/scope.tsv.
#
# Usage: tclsh signoff/unmet.tcl ?-table FILE? ?-spec FILE? ?-targets FILE? ?-scope FILE?
# Defaults: -table build/check/table.tsv -spec spec/specification.tsv -targets spec/targets.tsv
#           -scope spec/scope.tsv
#
# The list does not fail CI by itself: exit 0 when it could be made, whatever it holds; exit 2
# when an input is unreadable or garbled (a missing table is not garbled: the check has not run,
# which is said, and every row is listed as not checked).

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here check_lib.tcl]

proc fail {msg} {
    puts stderr "unmet: ERROR: $msg"
    exit 2
}
proc path {p} {
    global root
    return [file normalize [file join $root $p]]
}

set opt [dict create -table build/check/table.tsv -spec spec/specification.tsv -targets spec/targets.tsv -scope spec/scope.tsv]
if {[llength $argv] % 2} { fail "options come in pairs: -table FILE -spec FILE -targets FILE -scope FILE" }
foreach {k v} $argv {
    if {![dict exists $opt $k]} { fail "unknown option '$k'" }
    dict set opt $k $v
}

# Reads spec/scope.tsv: header 'item kind status note', four tab-separated fields a line.
proc read_scope {file} {
    set lines [check::read_lines $file]
    if {![llength $lines]} { error "$file: empty" }
    lassign [lindex $lines 0] n hdr
    if {[split $hdr \t] ne {item kind status note}} { error "$file:$n: header is not 'item kind status note' (tab-separated)" }
    set out {}
    set seen {}
    foreach l [lrange $lines 1 end] {
        lassign $l n text
        set f [split $text \t]
        if {[llength $f] != 4} { error "$file:$n: [llength $f] fields, want 4: '$text'" }
        lassign $f item kind status note
        if {[string trim $item] eq ""} { error "$file:$n: no item" }
        if {$kind ni {row cell bench view fault layout doc}} { error "$file:$n: kind '$kind' is not row|cell|bench|view|fault|layout|doc" }
        if {$status ni {built partial not-built}} { error "$file:$n: status '$status' is not built|partial|not-built" }
        if {[dict exists $seen $item]} { error "$file:$n: item '$item' given twice" }
        dict set seen $item 1
        lappend out [list $item $kind $status $note]
    }
    if {![llength $out]} { error "$file: no item" }
    return $out
}

if {[catch {
    set spec [check::read_spec [path [dict get $opt -spec]]]
    set targets [check::read_spec [path [dict get $opt -targets]] {target}]
    set scope [read_scope [path [dict get $opt -scope]]]
} err]} {
    fail $err
}

set tablefile [path [dict get $opt -table]]
set table {}
set have_table [file exists $tablefile]
if {$have_table} {
    if {[catch {check::read_table $tablefile} table]} { fail $table }
}

set items {}
# (a) rows of the specification, then the project's design targets
foreach r [concat $spec $targets] {
    set id [dict get $r id]
    set class [dict get $r class]
    if {$class eq "target"} { set class "design target of the project" }
    set limit "[check::limit_text $r] [dict get $r unit]"
    if {!$have_table} {
        lappend items "row $id ($class): NOT CHECKED (no check table); limit $limit"
        continue
    }
    set verdicts {}
    set statuses {}
    foreach l $table {
        if {[dict get $l row] ne $id} { continue }
        if {[dict get $l resmodel] ni {all -}} { continue }
        lappend statuses [dict get $l status]
        set fig [dict get $l figure]
        if {$fig ne "-"} { append fig " [dict get $l unit]" }
        lappend verdicts "[dict get $l view] $fig [dict get $l status]"
    }
    if {![llength $verdicts]} {
        lappend items "row $id ($class): NOT CHECKED (no verdict line in the check table); limit $limit"
        continue
    }
    set st [check::worse $statuses]
    if {$st ne "PASS"} {
        lappend items "row $id ($class): $st; figure: [join $verdicts {; }]; limit $limit"
    }
}
# (b) scope items not built
foreach s $scope {
    lassign $s item kind status note
    if {$status eq "built"} { continue }
    lappend items "scope $kind: $item: $status ($note)"
}

if {!$have_table} {
    puts "NOTE: $tablefile not found: the check has not run; every row is listed as not checked"
}
puts "UNMET LIST ([llength $items] items)"
foreach i $items { puts $i }
exit 0

#!/usr/bin/env tclsh
# The rows of the statement of work verified as met are also listed outside the project, in
# ../shared/specification/rows-met.txt (resolved from the repository root). Every row named
# there must stay in spec/met.txt, the list of met rows that the specification check gates on:
# dropping one from spec/met.txt fails here. A missing or unreadable rows-met file fails too.
# Planted copies are written under build/tests/met_rows/.
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root $::harness::root
source [file join $root signoff check_lib.tcl]

set ROWS [file join $root .. shared specification rows-met.txt]
set MET [file join $root spec met.txt]
set SPEC [file join $root spec specification.tsv]
set W [file join $root build tests met_rows]
file delete -force $W
file mkdir $W
proc write {file text} {
    file mkdir [file dirname $file]
    set h [open $file w]; puts -nonewline $h $text; close $h
    return $file
}
proc read_text {file} { set h [open $file]; set t [read $h]; close $h; return $t }

# The row ids of a rows-met file: one a line, '#' comments and blank lines skipped. Errors on a
# missing or unreadable file, a line that is not a row id, a file that names no row.
proc rows_met {file} {
    set out {}
    foreach l [check::read_lines $file] {
        lassign $l n text
        set t [string trim $text]
        if {$t eq "" || [string index $t 0] eq "#"} { continue }
        if {![regexp {^[a-z][a-z0-9_]*$} $t]} { error "$file:$n: not a row id: '$text'" }
        lappend out $t
    }
    if {![llength $out]} { error "$file: names no row" }
    return $out
}
# The check: every row of ROWSFILE is in the met list METFILE (read as the specification check
# reads it, against SPECFILE and the project's design targets of spec/targets.tsv, which the met
# list may also name). Errors name the rows missing.
proc met_rows_check {rowsfile metfile specfile} {
    set rows [rows_met $rowsfile]
    set targets [check::read_spec [file join $::harness::root spec targets.tsv] {target}]
    set met [check::read_met $metfile [concat [check::read_spec $specfile] $targets]]
    set missing {}
    foreach r $rows { if {$r ni $met} { lappend missing $r } }
    if {[llength $missing]} {
        error "rows met by the statement of work but missing from $metfile: [join $missing {, }]"
    }
    return [llength $rows]
}
proc must_fail {args} {
    set msg [expect_fail [list met_rows_check {*}$args]]
    say "met_rows_check: $msg"
}

test real_met_list_holds_every_row_met {
    set n [met_rows_check $ROWS $MET $SPEC]
    assert {$n >= 10} "only $n rows read from $ROWS"
}
test comments_and_blank_lines_are_skipped {
    set f [write $W/comments.txt "# a comment\n\n   \n  # indented comment\nmaster_current\n\nlvs_errors\n"]
    assert {[met_rows_check $f $MET $SPEC] == 2}
}
test extra_row_in_rows_met_fails {
    # a row that spec/met.txt does not list (every binding row is met now: the design target
    # railstep_deviation, unmet on the extracted netlist, stands in for one)
    assert {"railstep_deviation" ni [check::read_met $MET [concat [check::read_spec $SPEC] [check::read_spec [file join $::harness::root spec targets.tsv] {target}]]]} "railstep_deviation is met now: pick another row"
    set f [write $W/extra.txt "[read_text $ROWS]railstep_deviation\n"]
    must_fail $f $MET $SPEC
}
test met_list_with_one_row_removed_fails {
    set t [read_text $MET]
    assert {[regsub -line {^compliance\n} $t {} t] == 1} "no compliance line in spec/met.txt"
    must_fail $ROWS [write $W/met_less.txt $t] $SPEC
}
test missing_rows_met_fails {
    must_fail $W/nothing/rows-met.txt $MET $SPEC
}
test directory_in_place_of_rows_met_fails {
    file mkdir $W/dir/rows-met.txt
    must_fail $W/dir/rows-met.txt $MET $SPEC
}
test garbled_line_in_rows_met_fails {
    must_fail [write $W/garbled.txt "master_current\nline sensitivity <= 3 %/V\n"] $MET $SPEC
}
test rows_met_with_no_row_fails {
    must_fail [write $W/none.txt "# only a comment\n\n"] $MET $SPEC
}

harness_done

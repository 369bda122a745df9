#!/usr/bin/env tclsh
# Holds spec/specification.tsv and spec/corners.tsv against the statement of work, section
# Specification (and the supply range, the ramps and the Monte Carlo counts it names): the text
# is parsed here, every number of the Specification paragraph must be accounted for, and an
# eased, changed or dropped row, limit, corner or condition fails. The cases at the end run the
# same comparison on damaged copies written under build/tests/spec/ and require it to fail.
# A missing statement of work fails (it is never skipped).

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root $::harness::root
source [file join $root signoff check_lib.tcl]

set sowfile [file normalize [file join $root .. shared specification statement-of-work.md]]
set specfile [file join $root spec specification.tsv]
set cornfile [file join $root spec corners.tsv]
set work [file join $root build tests spec]
file delete -force $work
file mkdir $work

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { set h [open $f w]; puts -nonewline $h $t; close $h }

# Parses the statement of work. Returns a dict of the numbers it states, and 'numbers': every
# number of the Specification paragraph (for the accounting). Any sentence not found is an error.
proc sow_values {file} {
    if {![file exists $file]} { error "statement of work not found at $file" }
    set text [regsub -all {\s+} [slurp $file] " "]
    set v {}
    proc need {re text what} {
        set m [regexp -inline -- $re $text]
        if {![llength $m]} { error "statement of work: $what not found (pattern: $re)" }
        return [lrange $m 1 end]
    }
    set num {([0-9]+(?:\.[0-9]+)?)}
    lassign [need "runs straight from the storage rail, from $num V to $num V" $text "supply range"] a b
    dict set v vmin $a; dict set v vmax $b
    lassign [need "start-up on supply ramps of $num (us|ms) and $num (us|ms)" $text "supply ramps"] a au b bu
    dict set v ramp1 [list $a $au]; dict set v ramp2 [list $b $bu]
    lassign [need "CI runs $num Monte Carlo samples; make mc-full runs $num" $text "Monte Carlo counts"] a b
    dict set v mc_ci $a; dict set v mc_full $b
    set m [regexp -inline {Specification, binding rows\.(.*?)Acceptance:} $text]
    if {![llength $m]} { error "statement of work: Specification paragraph not found" }
    set para [lindex $m 1]
    lassign [need {Corners are ([a-z]+), ([a-z]+) and ([a-z]+), at (-?[0-9]+), (-?[0-9]+) and (-?[0-9]+) C, over the full supply range} $para "corners"] p1 p2 p3 t1 t2 t3
    dict set v procs [list $p1 $p2 $p3]; dict set v temps [list $t1 $t2 $t3]
    lassign [need "Master current is $num nA typical and stays within \\+/-$num % untrimmed" $para "master current row"] a b
    dict set v itypo $a; dict set v ipct $b
    lassign [need "Line sensitivity is $num %/V or less" $para "line sensitivity row"] a
    dict set v line $a
    lassign [need "Output-to-output mismatch, $num sigma at $num nA, is $num % or less" $para "mismatch row"] a b c
    dict set v sigma $a; dict set v mm_i $b; dict set v mm $c
    lassign [need "Quiescent current, excluding delivered outputs, is $num nA or less at $num V" $para "quiescent row"] a b
    dict set v iq $a; dict set v viq $b
    lassign [need "Outputs settle to $num % within $num us for both ramps, with no zero-current state" $para "settle row"] a b
    dict set v frac $a; dict set v tsettle $b
    lassign [need "Each output moves by $num % or less over a compliance window of $num V to the rail minus $num V" $para "compliance row"] a b c
    dict set v comp $a; dict set v clow $b; dict set v cmargin $c
    lassign [need "Stretch rows: \\+/-$num % spread; area of $num mm2 or less; $num % mismatch" $para "stretch rows"] a b c
    dict set v spct $a; dict set v area $b; dict set v smm $c
    # every number of the paragraph (a digit inside a word, as in mm2, is not a number)
    set nums {}
    foreach n [regexp -all -inline {\m[0-9]+(?:\.[0-9]+)?} $para] { lappend nums [expr {double($n)}] }
    dict set v numbers [lsort -real $nums]
    # the numbers the comparison uses, from the paragraph
    set used {}
    foreach k {itypo ipct line sigma mm_i mm iq viq frac tsettle comp clow cmargin spct area smm} {
        lappend used [expr {double([dict get $v $k])}]
    }
    foreach t [dict get $v temps] { lappend used [expr {abs(double($t))}] }
    dict set v used [lsort -real $used]
    return $v
}

proc eq {a b} { expr {$a ne "-" && $b ne "-" && abs($a - $b) <= 1e-9 * max(1.0, abs($a), abs($b))} }

# The rows the statement of work asks for: id -> {class min typ max unit {condition fragments}}
proc expected_rows {v} {
    set procs [join [dict get $v procs] /]
    set temps "[join [dict get $v temps] /] C"
    set supply "[dict get $v vmin]-[dict get $v vmax] V"
    set i [dict get $v itypo]; set p [dict get $v ipct]; set s [dict get $v spct]
    set r1 "[lindex [dict get $v ramp1] 0] [lindex [dict get $v ramp1] 1]"
    set r2 "[lindex [dict get $v ramp2] 0] [lindex [dict get $v ramp2] 1]"
    set corner [list $procs $temps]
    set e {}
    dict set e master_current [list binding [expr {$i * (1 - $p / 100.0)}] $i [expr {$i * (1 + $p / 100.0)}] nA \
        [concat $corner [list $supply untrimmed]]]
    dict set e line_sensitivity [list binding - - [dict get $v line] %/V [concat $corner [list $supply]]]
    dict set e mismatch_20n [list binding - - [dict get $v mm] % \
        [concat $corner [list $supply "[dict get $v sigma] sigma" "[dict get $v mm_i] nA" output-to-output \
            "[dict get $v mc_ci] samples" "[dict get $v mc_full] samples"]]]
    dict set e quiescent_current [list binding - - [dict get $v iq] nA \
        [concat $corner [list "[dict get $v viq] V" "excluding delivered outputs"]]]
    dict set e settle_time [list binding - - [dict get $v tsettle] us \
        [concat $corner [list $supply "[dict get $v frac] %" $r1 $r2 "no zero-current state"]]]
    dict set e compliance [list binding - - [dict get $v comp] % \
        [concat $corner [list $supply "each output" "[dict get $v clow] V" "rail minus [dict get $v cmargin] V"]]]
    dict set e stretch_spread [list stretch [expr {$i * (1 - $s / 100.0)}] $i [expr {$i * (1 + $s / 100.0)}] nA \
        [concat $corner [list $supply]]]
    dict set e stretch_area [list stretch - - [dict get $v area] mm2 {}]
    dict set e stretch_mismatch [list stretch - - [dict get $v smm] % \
        [list "[dict get $v sigma] sigma" "[dict get $v mm_i] nA" output-to-output]]
    foreach id {drc_magic_errors drc_klayout_errors lvs_errors lvs_port_order_errors lef_pin_errors} {
        dict set e $id [list signoff - - 0 count {}]
    }
    return $e
}

# The expected corners.tsv items: item -> {values unit}
proc expected_corners {v} {
    set e {}
    dict set e process [list [dict get $v procs] -]
    dict set e temperature [list [dict get $v temps] C]
    dict set e supply_min [list [dict get $v vmin] V]
    dict set e supply_max [list [dict get $v vmax] V]
    dict set e supply_quiescent [list [dict get $v viq] V]
    dict set e ramp_fast [list [lindex [dict get $v ramp1] 0] [lindex [dict get $v ramp1] 1]]
    dict set e ramp_slow [list [lindex [dict get $v ramp2] 0] [lindex [dict get $v ramp2] 1]]
    dict set e settle_fraction [list [dict get $v frac] %]
    dict set e compliance_low [list [dict get $v clow] V]
    dict set e compliance_rail_margin [list [dict get $v cmargin] V]
    dict set e mismatch_current [list [dict get $v mm_i] nA]
    dict set e mc_samples_ci [list [dict get $v mc_ci] count]
    dict set e mc_samples_full [list [dict get $v mc_full] count]
    return $e
}

# Compares the two files with the statement of work's values. Returns the list of differences
# (empty when they agree); a file the readers reject is a difference.
proc compare {v specf cornf} {
    set bad {}
    if {[catch {check::read_spec $specf} spec]} {
        lappend bad "specification: $spec"
        set spec {}
    }
    set have {}
    foreach r $spec { dict set have [dict get $r id] $r }
    dict for {id exp} [expected_rows $v] {
        lassign $exp class min typ max unit conds
        if {![dict exists $have $id]} { lappend bad "row $id dropped"; continue }
        set r [dict get $have $id]
        if {[dict get $r class] ne $class} { lappend bad "row $id: class [dict get $r class], want $class" }
        if {[dict get $r unit] ne $unit} { lappend bad "row $id: unit [dict get $r unit], want $unit" }
        foreach k {min typ max} want [list $min $typ $max] {
            set got [dict get $r $k]
            if {$want eq "-"} {
                if {$got ne "-"} { lappend bad "row $id: $k $got, the statement of work gives none" }
            } elseif {![check::is_num $got] || ![eq $got $want]} {
                lappend bad "row $id: $k $got, want $want"
            }
        }
        foreach c $conds {
            if {[string first $c [dict get $r conditions]] < 0} { lappend bad "row $id: conditions lack '$c'" }
        }
    }
    foreach id [dict keys $have] {
        if {![dict exists [expected_rows $v] $id]} { lappend bad "row $id is not a row of the statement of work" }
    }
    if {[catch {check::read_corners $cornf} corners]} {
        lappend bad "corners: $corners"
        return $bad
    }
    dict for {item exp} [expected_corners $v] {
        lassign $exp want unit
        lassign [dict get $corners $item] got gunit
        if {$gunit ne $unit} { lappend bad "corners $item: unit $gunit, want $unit"; continue }
        if {[llength $got] != [llength $want]} { lappend bad "corners $item: '$got', want '$want'"; continue }
        foreach g $got w $want {
            if {[check::is_num $w] ? ![eq $g $w] : $g ne $w} { lappend bad "corners $item: '$got', want '$want'"; break }
        }
    }
    if {[catch {check::conditions $corners} err]} { lappend bad "corners: $err" }
    return $bad
}

# Writes a copy of a TSV file with one field of the line whose first field is KEY changed
# (col: 0-based), or the line dropped (col 'drop').
proc damaged {src dst key col {val {}}} {
    set out {}
    set hit 0
    foreach line [split [string trimright [slurp $src] \n] \n] {
        set f [split $line \t]
        if {[lindex $f 0] eq $key} {
            set hit 1
            if {$col eq "drop"} { continue }
            lset f $col $val
            set line [join $f \t]
        }
        lappend out $line
    }
    if {!$hit} { error "damaged: no line '$key' in $src" }
    spit $dst [join $out \n]\n
    return $dst
}

set v {}
test "statement of work is found and its Specification paragraph parsed" {
    set ::v [sow_values $::sowfile]
}
test "every number of the Specification paragraph is compared" {
    assert {[dict size $::v] > 0} "the statement of work was not parsed"
    set have [dict get $::v numbers]; set used [dict get $::v used]
    assert {$have eq $used} "numbers in the paragraph {$have}, compared {$used}"
}
test "spec/specification.tsv holds every row and limit of the statement of work" {
    set bad [compare $::v $::specfile $::cornfile]
    assert {![llength $bad]} [join $bad "; "]
}
test "the statement of work's figures are the expected ones (100 nA, 35 %, 3 %/V, ...)" {
    # a second, literal reading: catches a parser that reads the wrong number
    foreach {k want} {itypo 100 ipct 35 line 3 sigma 1 mm_i 20 mm 3 iq 500 viq 3.3 frac 90 tsettle 200
                      comp 2 clow 0.4 cmargin 0.5 spct 10 area 0.04 smm 1 vmin 1.8 vmax 3.6 mc_ci 40 mc_full 500} {
        assert {[eq [dict get $::v $k] $want]} "$k is [dict get $::v $k], want $want"
    }
    assert {[dict get $::v procs] eq {tt ff ss}} "corners [dict get $::v procs]"
    assert {[dict get $::v temps] eq {-20 27 85}} "temperatures [dict get $::v temps]"
    assert {[dict get $::v ramp1] eq {1 us} && [dict get $::v ramp2] eq {1 ms}} "ramps [dict get $::v ramp1] [dict get $::v ramp2]"
}
test "spec/met.txt names only rows of the specification and the project's design targets (stretch rows never)" {
    set targets [check::read_spec [file join $::root spec targets.tsv] {target}]
    check::read_met [file join $::root spec met.txt] [concat [check::read_spec $::specfile] $targets]
}
test "the project's design targets are not rows of the specification and say so" {
    set ids {}
    foreach r [check::read_spec $::specfile] { lappend ids [dict get $r id] }
    foreach r [check::read_spec [file join $::root spec targets.tsv] {target}] {
        assert {[dict get $r id] ni $ids} "design target [dict get $r id] has a specification row's id"
        assert {[string match "*the project's design target, not a row of the specification*" [dict get $r conditions]]} "[dict get $r id] does not say it is the project's"
    }
    expect_fail { check::read_spec [file join $::root spec targets.tsv] } "*class 'target'*"
}

# --- the comparison bites: damaged copies must fail ---
proc must_differ {name specf cornf pattern} {
    test "damaged copy fails: $name" {
        set bad [compare $::v $specf $cornf]
        assert {[llength $bad] > 0} "the comparison passed a damaged copy"
        assert {[string match $pattern [join $bad "; "]]} "failed for another reason: [join $bad {; }]"
    }
}
set n 0
foreach {id col val pattern} {
    master_current 5 136 {*master_current: max 136*}
    master_current 5 135.1 {*master_current: max 135.1*}
    master_current 3 64 {*master_current: min 64*}
    master_current 3 - {*master_current: min -*}
    master_current 4 110 {*master_current: typ 110*}
    line_sensitivity 5 3.1 {*line_sensitivity: max 3.1*}
    mismatch_20n 5 3.5 {*mismatch_20n: max 3.5*}
    quiescent_current 5 501 {*quiescent_current: max 501*}
    settle_time 5 250 {*settle_time: max 250*}
    settle_time 6 % {*settle_time: unit %, want us*}
    settle_time 6 ms {*unit 'ms' unknown*}
    compliance 5 2.5 {*compliance: max 2.5*}
    stretch_spread 5 111 {*stretch_spread: max 111*}
    stretch_area 5 0.05 {*stretch_area: max 0.05*}
    stretch_mismatch 5 1.5 {*stretch_mismatch: max 1.5*}
    drc_magic_errors 5 1 {*drc_magic_errors: max 1*}
    lvs_errors 5 - {*lvs_errors*}
    master_current 1 stretch {*master_current: class stretch*}
    compliance 1 signoff {*compliance: class signoff*}
    master_current 7 {corners tt/ff; -20/27/85 C; vdd 1.8-3.6 V; untrimmed} {*master_current: conditions lack 'tt/ff/ss'*}
    line_sensitivity 7 {corners tt/ff/ss; -20/27/85 C; vdd 1.8-3.3 V} {*line_sensitivity: conditions lack '1.8-3.6 V'*}
    settle_time 7 {to 90 % of the final current; supply ramp of 1 ms; corners tt/ff/ss; -20/27/85 C; vdd 1.8-3.6 V; no zero-current state} {*settle_time: conditions lack '1 us'*}
    mismatch_20n 7 {1 sigma at 20 nA, output-to-output; Monte Carlo 20 samples; 500 samples; corners tt/ff/ss; -20/27/85 C; vdd 1.8-3.6 V} {*mismatch_20n: conditions lack '40 samples'*}
} {
    incr n
    set f [damaged $specfile [file join $work spec_$n.tsv] $id $col $val]
    must_differ "$id field [lindex {id class parameter min typ max unit conditions} $col] -> '$val'" $f $cornfile $pattern
}
foreach r [check::read_spec $specfile] {
    set id [dict get $r id]
    set f [damaged $specfile [file join $work drop_$id.tsv] $id drop]
    must_differ "row $id dropped" $f $cornfile "*row $id dropped*"
}
foreach {item val pattern} {
    process {tt ff} {*corners process*}
    process {tt ff sf} {*corners process*}
    temperature {-20 27} {*corners temperature*}
    temperature {-10 27 85} {*corners temperature*}
    supply_min 2.0 {*corners supply_min*}
    supply_max 3.3 {*corners supply_max*}
    supply_quiescent 3.6 {*corners supply_quiescent*}
    ramp_fast 10 {*corners ramp_fast*}
    ramp_slow 10 {*corners ramp_slow*}
    settle_fraction 80 {*corners settle_fraction*}
    compliance_low 0.5 {*corners compliance_low*}
    compliance_rail_margin 0.6 {*corners compliance_rail_margin*}
    mismatch_current 10 {*corners mismatch_current*}
    mc_samples_ci 20 {*corners mc_samples_ci*}
    mc_samples_full 100 {*corners mc_samples_full*}
} {
    set f [damaged $cornfile [file join $work corners_$item.tsv] $item 1 $val]
    must_differ "corners $item -> '$val'" $specfile $f $pattern
}
set f [damaged $cornfile [file join $work corners_unit.tsv] ramp_slow 2 us]
must_differ "corners ramp_slow unit ms -> us" $specfile $f {*ramp_slow*}
foreach item {process temperature supply_max mc_samples_ci} {
    set f [damaged $cornfile [file join $work corners_drop_$item.tsv] $item drop]
    must_differ "corners item $item dropped" $specfile $f "*$item*"
}
test "garbled specification line fails the comparison" {
    set f [file join $::work spec_garbled.tsv]
    spit $f "[slurp $::specfile]master_current binding 65 100 135 nA\n"
    set bad [compare $::v $f $::cornfile]
    assert {[llength $bad] > 0} "a garbled line passed"
}
test "a changed statement of work is noticed (the comparison reads it, not a copy of its numbers)" {
    set t [slurp $::sowfile]
    set t2 [string map {{within +/-35 % untrimmed} {within +/-30 % untrimmed}} $t]
    assert {$t2 ne $t} "the master current sentence was not found to change"
    set f [file join $::work sow_changed.md]
    spit $f $t2
    set v2 [sow_values $f]
    set bad [compare $v2 $::specfile $::cornfile]
    assert {[string match "*master_current: min 65*" [join $bad ";"]]} "changed SoW not noticed: $bad"
}
test "a statement of work missing a sentence fails to parse" {
    set t [slurp $::sowfile]
    set t2 [regsub {Line sensitivity is [^\n]*\n} $t ""]
    assert {$t2 ne $t} "the line sensitivity sentence was not found"
    set f [file join $::work sow_cut.md]
    spit $f $t2
    expect_fail { sow_values $f } "*line sensitivity row not found*"
}
test "a missing statement of work fails" {
    expect_fail { sow_values [file join $::work no-such-statement.md] } "*not found*"
}
harness_done

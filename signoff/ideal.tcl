#!/usr/bin/env tclsh
# Ideal-element gate: the signed-off block must be made of kit devices only.
#   tclsh signoff/ideal.tcl ?-sch build/xschem/nabra_ptat.spice?
#                           ?-tb build/xschem/tb_nabra_ptat_dc.spice?
#                           ?-lvs build/lvs/nabra_ptat.lvs.spice?
#                           ?-pex build/pex/nabra_ptat.pex.spice?
#                           ?-cell nabra_ptat? ?-tsv build/signoff/ideal.tsv?
# Reads '.subckt <cell>' in each of the four netlists: the schematic netlist (LVS netlist of
# xschem), the block as simulated (its subcircuit in the DC bench netlist), the layout's LVS
# netlist (make lvs) and the extracted netlist (make pex). Counts, inside the subcircuit and
# inside every subcircuit it calls that is defined in the same file (and so on down):
#   - every element card whose first letter is V I B E F G H S W (independent sources,
#     behavioural sources, controlled sources, switches), in any case;
#   - every instance whose model name contains '_ideal' (any case). The model is the last
#     positional word of an X card, and for other cards a positional word after their nodes
#     (M: 4 nodes, Q J Z: 3, others 2).
# Cards outside the block (the bench's own supplies and loads) do not count. Continuation lines
# are joined and comments dropped before reading (so::spice_lines). Each finding is printed
# with its file and line; a card reached through several calls counts once.
# Writes 'ideal_elements N'; exit 0 only when N is 0. Exit 1 and no tsv when the check could not
# run: a missing or empty netlist, no '.subckt <cell>' or one with no element, a subcircuit
# without '.ends' (a cut file), an '.ends' with no open '.subckt', a subcircuit defined twice, a
# card that cannot be split into words, an .include or .lib line inside the block.
set here [file dirname [file normalize [info script]]]
source [file join $here signoff_lib.tcl]

set opt [so::options ideal [dict create -sch build/xschem/nabra_ptat.spice \
             -tb build/xschem/tb_nabra_ptat_dc.spice -lvs build/lvs/nabra_ptat.lvs.spice \
             -pex build/pex/nabra_ptat.pex.spice -cell nabra_ptat -tsv build/signoff/ideal.tsv] $argv]
set cell [dict get $opt -cell]
set tsv [so::abs [dict get $opt -tsv]]
# no stale result survives a run that fails before writing its own
file delete -force $tsv

# Every subcircuit defined in FILE: a dict name (lower case, as SPICE reads it) -> list of
# {lineno words} (its element cards, and its .include/.lib lines, which the gate cannot see
# into). Cards outside any subcircuit are not kept (and not split).
proc subckts {file} {
    set defs [dict create]
    set stack {}
    foreach item [so::spice_lines [so::slurp $file]] {
        lassign $item n l
        set key [string tolower [lindex [regexp -inline {^\S+} $l] 0]]
        if {$key eq ".subckt"} {
            set name [lindex [regexp -inline {^\S+\s+(\S+)} $l] 1]
            if {$name eq ""} { error "$file:$n: '.subckt' without a name" }
            set name [string tolower $name]
            if {[dict exists $defs $name]} { error "$file:$n: subcircuit '$name' defined twice" }
            dict set defs $name {}
            lappend stack $name
            continue
        }
        if {$key eq ".ends"} {
            if {![llength $stack]} { error "$file:$n: '.ends' with no open '.subckt'" }
            set stack [lrange $stack 0 end-1]
            continue
        }
        if {![llength $stack]} { continue }
        if {$key in {.include .inc .lib}} {
            dict lappend defs [lindex $stack end] [list $n [list $key]]
            continue
        }
        if {[string index $key 0] eq "."} { continue }
        dict lappend defs [lindex $stack end] [list $n [so::spice_words $l]]
    }
    if {[llength $stack]} { error "$file: '.subckt [lindex $stack end]' has no '.ends' (truncated?)" }
    return $defs
}

# The positional words of a card that name its model (see the header).
proc model_words {words} {
    set pos {}
    foreach w [lrange $words 1 end] {
        if {[string first = $w] > 0} { break }
        lappend pos $w
    }
    set c [string tolower [string index [lindex $words 0] 0]]
    if {$c eq "x"} { return [lrange $pos end end] }
    set nodes 2
    if {[dict exists {m 4 q 3 j 3 z 3} $c]} { set nodes [dict get {m 4 q 3 j 3 z 3} $c] }
    return [lrange $pos $nodes end]
}

set kinds [dict create V "voltage source" I "current source" B "behavioural source" \
               E "voltage-controlled voltage source" F "current-controlled current source" \
               G "voltage-controlled current source" H "current-controlled voltage source" \
               S "voltage-controlled switch" W "current-controlled switch"]

# Findings in subcircuit NAME of DEFS (read from FILE) and in the subcircuits it calls that DEFS
# holds, each visited once (SEENVAR): a list of "file:line: instance in path: why".
proc findings {file defs name path seenvar} {
    upvar 1 $seenvar seen
    set out {}
    foreach card [dict get $defs $name] {
        lassign $card n words
        set inst [lindex $words 0]
        set c [string toupper [string index $inst 0]]
        set where "$file:$n: $inst in $path"
        if {$c eq "."} { error "$where: cannot see into an included file" }
        if {[dict exists $::kinds $c]} {
            lappend out "$where: [dict get $::kinds $c] ($c element)"
            continue
        }
        foreach m [model_words $words] {
            if {[string match -nocase *_ideal* $m]} {
                lappend out "$where: model '$m' is ideal"
                break
            }
        }
        if {$c eq "X"} {
            set m [lindex [model_words $words] 0]
            set sub [string tolower $m]
            if {[dict exists $defs $sub] && ![info exists seen($sub)]} {
                set seen($sub) 1
                lappend out {*}[findings $file $defs $sub "$path/$inst ($m)" seen]
            }
        }
    }
    return $out
}

set total 0
foreach {k what} {-sch "schematic netlist" -tb "bench netlist" -lvs "layout LVS netlist"
                  -pex "extracted netlist"} {
    set file [so::abs [dict get $opt $k]]
    if {[catch {
        set defs [subckts $file]
        set key [string tolower $cell]
        if {![dict exists $defs $key]} { error "$file: no '.subckt $cell'" }
        if {![llength [dict get $defs $key]]} { error "$file: '.subckt $cell' has no element" }
        array unset seen
        set seen($key) 1
        set f [findings $file $defs $key $cell seen]
    } m]} { so::cant ideal "$what: $m" [list $tsv] }
    foreach x $f { puts "ideal: $x" }
    puts "ideal: $what $file: ideal elements in $cell: [llength $f]"
    incr total [llength $f]
}

so::write_tsv $tsv [dict create ideal_elements $total]
puts "ideal: $cell: ideal elements: $total"
exit [expr {$total > 0}]

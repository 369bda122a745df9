# Shared procedures of the layout and sign-off gates (layout/nabra_ptat.tcl, signoff/*.tcl) and
# of their tests. Pure Tcl 8.6: it is sourced by tclsh and by Magic's Tcl alike.
# Every reader raises an error on a missing, empty or unparsable input: a check that cannot
# read its input fails, it never counts zero.
namespace eval so {}

proc so::slurp {file} {
    if {![file exists $file]} { error "missing file: $file" }
    if {![file isfile $file]} { error "not a file: $file" }
    if {[file size $file] == 0} { error "empty file: $file" }
    set h [open $file r]
    set t [read $h]
    close $h
    return $t
}

# Writes 'quantity value' lines (dict order) to FILE, creating its folder.
proc so::write_tsv {file pairs} {
    file mkdir [file dirname $file]
    set h [open $file w]
    dict for {q v} $pairs { puts $h "$q\t$v" }
    close $h
}

# --- SPICE netlists -----------------------------------------------------------------------------

# Joins '+' continuation lines, drops comment lines and trailing '$' / ';' comments.
# Returns a list of {lineno text} for the non-empty logical lines.
proc so::spice_lines {text} {
    set out {}
    set n 0
    foreach raw [split $text \n] {
        incr n
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "*"} { continue }
        regsub {\s+[$;].*$} $l {} l
        if {[string index $l 0] eq "+"} {
            if {![llength $out]} { error "line $n: continuation line with nothing to continue" }
            lset out end 1 "[lindex $out end 1] [string range $l 1 end]"
            continue
        }
        lappend out [list $n $l]
    }
    return $out
}

# Splits a card into words; a quoted or braced value (key='a b', or braces) stays one word.
proc so::spice_words {line} {
    set words {}
    set re {^\s*([^\s'"\u007b]*(?:'[^']*'|"[^"]*"|\u007b[^\u007d]*\u007d)?[^\s]*)}
    while {[string trim $line] ne ""} {
        if {![regexp $re $line all w] || $w eq ""} { error "cannot split '$line'" }
        lappend words $w
        set line [string range $line [string length $all] end]
    }
    return $words
}

# Reads subcircuit CELL of a SPICE file. Returns a dict:
#   ports {P1 P2 ...}   insts {NAME {nodes {..} model M params {k v ..} line N} ...}
#   order {NAME ...}
# Errors: missing/empty file, no '.subckt CELL', no '.ends' after it, an instance card that
# cannot be split, a subcircuit with no instance.
proc so::read_subckt {file cell} {
    set lines [spice_lines [slurp $file]]
    set in 0; set found 0; set ended 0
    set res [dict create ports {} insts {} order {}]
    foreach item $lines {
        lassign $item n l
        set words [spice_words $l]
        set key [string tolower [lindex $words 0]]
        if {!$in} {
            if {$key eq ".subckt" && [lindex $words 1] eq $cell} {
                set in 1; set found 1
                set ports {}
                foreach w [lrange $words 2 end] {
                    if {[string first = $w] >= 0} { break }
                    lappend ports $w
                }
                dict set res ports $ports
            }
            continue
        }
        if {$key eq ".ends"} { set ended 1; break }
        if {[string index $key 0] eq "."} { continue }
        set name [lindex $words 0]
        set pos {}; set params {}
        foreach w [lrange $words 1 end] {
            set i [string first = $w]
            if {$i > 0} {
                dict set params [string tolower [string range $w 0 [expr {$i-1}]]] \
                    [string trim [string range $w [expr {$i+1}] end] "'\"{}"]
            } elseif {[dict size $params]} {
                error "$file:$n: positional word '$w' after parameters"
            } else {
                lappend pos $w
            }
        }
        set c [string tolower [string index $name 0]]
        if {$c eq "x"} {
            if {[llength $pos] < 2} { error "$file:$n: instance '$name' has no model" }
            set model [lindex $pos end]
            set nodes [lrange $pos 0 end-1]
        } elseif {$c in {m q}} {
            set model [lindex $pos end]
            set nodes [lrange $pos 0 end-1]
        } else {
            # r, c, d, v, i...: two nodes, then a value or a model
            set nodes [lrange $pos 0 1]
            set model [lrange $pos 2 end]
        }
        if {[dict exists $res insts $name]} { error "$file:$n: instance '$name' twice" }
        dict set res insts $name [dict create nodes $nodes model $model params $params line $n]
        dict lappend res order $name
    }
    if {!$found} { error "$file: no '.subckt $cell'" }
    if {!$ended} { error "$file: '.subckt $cell' has no '.ends' (truncated?)" }
    if {![llength [dict get $res order]]} { error "$file: '.subckt $cell' has no instance" }
    return $res
}

# The port list of '.subckt CELL' in FILE (error if absent or if the file is cut before .ends).
proc so::subckt_ports {file cell} {
    return [dict get [read_subckt $file $cell] ports]
}

# Port-order check: returns a list of differences (empty when the two lists are equal).
proc so::port_order_diffs {lay sch} {
    set d {}
    if {[llength $lay] != [llength $sch]} {
        lappend d "port count: layout [llength $lay] ({$lay}), schematic [llength $sch] ({$sch})"
    }
    set n [expr {max([llength $lay], [llength $sch])}]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $lay $i]; set b [lindex $sch $i]
        if {$a ne $b} { lappend d "position [expr {$i+1}]: layout '$a', schematic '$b'" }
    }
    return $d
}

# A number from a netlist parameter: plain number with an optional SPICE scale suffix.
proc so::num {v {what value}} {
    set v [string trim $v]
    if {[regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[fpnumkgt])?$} $v -> x s]} {
        set mult [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12]
        set s [string tolower $s]
        if {$s eq ""} { return [expr {double($x)}] }
        return [expr {$x * [dict get $mult $s]}]
    }
    error "$what: '$v' is not a number"
}

# --- KLayout report (lyrdb) ---------------------------------------------------------------------

# Parses a KLayout report database. Returns a dict: categories N (rule categories declared),
# items N (violations listed), percat {category count ...}.
# Errors: missing/empty file, not a report-database document, unbalanced categories/items
# sections, an item without a category.
proc so::parse_lyrdb {file} {
    set t [slurp $file]
    if {![regexp {^\s*(<\?xml[^>]*\?>)?\s*<report-database>} $t] || ![regexp {</report-database>\s*$} $t]} {
        error "$file: not a complete KLayout report database"
    }
    set ci [string first <categories> $t]
    set ii [string first <items> $t]
    if {$ci < 0} { error "$file: no <categories> section" }
    if {$ii < 0 && [string first <items/> $t] < 0} { error "$file: no <items> section" }
    if {[regexp -all {<items>} $t] > 1 || [regexp -all {</items>} $t] != [regexp -all {<items>} $t]} {
        error "$file: malformed <items> section"
    }
    # rule categories (and sub-categories) are declared before the items
    set head [string range $t $ci [expr {$ii < 0 ? [string length $t] : $ii}]]
    set ncat [regexp -all {<category>\s*<name>} $head]
    set nitem 0
    set percat [dict create]
    if {$ii >= 0} {
        if {![regexp {<items>(.*)</items>} $t -> items]} { error "$file: malformed <items> section" }
        set nopen [regexp -all {<item>} $items]
        set nclose [regexp -all {</item>} $items]
        if {$nopen != $nclose} { error "$file: $nopen <item> but $nclose </item>" }
        foreach {all body} [regexp -all -inline {<item>(.*?)</item>} $items] {
            if {![regexp {<category>([^<]*)</category>} $body -> c]} {
                error "$file: an item without a category"
            }
            set c [string trim $c "' "]
            dict incr percat $c
            incr nitem
        }
        if {$nitem != $nopen} { error "$file: could not read every item" }
        # anything else left between the items is garbage
        regsub -all {<item>.*?</item>} $items {} rest
        if {[string trim $rest] ne ""} { error "$file: unreadable text in <items>: [string range [string trim $rest] 0 60]" }
    }
    return [dict create categories $ncat items $nitem percat $percat]
}

# --- Netgen LVS report (JSON written by 'lvs ... -json') ------------------------------------

# Reads Netgen's JSON report (a list of comparisons: one per device class, with only "pins",
# and one per compared circuit, with "name"). Returns a dict: errors N, details {text ...},
# comparisons N. Counts, for every compared circuit: device counts per class that differ,
# a differing net count, unmatched nets and devices (badnets, badelements), property errors,
# pin lists that differ. Errors out on a missing/empty/unparsable file, or when CELL was not
# compared.
proc so::parse_netgen_json {file {cell ""}} {
    package require json
    set t [slurp $file]
    if {[catch {json::json2dict $t} d]} { error "$file: not valid JSON ($d)" }
    if {[catch {llength $d} nd] || $nd == 0} { error "$file: no comparison in the report" }
    set nerr 0; set details {}; set ncmp 0; set seen 0
    foreach c $d {
        if {[catch {dict keys $c} keys]} { error "$file: unexpected JSON structure" }
        if {![dict exists $c name]} {
            # a device class: its pin lists must agree
            if {[dict exists $c pins]} {
                lassign [dict get $c pins] p1 p2
                if {[lsort $p1] ne [lsort $p2]} { incr nerr; lappend details "device pins {$p1} vs {$p2}" }
            }
            continue
        }
        incr ncmp
        set name [lindex [dict get $c name] 0]
        if {$cell eq "" || [dict get $c name] eq [list $cell $cell]} { set seen 1 }
        foreach key {devices nets} {
            if {![dict exists $c $key]} { error "$file: comparison '$name' has no '$key' entry" }
            if {[llength [dict get $c $key]] != 2} { error "$file: '$name' $key: want two sides" }
        }
        lassign [dict get $c devices] d1 d2
        set cnt [dict create]
        foreach side {1 2} list [list $d1 $d2] {
            foreach e $list {
                if {[llength $e] != 2 || ![string is integer -strict [lindex $e 1]]} {
                    error "$file: '$name' devices: unreadable entry '$e'"
                }
                dict set cnt [lindex $e 0] $side [lindex $e 1]
            }
        }
        dict for {cls sides} $cnt {
            set a [expr {[dict exists $sides 1] ? [dict get $sides 1] : 0}]
            set b [expr {[dict exists $sides 2] ? [dict get $sides 2] : 0}]
            if {$a != $b} { incr nerr; lappend details "$name: $cls count $a vs $b" }
        }
        lassign [dict get $c nets] a b
        if {![string is integer -strict $a] || ![string is integer -strict $b]} {
            error "$file: '$name' nets: unreadable counts '$a' '$b'"
        }
        if {$a != $b} { incr nerr; lappend details "$name: net count $a vs $b" }
        foreach key {badnets badelements properties} {
            if {[dict exists $c $key] && [llength [dict get $c $key]]} {
                set k [llength [dict get $c $key]]
                incr nerr $k
                lappend details "$name: $k $key"
            }
        }
        if {[dict exists $c pins]} {
            lassign [dict get $c pins] p1 p2
            foreach x $p1 y $p2 {
                if {$x ne $y} { incr nerr; lappend details "$name: pin '$x' vs '$y'" }
            }
        } else {
            incr nerr; lappend details "$name: no pin comparison"
        }
    }
    if {!$ncmp} { error "$file: no circuit comparison in the report" }
    if {!$seen} { error "$file: cell '$cell' was not compared" }
    return [dict create errors $nerr details $details comparisons $ncmp]
}

# Reads Netgen's text report (the output file): returns a list of problems; errors out when
# the report is missing, empty or carries no final result.
proc so::check_netgen_report {file} {
    set t [slurp $file]
    set bad {}
    if {![regexp {Final result:} $t]} { error "$file: no 'Final result' line (report incomplete)" }
    foreach pat {{Property errors were found} {with property errors} {Mismatch} {do not match}
                 {failed pin matching} {Netlists do not match} {Cells have no pins}} {
        if {[string first $pat $t] >= 0} { lappend bad "report says '$pat'" }
    }
    if {![regexp {Netlists match uniquely|Circuits match uniquely} $t]} {
        lappend bad "report does not say the netlists match uniquely"
    }
    return $bad
}

# --- LEF ----------------------------------------------------------------------------------------

# Reads the PIN names of MACRO CELL in a LEF file. Errors on a missing file, no MACRO CELL,
# a MACRO without END, a PIN without END.
proc so::lef_pins {file cell} {
    set t [slurp $file]
    if {![regexp "MACRO\\s+$cell\\s*\n(.*?)\nEND\\s+$cell" $t -> body]} {
        error "$file: no complete 'MACRO $cell ... END $cell'"
    }
    set pins {}
    foreach {all p} [regexp -all -inline -line {^\s*PIN\s+(\S+)\s*$} $body] {
        if {![regexp "\n\\s*END\\s+[string map {[ \\[ ] \\]} $p]\\s*\n" $body]} {
            error "$file: PIN $p has no END"
        }
        lappend pins $p
    }
    return $pins
}

# Returns the SIZE of MACRO CELL as {w h} (microns).
proc so::lef_size {file cell} {
    set t [slurp $file]
    if {![regexp "MACRO\\s+$cell\\s*\n(.*?)\nEND\\s+$cell" $t -> body]} {
        error "$file: no complete 'MACRO $cell ... END $cell'"
    }
    if {![regexp {SIZE\s+([0-9.eE+-]+)\s+BY\s+([0-9.eE+-]+)\s*;} $body -> w h]} {
        error "$file: MACRO $cell has no SIZE"
    }
    return [list $w $h]
}

# Compares LEF pins with the schematic ports: list of differences (empty when equal as sets
# and in count).
proc so::pin_diffs {lefpins ports} {
    set d {}
    foreach p $ports { if {$p ni $lefpins} { lappend d "port $p has no LEF pin" } }
    foreach p $lefpins { if {$p ni $ports} { lappend d "LEF pin $p is not a port" } }
    if {[llength $lefpins] != [llength [lsort -unique $lefpins]]} { lappend d "duplicate LEF pin" }
    return $d
}

# --- Magic log scanning -------------------------------------------------------------------------

# Problems in a Magic log that mean the design was not read whole.
proc so::magic_read_problems {log} {
    set bad {}
    foreach pat {{Failure to read in entire subtree} {couldn't be read} {Error parsing}
                 {No such file or directory}} {
        if {[string first $pat $log] >= 0} { lappend bad $pat }
    }
    return $bad
}

# --- running the tools ----------------------------------------------------------------------

# Absolute path of a file given relative to the current folder (make runs from the root).
proc so::abs {p} { return [file normalize $p] }

proc so::need_tool {name} {
    if {[auto_execok $name] eq ""} { error "tool not found on PATH: $name" }
}

proc so::kit {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} { error "PDK_ROOT is not set" }
    set d [file join $::env(PDK_ROOT) sky130A]
    if {![file isdirectory $d]} { error "kit not found: $d" }
    return $d
}

# Runs Magic (no display) on the Tcl text SCRIPT, written to SCRIPTFILE; the run's output goes
# to LOG. Returns {status output}. Magic exits 0 after a script error, so callers must look for
# their own end marker in the output.
proc so::run_magic {script scriptfile log} {
    need_tool magic
    set rc [file join [kit] libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} { error "missing Magic rc file: $rc" }
    file mkdir [file dirname $scriptfile] [file dirname $log]
    set h [open $scriptfile w]; puts $h $script; close $h
    set st [catch {exec magic -dnull -noconsole -rcfile $rc $scriptfile < /dev/null 2>@1} out]
    set h [open $log w]; puts $h $out; close $h
    return [list $st $out]
}

# Command-line options of a sign-off script: DEFAULTS (a dict) overridden by ARGV pairs; an
# unknown option or an odd count stops the script (exit 1) with TOOL's name.
proc so::options {tool defaults argv} {
    if {[llength $argv] % 2} { puts stderr "$tool: options come in pairs"; exit 1 }
    foreach {k v} $argv {
        if {![dict exists $defaults $k]} { puts stderr "$tool: unknown option $k"; exit 1 }
        dict set defaults $k $v
    }
    return $defaults
}

# A sign-off check that could not run: removes its result FILES (so that no stale count
# survives), says why, exits 1.
proc so::cant {tool msg files} {
    foreach f $files { if {$f ne ""} { file delete -force $f } }
    puts stderr "$tool: ERROR (check could not run): $msg"
    exit 1
}

# One Magic step (file locking off): loads CELL from MAG (without .mag) in WORK, checks it is the top cell, runs
# BODY (Magic Tcl) on it, and fails on a script error, a design Magic could not read whole, or a
# run that did not reach its end. NAME names the script and log in WORK. Returns Magic's output.
proc so::magic_step {name work mag cell body} {
    # file locking off: parallel sign-off steps read the same .mag, and a cell opened read-only
    # behind another run's lock came back with no name
    set script "if {\[catch {\n    locking disable\n    cd [list $work]\n    load [list $mag]\n"
    append script "    if {\[cellname list self\] ne \"$cell\"} { error \"top cell is \[cellname list self\]\" }\n"
    append script "    select top cell\n$body\n    puts \"STEP_DONE 1\"\n} err\]} { puts \"STEP_SCRIPT_ERROR \$err\" }\nexit 0\n"
    set log [file join $work $name.log]
    lassign [so::run_magic $script [file join $work $name.tcl] $log] st out
    if {[regexp -line {^STEP_SCRIPT_ERROR (.*)$} $out -> e]} { error "Magic: $e" }
    set bad [so::magic_read_problems $out]
    if {[llength $bad]} { error "Magic could not read the whole design: [join $bad {, }]" }
    if {[catch {so::marker $out STEP_DONE}]} { error "Magic step $name did not finish (log $log)" }
    return $out
}

# The value printed by a Magic script on a line 'TAG value' (last one); error when absent.
proc so::marker {out tag} {
    set v ""
    foreach l [split $out \n] {
        if {[regexp "^$tag\\s+(.*)$" $l -> x]} { set v [string trim $x] }
    }
    if {$v eq ""} { error "the Magic run did not finish (no '$tag' line in its output)" }
    return $v
}

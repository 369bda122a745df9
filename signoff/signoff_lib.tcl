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
    return [subckt_of [spice_lines [slurp $file]] $file $cell]
}

# The body of so::read_subckt on the logical lines LINES (from so::spice_lines) of FILE; with
# NEED_INST 0 a subcircuit with no instance is allowed (a layout cell of wiring only).
proc so::subckt_of {lines file cell {need_inst 1}} {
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
    if {$need_inst && ![llength [dict get $res order]]} { error "$file: '.subckt $cell' has no instance" }
    return $res
}

# Every subcircuit of a SPICE file: a dict NAME -> what so::read_subckt returns. Errors as
# so::read_subckt, and on a subcircuit defined twice.
proc so::read_cells {file} {
    set lines [spice_lines [slurp $file]]
    set cells [dict create]
    foreach item $lines {
        set w [spice_words [lindex $item 1]]
        if {[string tolower [lindex $w 0]] ne ".subckt"} { continue }
        set name [lindex $w 1]
        if {[dict exists $cells $name]} { error "$file: '.subckt $name' twice" }
        dict set cells $name [subckt_of $lines $file $name 0]
    }
    return $cells
}

# How many parallel devices an instance card stands for: its 'm' (what ngspice and Netgen
# multiply by; the kit's xschem symbols write their multiplier attribute, mult or MF, as m).
# A 'mult' beside it must be equal: the kit's models read mult for the mismatch sigma only, so
# m and mult that differ, or a mult without m, leave the count undecided, which is an error,
# as is a count that is not a whole number of at least 1.
proc so::multiplicity {params where} {
    foreach k {m mult} {
        set $k ""
        if {[dict exists $params $k]} { set $k [num [dict get $params $k] "$where: $k"] }
    }
    if {$m eq "" && $mult eq ""} { return 1 }
    if {$m eq ""} { error "$where: mult=$mult without m: the device count is undecided" }
    if {$mult ne "" && $mult != $m} { error "$where: m=$m and mult=$mult differ: the device count is undecided" }
    if {$m < 1 || $m != round($m)} { error "$where: m=$m is not a whole count of devices" }
    return [expr {int(round($m))}]
}

# The devices of subcircuit CELL of FILE with every subcircuit defined in the same file
# expanded (the hierarchical netlist Magic writes for LVS). Returns a list of dicts:
#   path X1/X0   kind x|m|q|r|c|...   model M (for r/c: the value)   params {k v ..}
#   nodes {..}   n COUNT (the m of the card times the m of every instance above it)
# An instance of a model that is not a subcircuit of the file is a device (a kit model).
proc so::flat_devices {file cell} {
    set cells [read_cells $file]
    if {![dict exists $cells $cell]} { error "$file: no '.subckt $cell'" }
    set out {}
    flat_walk $cells $cell "" 1 [list $cell] out $file
    if {![llength $out]} { error "$file: '.subckt $cell' holds no device" }
    return $out
}
proc so::flat_walk {cells cell prefix n stack outvar file} {
    upvar 1 $outvar out
    set c [dict get $cells $cell]
    foreach name [dict get $c order] {
        set i [dict get $c insts $name]
        set k [expr {$n * [multiplicity [dict get $i params] "$file: $cell $name"]}]
        set model [dict get $i model]
        set kind [string tolower [string index $name 0]]
        if {$kind eq "x" && [dict exists $cells $model]} {
            if {$model in $stack} { error "$file: subcircuit $model instantiates itself" }
            flat_walk $cells $model "$prefix$name/" $k [concat $stack [list $model]] out $file
            continue
        }
        lappend out [dict create path $prefix$name kind $kind model $model \
                         params [dict get $i params] nodes [dict get $i nodes] n $k]
    }
}

# Device count per model of DEVICES (from so::flat_devices): subcircuit and MOS/bipolar cards
# (x, m, q) only, each counted n times; the R and C cards (parasitics) are left out.
proc so::device_counts {devices} {
    set count [dict create]
    foreach d $devices {
        if {[dict get $d kind] in {x m q}} { dict incr count [dict get $d model] [dict get $d n] }
    }
    return $count
}

# Differences between two device counts (dicts model -> count): a list of lines.
proc so::count_diffs {a b {na extracted} {nb schematic}} {
    set d {}
    foreach mo [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set x [expr {[dict exists $a $mo] ? [dict get $a $mo] : 0}]
        set y [expr {[dict exists $b $mo] ? [dict get $b $mo] : 0}]
        if {$x != $y} { lappend d "$mo: $na $x, $nb $y" }
    }
    return $d
}

# The relative tolerance of the kit's Netgen setup (sky130A_setup.tcl) on the W and L of MOS,
# resistors and MiM capacitors: 1 %.
set so::size_tol 0.01

# The resistor classes that the kit's Netgen setup merges in series (L added) before it
# compares: a change of one segment is then judged on the sum.
set so::series_models {sky130_fd_pr__res_*}

# Per-segment check of series-merged resistors: every segment (model matching one of
# so::series_models) of LAY (devices from so::flat_devices, the layout) must pair with one of
# SCH (the schematic; m expanded), same model, and W and L each within TOL relative to the
# schematic's value (a size given on one side only does not pair). Returns a list of lines, one
# per segment left unpaired on either side (empty when every segment pairs).
proc so::segment_diffs {lay sch {tol ""}} {
    if {$tol eq ""} { set tol $::so::size_tol }
    foreach side {lay sch} {
        set segs($side) {}
        foreach d [set $side] {
            set hit 0
            foreach pat $::so::series_models { if {[string match $pat [dict get $d model]]} { set hit 1 } }
            if {!$hit || [dict get $d kind] ne "x"} { continue }
            set sz {}
            foreach k {w l} {
                if {[dict exists $d params $k]} {
                    dict set sz $k [num [dict get $d params $k] "[dict get $d path] $k"]
                }
            }
            for {set i 0} {$i < [dict get $d n]} {incr i} {
                lappend segs($side) [list [dict get $d path] [dict get $d model] $sz]
            }
        }
    }
    # two passes: first the segments of the same instance name (Magic names the layout's
    # instance of XR3 'XXR3'), so that the lines name the segment that changed; then the
    # closest segment of the same model
    set left $segs(sch)
    set rest {}
    foreach s $segs(lay) {
        set j [seg_pair $s $left $tol 1]
        if {$j < 0} { lappend rest $s } else { set left [lreplace $left $j $j] }
    }
    set out {}
    foreach s $rest {
        set j [seg_pair $s $left $tol 0]
        if {$j >= 0} { set left [lreplace $left $j $j]; continue }
        lassign $s path model sz
        lappend out "layout segment $path ($model [seg_size $sz]) pairs with no schematic segment within [expr {$tol*100}] %"
    }
    foreach t $left {
        lassign $t tpath tmodel tsz
        lappend out "schematic segment $tpath ($tmodel [seg_size $tsz]) pairs with no layout segment within [expr {$tol*100}] %"
    }
    return $out
}
# Index in LEFT of the segment that pairs with S (closest first), -1 when none; with SAMENAME 1
# only a segment of the same instance name is taken.
proc so::seg_pair {s left tol samename} {
    lassign $s path model sz
    set top [lindex [split $path /] 0]
    set best -1; set bestdev 1e99
    set j -1
    foreach t $left {
        incr j
        lassign $t tpath tmodel tsz
        if {$samename && $top ni [list $tpath X$tpath]} { continue }
        if {$tmodel ne $model || [lsort [dict keys $sz]] ne [lsort [dict keys $tsz]]} { continue }
        set dev 0.0
        dict for {k v} $tsz { set dev [expr {max($dev, abs([dict get $sz $k] - $v) / abs($v))}] }
        if {$dev <= $tol && $dev < $bestdev} { set best $j; set bestdev $dev }
    }
    return $best
}
proc so::seg_size {sz} {
    set s {}
    dict for {k v} $sz { lappend s "$k=$v" }
    return [expr {[llength $s] ? [join $s " "] : "no W or L"}]
}

# The port order the project declares for CELL in FILE (spec/pins.tsv: a header line
# 'cell<TAB>ports', then 'CELL<TAB>P1 P2 ...'). Errors on a missing file, a wrong header, an
# unreadable line, CELL absent, listed twice, or with no port.
proc so::declared_ports {file cell} {
    set lines [split [string trimright [slurp $file]] \n]
    if {[lindex $lines 0] ne "cell\tports"} { error "$file: header is not 'cell<TAB>ports'" }
    set found {}
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        if {[string trim $l] eq ""} { continue }
        set f [split $l \t]
        if {[llength $f] != 2 || [string trim [lindex $f 0]] eq ""} { error "$file:$n: unreadable line '$l'" }
        if {[lindex $f 0] ne $cell} { continue }
        if {[llength $found]} { error "$file:$n: $cell listed twice" }
        set found [lindex $f 1]
        if {![llength $found]} { error "$file:$n: $cell has no port" }
        if {[llength [lsort -unique $found]] != [llength $found]} { error "$file:$n: $cell lists a port twice" }
    }
    if {![llength $found]} { error "$file: no line for $cell" }
    return $found
}

# The port list of '.subckt CELL' in FILE (error if absent or if the file is cut before .ends).
proc so::subckt_ports {file cell} {
    return [dict get [read_subckt $file $cell] ports]
}

# Port-order check: returns a list of differences (empty when the two lists are equal). NA and
# NB name the two lists in the messages.
proc so::port_order_diffs {lay sch {na layout} {nb schematic}} {
    set d {}
    if {[llength $lay] != [llength $sch]} {
        lappend d "port count: $na [llength $lay] ({$lay}), $nb [llength $sch] ({$sch})"
    }
    set n [expr {max([llength $lay], [llength $sch])}]
    for {set i 0} {$i < $n} {incr i} {
        set a [lindex $lay $i]; set b [lindex $sch $i]
        if {$a ne $b} { lappend d "position [expr {$i+1}]: $na '$a', $nb '$b'" }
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
# the report is missing, empty or carries no final result. The verdict is Netgen's last
# 'Final result:' line (the comparison of the top cell, written after every subcircuit's own
# comparison): it must read 'Circuits match uniquely.' and nothing may follow it but the
# closing '.' (Netgen writes 'Property errors were found.' and the lists of cells with property
# errors or failed subcells there). A 'match uniquely' earlier in the report (a subcircuit's
# comparison) decides nothing. The words Netgen uses for a mismatch anywhere in the report are
# problems as well.
proc so::check_netgen_report {file} {
    set t [slurp $file]
    set at [string last "Final result:" $t]
    if {$at < 0} { error "$file: no 'Final result' line (report incomplete)" }
    set bad {}
    set tail [split [string range $t [expr {$at + [string length "Final result:"]}] end] \n]
    set verdict [string trim [lindex $tail 0]]
    if {$verdict eq ""} { error "$file: the 'Final result' line carries no verdict" }
    if {$verdict ne "Circuits match uniquely."} { lappend bad "final verdict is '$verdict'" }
    foreach l [lrange $tail 1 end] {
        set l [string trim $l]
        if {$l ni {"" .}} { lappend bad "after the final verdict: '$l'" }
    }
    foreach pat {{Property errors were found} {with property errors} {Mismatch} {do not match}
                 {failed pin matching} {Netlists do not match} {Cells have no pins}} {
        if {[string first $pat $t] >= 0} { lappend bad "report says '$pat'" }
    }
    return $bad
}

# --- LEF ----------------------------------------------------------------------------------------

# Parses MACRO CELL of the LEF text TEXT (WHERE names it in messages). Returns a dict:
#   size {W H}   origin {X Y} or {}   pinorder {NAME ...}   other {LINE ...} (CLASS, FOREIGN...)
#   pins {NAME {attrs {LINE ...} ports {PORT ...}} ...}, a PORT being {{LAYER {X1 Y1 X2 Y2}} ...}
#   (its RECTs) and its other lines under 'other' of the pin
#   obs {{LAYER {X1 Y1 X2 Y2}} ...}
# Errors: no complete 'MACRO CELL ... END CELL', a PIN without its END, a PORT or OBS without
# END, a PIN twice, a RECT before any LAYER or not four numbers, no SIZE.
proc so::lef_parse {text cell where} {
    if {![regexp "MACRO\\s+$cell\\s*\n(.*?)\nEND\\s+$cell\\s*(\n|$)" $text -> body]} {
        error "$where: no complete 'MACRO $cell ... END $cell'"
    }
    set r [dict create size {} origin {} pinorder {} other {} pins {} obs {}]
    set state top; set pin ""; set layer ""; set port {}
    set n 0
    foreach raw [split $body \n] {
        incr n
        set l [string trim $raw]
        if {$l eq "" || [string index $l 0] eq "#"} { continue }
        set w [regexp -all -inline {[^\s;]+} $l]
        set k [lindex $w 0]
        switch -- $state {
            top {
                switch -- $k {
                    PIN {
                        set pin [lindex $w 1]
                        if {$pin eq ""} { error "$where: PIN without a name" }
                        if {[dict exists $r pins $pin]} { error "$where: PIN $pin twice" }
                        dict set r pins $pin [dict create attrs {} ports {} other {}]
                        dict lappend r pinorder $pin
                        set state pin
                    }
                    OBS { set state obs; set layer "" }
                    SIZE {
                        if {[llength $w] != 4 || [lindex $w 2] ne "BY" || ![string is double -strict [lindex $w 1]]
                            || ![string is double -strict [lindex $w 3]]} { error "$where: unreadable SIZE line '$l'" }
                        dict set r size [list [lindex $w 1] [lindex $w 3]]
                    }
                    ORIGIN { dict set r origin [lrange $w 1 end] }
                    END { error "$where: unexpected '$l' in MACRO $cell" }
                    default { dict lappend r other [join $w " "] }
                }
            }
            pin {
                if {$k eq "PORT"} { set state port; set layer ""; set port {}; continue }
                if {$k eq "END" && [lindex $w 1] eq $pin} { set state top; continue }
                if {$k in {END PIN OBS}} { error "$where: PIN $pin has no END" }
                dict set r pins $pin attrs [concat [dict get $r pins $pin attrs] [list [join $w " "]]]
            }
            port - obs {
                if {$k eq "LAYER"} { set layer [lindex $w 1]; continue }
                if {$k eq "RECT"} {
                    set xy [lrange $w 1 end]
                    if {[lindex $xy 0] eq "MASK"} { set xy [lrange $xy 2 end] }
                    if {[llength $xy] != 4} { error "$where: unreadable RECT line '$l'" }
                    foreach v $xy { if {![string is double -strict $v]} { error "$where: unreadable RECT line '$l'" } }
                    if {$layer eq ""} { error "$where: RECT before any LAYER: '$l'" }
                    if {$state eq "port"} { lappend port [list $layer $xy] } else { dict lappend r obs [list $layer $xy] }
                    continue
                }
                if {$k eq "END" && [llength $w] == 1} {
                    if {$state eq "port"} {
                        dict set r pins $pin ports [concat [dict get $r pins $pin ports] [list $port]]
                        set state pin
                    } else {
                        set state top
                    }
                    continue
                }
                if {$k in {END PIN OBS PORT}} {
                    error "$where: [expr {$state eq "port" ? "a PORT of PIN $pin" : "OBS"}] has no END"
                }
                if {$state eq "port"} {
                    dict set r pins $pin other [concat [dict get $r pins $pin other] [list [join $w " "]]]
                } else {
                    dict lappend r obs [list $layer [join $w " "]]
                }
            }
        }
    }
    if {$state ne "top"} {
        error "$where: [expr {$state eq "obs" ? "OBS" : "PIN $pin"}] has no END (file cut?)"
    }
    if {![llength [dict get $r size]]} { error "$where: MACRO $cell has no SIZE" }
    return $r
}

# The PIN names of MACRO CELL in a LEF file, in file order. Errors as so::lef_parse, and on a
# missing or empty file.
proc so::lef_pins {file cell} {
    return [dict get [lef_parse [slurp $file] $cell $file] pinorder]
}

# Returns the SIZE of MACRO CELL as {w h} (microns).
proc so::lef_size {file cell} {
    return [dict get [lef_parse [slurp $file] $cell $file] size]
}

# The layers a pin may be reached on: met1 to met5. li1 does not count: it is the kit's local
# interconnect under met1 (its sheet resistance is about a hundred times met1's), the layer of
# the kit's standard-cell pins, not of a block's; a block's pin left on li1 (or on a device
# layer) is reachable only through a contact stack the integrator would have to place blind.
# This layout draws its pins on metal3 tracks.
set so::pin_layers {met1 met2 met3 met4 met5}

# Pin shapes of a parsed LEF (so::lef_parse): every PIN needs a PORT holding at least one RECT
# on a layer of so::pin_layers. Returns a list of lines, one per pin that has none.
proc so::lef_port_problems {lef} {
    set out {}
    foreach p [dict get $lef pinorder] {
        set ports [dict get $lef pins $p ports]
        if {![llength $ports]} { lappend out "PIN $p has no PORT"; continue }
        set layers {}
        foreach port $ports { foreach s $port { lappend layers [lindex $s 0] } }
        if {![llength $layers]} { lappend out "PIN $p: its PORT holds no RECT"; continue }
        set metal 0
        foreach l $layers { if {$l in $::so::pin_layers} { set metal 1 } }
        if {!$metal} {
            lappend out "PIN $p: no RECT on a metal layer ($::so::pin_layers); RECTs only on [lsort -unique $layers]"
        }
    }
    return $out
}

# What changed from LEF text OLD (the committed view) to NEW (the one the flow wrote), MACRO
# CELL: a list of short lines (pins added or removed; a pin's lines such as its antenna areas,
# its port shapes; SIZE and ORIGIN; obstruction rectangles per layer; other MACRO lines).
# Empty when the two agree on all of these.
proc so::lef_diff_summary {old new cell} {
    set out {}
    foreach {v t w} [list o $old committed n $new written] {
        if {[catch {lef_parse $t $cell "the $w LEF"} $v]} { return [list [set $v]] }
    }
    set po [dict get $o pinorder]; set pn [dict get $n pinorder]
    foreach p $po { if {$p ni $pn} { lappend out "PIN $p removed" } }
    foreach p $pn { if {$p ni $po} { lappend out "PIN $p added" } }
    foreach p $po {
        if {$p ni $pn} { continue }
        set a [dict get $o pins $p]; set b [dict get $n pins $p]
        foreach line [lef_line_diffs [dict get $a attrs] [dict get $b attrs]] { lappend out "PIN $p: $line" }
        if {[dict get $a ports] ne [dict get $b ports] || [dict get $a other] ne [dict get $b other]} {
            lappend out "PIN $p: port shapes [lef_shapes [dict get $a ports]] -> [lef_shapes [dict get $b ports]]"
        }
    }
    foreach k {size origin} {
        if {[dict get $o $k] ne [dict get $n $k]} {
            lappend out "[string toupper $k] [dict get $o $k] -> [dict get $n $k]"
        }
    }
    foreach line [lef_line_diffs [dict get $o other] [dict get $n other]] { lappend out "MACRO: $line" }
    set layers {}
    foreach s [concat [dict get $o obs] [dict get $n obs]] {
        if {[lindex $s 0] ni $layers} { lappend layers [lindex $s 0] }
    }
    foreach l $layers {
        set ra {}; set rb {}
        foreach s [dict get $o obs] { if {[lindex $s 0] eq $l} { lappend ra [lindex $s 1] } }
        foreach s [dict get $n obs] { if {[lindex $s 0] eq $l} { lappend rb [lindex $s 1] } }
        if {$ra eq $rb} { continue }
        if {[llength $ra] != [llength $rb]} {
            lappend out "OBS $l: [llength $ra] -> [llength $rb] RECT"
        } else {
            set k 0; set first ""
            foreach x $ra y $rb { if {$x ne $y} { incr k; if {$first eq ""} { set first "{$x} -> {$y}" } } }
            lappend out "OBS $l: $k of [llength $ra] RECT moved (first: $first)"
        }
    }
    return $out
}
# The verdict, on one line, when the LEF written from the layout (NEW) differs from the
# committed view (OLD) of CELL: what changed (so::lef_diff_summary), and that a change nobody
# intended is a fault of the layout, not a view to commit.
proc so::lef_change_message {old new cell} {
    set c [lef_diff_summary $old $new $cell]
    if {![llength $c]} { set c [list "no pin, antenna, port, size or obstruction line changed; other lines differ (git diff)"] }
    return "the LEF written from the layout differs from the committed view: [join $c {; }]. A LEF\
        follows from the layout alone: a change that no intended layout change explains is a\
        fault of the layout or its script (a lost tap or connection moves the antenna areas, a\
        lost or moved pin its port), to be found and fixed; commit the regenerated view only\
        together with the layout change that explains it"
}
# Lines of list A not in B and of B not in A, paired by their first word: {KEY a -> b}, or
# 'lost LINE' / 'gained LINE'.
proc so::lef_line_diffs {a b} {
    set lost {}; set gained {}
    foreach x $a { if {$x ni $b} { lappend lost $x } }
    foreach x $b { if {$x ni $a} { lappend gained $x } }
    set out {}
    foreach x $lost {
        set k [lindex $x 0]
        set j [lsearch -index 0 $gained $k]
        if {$j >= 0} {
            lappend out "$k [lrange $x 1 end] -> [lrange [lindex $gained $j] 1 end]"
            set gained [lreplace $gained $j $j]
        } else {
            lappend out "lost '$x'"
        }
    }
    foreach x $gained { lappend out "gained '$x'" }
    return $out
}
proc so::lef_shapes {ports} {
    set s {}
    foreach port $ports { foreach r $port { lappend s "[lindex $r 0] [lindex $r 1]" } }
    return "{[join $s {; }]}"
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

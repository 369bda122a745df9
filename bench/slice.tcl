#!/usr/bin/env tclsh
# Writes the slice of one section of the kit's combined model library that the block uses:
#   tclsh bench/slice.tcl -section tt|ff|ss|tt_mm|ff_mm|ss_mm|hh|ll|... -out FILE ?-kit sky130A?
# The kit's library (libs.tech/combined/sky130.lib.spice) loads every device of the kit (several
# seconds a run); the slice holds only the subcircuits the block instantiates (ROOTS below), the
# subcircuits and models they call, every .param they depend on, the section's options, and every
# top-level .param whose value draws a random number (agauss, gauss, aunif, unif, limit) directly
# or through another parameter, with what those depend on. The block uses few of the last ones,
# but the Monte Carlo draws (setseed + mc_source, sections *_mm) depend on them: a development
# slice without the parameters that draw through another one (such as sw_func_rdn = sw_rdn/120)
# gave other samples than the full library, and with them the same samples (tests/test_slice.tcl
# holds both).
# What each card needs is found by parsing: the identifiers of its expressions, the model of
# each device card and the subcircuit of each X card. Cards keep the kit's own text (comment
# lines dropped) and its order. The file is wrapped in '.lib SECTION' / '.endl SECTION', so a
# deck loads it as it loads the full library: .lib FILE SECTION.
# Fails (exit 1, no file written) when the section, a root, a called subcircuit or model, or a
# parameter that an expression needs is not found, or on a card the parser does not know: a kit
# that changed stops the flow instead of giving a slice that differs from the library.
source [file join [file dirname [info script]] .. lib nabra.tcl]
namespace eval slice {
    # the kit's subcircuits the block instantiates (schematic and extracted netlists)
    variable ROOTS {
        sky130_fd_pr__nfet_g5v0d10v5 sky130_fd_pr__pfet_g5v0d10v5
        sky130_fd_pr__pnp_05v5_W3p40L3p40 sky130_fd_pr__pnp_05v5_W0p68L0p68
        sky130_fd_pr__res_xhigh_po sky130_fd_pr__res_xhigh_po_0p35 sky130_fd_pr__res_xhigh_po_0p69
        sky130_fd_pr__res_xhigh_po_1p41 sky130_fd_pr__res_xhigh_po_2p85 sky130_fd_pr__res_xhigh_po_5p73
        sky130_fd_pr__cap_mim_m3_1
    }
    # names an expression may use that are the simulator's, not parameters
    variable BUILTIN {temper hertz pi}
    variable RANDOM {agauss gauss aunif unif limit}
}

# The logical cards of FILE: {file line text}, '+' lines joined to their card with a newline
# (the kit's text kept), comment and blank lines dropped.
proc slice::cards {file} {
    set out {}; set cur ""; set n 0; set start 0
    foreach l [split [nabra::slurp [nabra::need_file $file "kit model file"]] \n] {
        incr n
        set l [string trimright $l "\r"]
        if {[regexp {^\s*\*} $l] || [string trim $l] eq ""} { continue }
        if {[regexp {^\s*\+} $l]} {
            if {$cur eq ""} { error "$file:$n: continuation line with nothing to continue" }
            append cur "\n$l"; continue
        }
        if {$cur ne ""} { lappend out [list $file $start $cur] }
        set cur $l; set start $n
    }
    if {$cur ne ""} { lappend out [list $file $start $cur] }
    return $out
}

# The cards of FILE with every .include expanded (paths relative to the including file); with
# SECTION, only the cards between '.lib SECTION' and its '.endl'. FILESVAR collects the files.
proc slice::flat {file section filesvar} {
    upvar 1 $filesvar files
    lappend files $file
    set out {}
    set in [expr {$section eq ""}]; set seen 0
    foreach c [cards $file] {
        set t [lindex $c 2]
        if {$section ne ""} {
            if {[regexp -nocase {^\.lib\s+(\S+)\s*$} $t -> s]} {
                if {$in} { error "[lindex $c 0]:[lindex $c 1]: .lib $s inside section $section" }
                if {[string equal -nocase $s $section]} { set in 1; incr seen }
                continue
            }
            if {[regexp -nocase {^\.endl\M} $t]} {
                if {$in} { set in 0 }
                continue
            }
        }
        if {!$in} { continue }
        if {[regexp -nocase {^\.inc(lude)?\s+"?([^"\s]+)"?\s*$} $t -> - f]} {
            lappend out {*}[flat [file normalize [file join [file dirname $file] $f]] "" files]
            continue
        }
        if {[regexp -nocase {^\.(lib|endl)\M} $t]} { error "[lindex $c 0]:[lindex $c 1]: nested library card: $t" }
        lappend out $c
    }
    if {$section ne ""} {
        if {$seen != 1} { error "section '$section' found $seen times in $file, expected once" }
        if {$in} { error "section '$section' of $file has no .endl" }
    }
    return $out
}

# A card's text for parsing: '+' marks removed, ';' and ' $ ' comments dropped, one line.
proc slice::plain {text} {
    set out {}
    foreach l [split $text \n] {
        regsub {^\s*\+} $l {} l
        regsub {;.*$} $l {} l
        regsub {\s\$\s.*$} $l {} l
        lappend out $l
    }
    return [join $out " "]
}

# The assignments of a parameter list TEXT ('a = 1 b = {x*2} ...'): a list of {name value},
# names found at brace, parenthesis and quote depth 0. Text before the first assignment is an
# error unless LEAD is 1 (the node names of a subcircuit line).
proc slice::assignments {text where {lead 0}} {
    set starts {}
    set depth 0; set quote 0
    set n [string length $text]
    for {set i 0} {$i < $n} {incr i} {
        set ch [string index $text $i]
        if {$ch eq "'"} { set quote [expr {!$quote}]; continue }
        if {$quote} { continue }
        if {$ch in {\{ (}} { incr depth } elseif {$ch in {\} )}} { incr depth -1 }
        if {$depth == 0 && [string is wordchar $ch] && ($i == 0 || [regexp {[\s,]} [string index $text [expr {$i - 1}]]])
            && [regexp {^([A-Za-z_][A-Za-z0-9_.]*)\s*=(?!=)} [string range $text $i [expr {$i + 200}]] m name]} {
            lappend starts [list $i [string length $m] $name]
            incr i [expr {[string length $m] - 1}]
        }
    }
    if {$depth != 0 || $quote} { error "$where: unbalanced braces, parentheses or quotes" }
    set first [expr {[llength $starts] ? [lindex $starts 0 0] : $n}]
    if {!$lead && [string trim [string range $text 0 [expr {$first - 1}]]] ne ""} {
        error "$where: cannot read parameter list '[string range $text 0 60]'"
    }
    if {![llength $starts]} { return {} }
    set out {}
    foreach s $starts next [concat [lrange $starts 1 end] [list [list $n 0 ""]]] {
        lassign $s i len name
        set v [string trim [string range $text [expr {$i + $len}] [expr {[lindex $next 0] - 1}]]]
        if {$v eq ""} { error "$where: parameter $name has no value" }
        lappend out [list $name $v]
    }
    return $out
}

# The identifiers an expression uses as values, lower case: not function names (a name followed
# by '('), not the node names of v(...) and i(...), not numbers with their scale suffixes.
proc slice::idents {expr} {
    regsub -all -nocase {(^|[^A-Za-z0-9_.])[vi]\s*\([^()]*\)} $expr {\1 } expr
    regsub -all {(^|[^A-Za-z0-9_.])([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?[A-Za-z]*} $expr {\1 } expr
    set out {}
    foreach r [regexp -all -inline -indices {[A-Za-z_][A-Za-z0-9_.]*} $expr] {
        if {[regexp {^\s*\(} [string range $expr [expr {[lindex $r 1] + 1}] end]]} { continue }
        lappend out [string tolower [string range $expr {*}$r]]
    }
    return [lsort -unique $out]
}

# A device, model or subcircuit line TEXT split into its positional words and the text of its
# values (the values of its name=value pairs and every braced or quoted expression): returns
# {positional-words values}.
proc slice::card_parts {text where} {
    set t [plain $text]
    # braced and quoted expressions become placeholders, innermost first, so that '=' and
    # spaces inside them cannot split the card
    set map {}; set k 0
    while {[regexp -indices {\{[^{}]*\}|'[^']*'} $t r]} {
        set ph "@E[incr k]@"
        lappend map $ph [string range $t {*}$r]
        set t [string replace $t {*}$r " $ph "]
    }
    if {[regexp {[{}']} $t]} { error "$where: unbalanced braces or quotes" }
    regsub -all {\s*=\s*} $t {=} t
    set pos {}; set vals {}
    foreach w [regexp -all -inline {\S+} $t] {
        if {[string first = $w] >= 0} {
            lappend vals [string range $w [expr {[string first = $w] + 1}] end]
        } elseif {[regexp {^@E\d+@$} $w]} {
            lappend vals $w
        } else {
            lappend pos $w
        }
    }
    set vals [join $vals " "]
    while {[regexp {@E\d+@} $vals]} { set vals [string map $map $vals] }
    return [list $pos $vals]
}

# The section's top-level cards as items: a list of dicts {kind subckt|model|param|option, name
# (lower case), text (the kit's text; for a parameter 'name = value'), value (parameters), file,
# line}. A .param card gives one item per assignment.
proc slice::items {cards} {
    set items {}
    set i 0; set n [llength $cards]
    while {$i < $n} {
        lassign [lindex $cards $i] file line text
        set where "$file:$line"
        set key [string tolower [lindex [regexp -inline {^\S+} $text] 0]]
        switch -- $key {
            .subckt {
                set block [list $text]; set depth 1
                set name [string tolower [lindex [regexp -all -inline {\S+} [plain $text]] 1]]
                while {$depth > 0} {
                    incr i
                    if {$i >= $n} { error "$where: .subckt $name has no .ends" }
                    set t [lindex $cards $i 2]
                    set k [string tolower [lindex [regexp -inline {^\S+} $t] 0]]
                    if {$k eq ".subckt"} { incr depth }
                    if {$k eq ".ends"} {
                        incr depth -1
                        set en [string tolower [lindex [regexp -all -inline {\S+} [plain $t]] 1]]
                        if {$depth == 0 && $en ne "" && $en ne $name} { error "$where: .subckt $name closed by .ends $en" }
                    }
                    lappend block $t
                }
                lappend items [dict create kind subckt name $name text [join $block \n] file $file line $line]
            }
            .model {
                set name [string tolower [lindex [regexp -all -inline {\S+} [plain $text]] 1]]
                lappend items [dict create kind model name $name text $text file $file line $line]
            }
            .param {
                set body [plain $text]
                regsub -nocase {^\s*\.param\s*} $body {} body
                set as [assignments $body $where]
                if {![llength $as]} { error "$where: .param with no assignment" }
                foreach a $as {
                    lassign $a name v
                    lappend items [dict create kind param name [string tolower $name] text "$name = $v" value $v file $file line $line]
                }
            }
            .option - .options {
                lappend items [dict create kind option name "" text $text file $file line $line]
            }
            default { error "$where: top-level card the slice does not know: [lindex [split $text \n] 0]" }
        }
        incr i
    }
    return $items
}

# What a subcircuit block TEXT needs from outside it: {params models subckts}: the names its
# values use that are not its own parameters or models, the models its devices call that it
# does not define ({name required|optional}), and the subcircuits its X cards call.
proc slice::subckt_needs {text where} {
    # re-split the block into cards (the block text holds the cards joined with newlines)
    set cards {}
    foreach l [split $text \n] {
        if {[regexp {^\s*\+} $l] && [llength $cards]} { lset cards end "[lindex $cards end]\n$l" } else { lappend cards $l }
    }
    set locals {}; set localmodels {}; set vals {}; set devs {}
    set head [plain [lindex $cards 0]]
    foreach a [assignments [join [lrange [regexp -all -inline {\S+} [regsub -all {\s*=\s*} $head =]] 2 end] " "] $where 1] {
        lappend locals [string tolower [lindex $a 0]]
        append vals " [lindex $a 1]"
    }
    foreach c [lrange $cards 1 end-1] {
        set key [string tolower [lindex [regexp -inline {^\S+} $c] 0]]
        switch -glob -- $key {
            .param {
                set body [plain $c]
                regsub -nocase {^\s*\.param\s*} $body {} body
                foreach a [assignments $body $where] {
                    lappend locals [string tolower [lindex $a 0]]
                    append vals " [lindex $a 1]"
                }
            }
            .model {
                lassign [card_parts $c $where] pos v
                lappend localmodels [string tolower [lindex $pos 1]]
                append vals " $v"
            }
            .subckt - .ends { error "$where: nested subcircuit" }
            .* { error "$where: card the slice does not know inside a subcircuit: [lindex [split $c \n] 0]" }
            default {
                lassign [card_parts $c $where] pos v
                append vals " $v"
                lappend devs $pos
            }
        }
    }
    set models {}; set subckts {}
    foreach pos $devs {
        set letter [string tolower [string index [lindex $pos 0] 0]]
        switch -- $letter {
            x { lappend subckts [string tolower [lindex $pos end]] }
            m - q - d - j { lappend models [list [string tolower [lindex $pos end]] required] }
            r - c - l {
                # the word after the two nodes, when it is not a number: a model or a parameter
                if {[llength $pos] >= 4 && ![regexp {^[-+0-9.]} [lindex $pos 3]]} {
                    lappend models [list [string tolower [lindex $pos 3]] optional]
                    append vals " [lindex $pos 3]"
                }
            }
            default { error "$where: device card the slice does not know: [lindex $pos 0]" }
        }
    }
    set gmodels {}
    foreach m $models {
        lassign $m name how
        set local 0
        foreach lm $localmodels { if {$lm eq $name || [string match "$name.*" $lm]} { set local 1 } }
        if {!$local} { lappend gmodels [list $name $how] }
    }
    set params {}
    foreach id [idents $vals] {
        if {$id ni $locals && $id ni $localmodels} { lappend params $id }
    }
    return [list [lsort -unique $params] $gmodels [lsort -unique $subckts]]
}

# The slice of SECTION of the kit library LIB (KITDIR: the kit's folder): returns {body files
# nkept nitems}, the kept cards' text in the kit's order and the kit files read (relative).
proc slice::make {lib section kitdir} {
    variable ROOTS; variable BUILTIN; variable RANDOM
    set files {}
    set items [items [flat $lib $section files]]
    # indexes: name -> item numbers (a parameter may be set more than once; all are kept)
    set byparam {}; set bymodel {}; set bysub {}
    set k 0
    foreach it $items {
        set name [dict get $it name]
        switch [dict get $it kind] {
            param  { dict lappend byparam $name $k }
            model  { dict lappend bymodel $name $k }
            subckt {
                if {[dict exists $bysub $name]} { error "subcircuit $name defined twice in section $section" }
                dict set bysub $name $k
            }
        }
        incr k
    }
    set keep {}
    set work {}
    foreach r $ROOTS {
        set r [string tolower $r]
        if {![dict exists $bysub $r]} { error "section $section of the kit has no subcircuit $r" }
        lappend work [dict get $bysub $r]
    }
    # top-level parameters that draw a random number, directly or through another parameter
    # (see the header); found to a fixed point, since a parameter may name one set later
    set rnd {}
    set more 1
    while {$more} {
        set more 0
        foreach it $items {
            if {[dict get $it kind] ne "param" || [dict exists $rnd [dict get $it name]]} { continue }
            set v [dict get $it value]
            set r [regexp -nocase "\\m([join $RANDOM |])\\s*\\(" $v]
            foreach p [idents $v] { if {[dict exists $rnd $p]} { set r 1 } }
            if {$r} { dict set rnd [dict get $it name] 1; set more 1 }
        }
    }
    set k 0
    foreach it $items {
        if {[dict get $it kind] eq "param" && [dict exists $rnd [dict get $it name]]} { lappend work $k }
        incr k
    }
    set missing {}
    while {[llength $work]} {
        set k [lindex $work 0]; set work [lrange $work 1 end]
        if {[dict exists $keep $k]} { continue }
        dict set keep $k 1
        set it [lindex $items $k]
        set where "[dict get $it file]:[dict get $it line] ([dict get $it kind] [dict get $it name])"
        set params {}; set models {}; set subs {}
        switch [dict get $it kind] {
            subckt { lassign [subckt_needs [dict get $it text] $where] params models subs }
            model  { set params [idents [lindex [card_parts [dict get $it text] $where] 1]] }
            param  { set params [idents [dict get $it value]] }
        }
        foreach p $params {
            if {[dict exists $byparam $p]} {
                lappend work {*}[dict get $byparam $p]
            } elseif {$p ni $BUILTIN && ![dict exists $bymodel $p]} {
                lappend missing "parameter $p (used by $where)"
            }
        }
        foreach m $models {
            lassign $m name how
            set found 0
            dict for {mn ks} $bymodel {
                if {$mn eq $name || [string match "$name.*" $mn]} { lappend work {*}$ks; set found 1 }
            }
            if {!$found && $how eq "required"} { lappend missing "model $name (used by $where)" }
        }
        foreach s $subs {
            if {[dict exists $bysub $s]} { lappend work [dict get $bysub $s] } else { lappend missing "subcircuit $s (used by $where)" }
        }
    }
    if {[llength $missing]} { error "section $section of the kit lacks what the slice needs: [join [lsort -unique $missing] {; }]" }
    set body ""
    set k 0
    foreach it $items {
        if {[dict get $it kind] eq "option" || [dict exists $keep $k]} {
            set src [string range [dict get $it file] [string length $kitdir/] end]
            append body "* $src line [dict get $it line]\n"
            if {[dict get $it kind] eq "param"} { append body ".param [dict get $it text]\n" } else { append body "[dict get $it text]\n" }
        }
        incr k
    }
    set rel {}
    foreach f [lsort -unique $files] { lappend rel [string range $f [string length $kitdir/] end] }
    return [list $body $rel [dict size $keep] [llength $items]]
}

array set opt {-section "" -out "" -kit sky130A}
foreach {k v} $argv {
    if {![info exists opt($k)]} { nabra::die "unknown option $k" }
    set opt($k) $v
}
foreach k {-section -out} { if {$opt($k) eq ""} { nabra::die "option $k is required" } }
if {[catch {
    set kd [file normalize [nabra::kit_dir $opt(-kit)]]
    set lib [nabra::need_file [file join $kd libs.tech combined sky130.lib.spice] "kit model library"]
    lassign [slice::make $lib $opt(-section) $kd] body files nkeep nall
    set text "* Slice of $opt(-kit)'s combined model library (libs.tech/combined/sky130.lib.spice), section\n"
    append text "* $opt(-section), for nabra_ptat: written by bench/slice.tcl from the kit; generated, never committed.\n"
    append text "* Subcircuits: [join $slice::ROOTS { }]\n"
    append text "* $nkeep of the section's $nall cards (subcircuits, models, parameter assignments) and its options.\n"
    foreach f $files { append text "* read: $f\n" }
    append text ".lib $opt(-section)\n$body.endl $opt(-section)\n"
    file delete $opt(-out)
    nabra::spit $opt(-out).tmp $text
    file rename -force $opt(-out).tmp $opt(-out)
} err]} { file delete $opt(-out) $opt(-out).tmp; nabra::die "slice $opt(-section): $err" }
puts "wrote $opt(-out): section $opt(-section), $nkeep of $nall cards"

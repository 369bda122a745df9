# sizing/model.tcl -- kit reader and Tcl model of the nabra_ptat master current.
#
# Source it from another script, or run it:
#   tclsh sizing/model.tcl ?-kit sky130A? ?-pdk_root DIR? ?-corner tt? ?-sizes FILE? ?-lseg L -nseg 4?
# which prints the master current against temperature for both resistor models, for the
# resistor segments of the sizes file (default build/sizing/sizes.tsv) or -lseg/-nseg.
#
# Everything the model uses is read from the kit's combined SPICE library
# ($PDK_ROOT/<kit>/libs.tech/combined): the corner's .lib section in sky130.lib.spice gives the
# parameter files; res_xhigh_po's head and body equations, its tc1/tc2, and the
# pnp_05v5_W3p40L3p40 Gummel-Poon parameters are evaluated from the model files themselves.
#
# Model (independent of ngspice's circuit solution):
#   - each pnp: emitter current Ie = m*(Ic + Ib), Ic = cbe/qb, Ib = cbe/BF(T) + cben, with
#     cbe = IS(T)*(exp(VBE/(NF(T)*Vt))-1), cben = ISE(T)*(exp(VBE/(NE*Vt))-1),
#     qb = q1*(1+(1+4*cbe/IKF(T))^NKF)/2, q1 = 1/(1-VBE/VAR) (VBC = 0: base and collector on VSS),
#     temperature scaling as SPICE Gummel-Poon (EG, XTI, XTB, TNF1/2, TIKF1/2, TNOM = tref);
#   - loop: both emitters carry the unit current Iu (V(A) = V(B) forced by the OTA), so
#     VBE1(Iu, m=1) - VBE2(Iu, m=8) = Iu * R_ptat(T); solved by fixed-point iteration;
#   - R_ptat = sum of segments, each 2 heads + body, the kit's own expressions; model `kit`:
#     body without temperature dependence (as ngspice runs the kit), heads with their tc;
#     model `tc`: body also times (1 + tc1*(T-tnom) + tc2*(T-tnom)^2) with the kit's tc1/tc2;
#     the body's voltage and substrate coefficients are applied with the loop's node voltages;
#   - I_master = mirror ratio (4) * Iu. Not modelled: MOS mirror errors (VDS difference between
#     the legs and IOUT at 0.9 V, channel-length modulation), OTA offset, leakage.
# With ::nabra::ideal_bjt 1 the pnp is a pure exponential (IS, NF only): then
# I_master = 4 * NF(T) * kT/q * ln(8) / R_ptat exactly (the hand check in the tests).

namespace eval ::nabra {
    variable ideal_bjt 0
    variable P          ;# global parameters: lower-case name -> expression text
    variable PV         ;# evaluated global parameters (memo)
    variable SUBCKT     ;# lower-case name -> {params dict, statements list}
    variable files {}   ;# model files read
    variable kitinfo    ;# dict: pdk_root kit corner libfile
    variable res        ;# dict: resistor parameters
    variable bjt        ;# dict: pnp parameters
    variable design     ;# dict: segment lengths, width, pair ratio, mirror ratio
    variable K_BOLTZ 1.380649e-23
    variable Q_E 1.602176634e-19
    variable T0 273.15
    variable GMIN 1e-12
}

proc ::nabra::fail {msg} {
    return -code error -errorcode {NABRA SIZING} $msg
}

# ---------------------------------------------------------------- SPICE text reading
# Read a SPICE file into a list of statements: comment lines dropped, '+' continuations
# joined, inline ';' and ' $ ' comments removed. Each statement: {lineno text}.
proc ::nabra::read_statements {path} {
    if {![file exists $path]} { fail "model file missing: $path" }
    if {[catch {open $path r} fh]} { fail "cannot read model file $path: $fh" }
    set data [read $fh]
    close $fh
    set out {}
    set cur ""; set curline 0; set n 0
    foreach line [split $data \n] {
        incr n
        set line [string trimright $line "\r"]
        set t [string trim $line]
        if {$t eq "" || [string index $t 0] eq "*"} continue
        set sc [string first ";" $t]
        if {$sc >= 0} { set t [string trim [string range $t 0 [expr {$sc-1}]]] }
        regsub {\s\$\s.*$} $t "" t
        if {[string index $t 0] eq "+"} {
            append cur " " [string range $t 1 end]
        } else {
            if {$cur ne ""} { lappend out [list $curline $cur] }
            set cur $t; set curline $n
        }
    }
    if {$cur ne ""} { lappend out [list $curline $cur] }
    return $out
}

# Split "a = expr b = expr ..." into a dict; an expression may hold spaces, braces, quotes
# and parentheses. Returns a list name value name value (names lower-case).
proc ::nabra::split_assignments {text {where ""}} {
    set text [string trim $text]
    set len [string length $text]
    # positions of identifiers followed by a lone '=' at nesting depth 0
    set depth 0; set inq 0; set marks {}
    for {set i 0} {$i < $len} {incr i} {
        set c [string index $text $i]
        if {$c eq "'"} { set inq [expr {!$inq}]; continue }
        if {$inq} continue
        if {$c in {( \{}} { incr depth; continue }
        if {$c in {) \}}} { incr depth -1; continue }
        if {$depth == 0 && $c eq "="} {
            set prev [string index $text [expr {$i-1}]]
            set next [string index $text [expr {$i+1}]]
            if {$next eq "=" || $prev in {< > ! =}} continue
            # walk back over blanks and the identifier
            set j [expr {$i-1}]
            while {$j >= 0 && [string is space [string index $text $j]]} { incr j -1 }
            set e $j
            while {$j >= 0 && [regexp {[A-Za-z0-9_.]} [string index $text $j]]} { incr j -1 }
            set name [string range $text [expr {$j+1}] $e]
            if {![regexp {^[A-Za-z_][A-Za-z0-9_.]*$} $name]} {
                fail "cannot parse assignment near '[string range $text [expr {max(0,$i-20)}] [expr {$i+20}]]' $where"
            }
            lappend marks [list [expr {$j+1}] $i [string tolower $name]]
        }
    }
    if {$depth != 0 || $inq} { fail "unbalanced brackets or quotes in '$text' $where" }
    set res {}
    set nm [llength $marks]
    if {$nm == 0 && $text ne ""} { fail "no 'name = value' found in '$text' $where" }
    if {$nm > 0 && [string trim [string range $text 0 [expr {[lindex $marks 0 0]-1}]]] ne ""} {
        fail "stray text '[string range $text 0 [expr {[lindex $marks 0 0]-1}]]' before an assignment $where"
    }
    for {set k 0} {$k < $nm} {incr k} {
        lassign [lindex $marks $k] st eq name
        set end [expr {$k+1 < $nm ? [lindex $marks [expr {$k+1}] 0]-1 : $len-1}]
        set val [string trim [string range $text [expr {$eq+1}] $end]]
        if {$val eq ""} { fail "parameter '$name' has no value $where" }
        lappend res $name $val
    }
    return $res
}

# ---------------------------------------------------------------- expression evaluation
namespace eval ::nabra::fn {}
proc ::nabra::fn::gauss {nom args} { return $nom }
proc ::nabra::fn::agauss {nom args} { return $nom }
proc ::nabra::fn::unif {nom args} { return $nom }
proc ::nabra::fn::aunif {nom args} { return $nom }
foreach f {sqrt exp log tanh abs pow min max sin cos atan} {
    proc ::nabra::fn::$f {args} "return \[::tcl::mathfunc::$f {*}\$args\]"
}
proc ::nabra::fn::ln {x} { return [::tcl::mathfunc::log $x] }
proc ::nabra::fn::log10 {x} { return [::tcl::mathfunc::log10 $x] }

# SPICE number with an optional scale suffix -> double
proc ::nabra::spice_number {tok} {
    if {![regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|mil|[fpnumkgt])?[a-z]*$} $tok -> num sfx]} {
        fail "not a number: '$tok'"
    }
    set mult [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 mil 25.4e-6} [string tolower $sfx]]
    return [expr {double($num)*$mult}]
}

# Evaluate a SPICE parameter expression. scope: dict of local values (lower-case names),
# then global parameters.
proc ::nabra::eval_expr {text {scope {}} {where ""}} {
    set t [string trim $text]
    # strip one level of {} or '' around the whole value
    while {[regexp {^\{(.*)\}$} $t -> inner] || [regexp {^'(.*)'$} $t -> inner]} { set t [string trim $inner] }
    # remaining braces/quotes in the middle: {2000+cf*0} + mc*GAUSS(..) -> parentheses
    set t [string map {\{ ( \} ) ' ""} $t]
    set out ""
    set rest $t
    while {$rest ne ""} {
        if {[regexp -nocase {^([0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?(?:meg|mil|[fpnumkgt])?)(?![a-z_0-9.])} $rest -> num]} {
            append out [format %.17e [spice_number $num]]
            set rest [string range $rest [string length $num] end]
        } elseif {[regexp {^([A-Za-z_][A-Za-z0-9_]*)(\s*\()?} $rest all name paren]} {
            set lname [string tolower $name]
            if {$paren ne ""} {
                if {[info commands ::nabra::fn::$lname] eq ""} {
                    fail "unknown function '$name' in '$text' $where"
                }
                append out "\x01${lname}("
            } else {
                append out "([get_value $lname $scope $where])"
            }
            set rest [string range $rest [string length $all] end]
        } elseif {[regexp {^(\*\*|[-+*/(),<>=!&|?:]|\s+)} $rest tok]} {
            append out $tok
            set rest [string range $rest [string length $tok] end]
        } else {
            fail "cannot parse expression '$text' at '[string range $rest 0 15]' $where"
        }
    }
    # function calls: Tcl's expr cannot call ::ns::f(...), convert to [::ns::f ...]
    set tclexpr [fn_calls_to_tcl $out]
    if {[catch {expr $tclexpr} v]} { fail "cannot evaluate '$text' ($v) $where" }
    if {![string is double -strict $v]} { fail "expression '$text' gave '$v' $where" }
    if {[string match -nocase *inf* $v] || [string match -nocase *nan* $v]} { fail "expression '$text' gave $v $where" }
    return [expr {double($v)}]
}

# "\x01max(a,b)" -> "[::nabra::fn::max <a> <b>]" (arguments evaluated), nested calls handled.
proc ::nabra::fn_calls_to_tcl {s} {
    set key "\x01"
    while {[set i [string last $key $s]] >= 0} {
        set p [string first ( $s $i]
        set fname [string range $s [expr {$i+[string length $key]}] [expr {$p-1}]]
        # find the matching parenthesis, split arguments at depth 1 commas
        set depth 0; set args {}; set st [expr {$p+1}]
        for {set j $p} {$j < [string length $s]} {incr j} {
            set c [string index $s $j]
            if {$c eq "("} { incr depth } elseif {$c eq ")"} {
                incr depth -1
                if {$depth == 0} { lappend args [string range $s $st [expr {$j-1}]]; break }
            } elseif {$c eq "," && $depth == 1} {
                lappend args [string range $s $st [expr {$j-1}]]; set st [expr {$j+1}]
            }
        }
        if {$depth != 0} { fail "unbalanced parentheses in '$s'" }
        set call "\[::nabra::fn::$fname"
        foreach a $args {
            if {[catch {expr $a} av]} { fail "cannot evaluate argument '$a' of $fname: $av" }
            append call " " [format %.17e $av]
        }
        append call "\]"
        set s [string replace $s $i $j $call]
    }
    return $s
}

proc ::nabra::get_value {name scope where} {
    variable P; variable PV
    if {[dict exists $scope $name]} { return [format %.17e [dict get $scope $name]] }
    if {[info exists PV($name)]} { return [format %.17e $PV($name)] }
    if {[info exists P($name)]} {
        if {[info exists PV(__busy__$name)]} { fail "parameter '$name' is defined in terms of itself" }
        set PV(__busy__$name) 1
        set code [catch {eval_expr [lindex $P($name) 0] {} "(parameter $name, [lindex $P($name) 1])"} v]
        unset PV(__busy__$name)
        if {$code} { return -code error -errorcode {NABRA SIZING} $v }
        set PV($name) $v
        return [format %.17e $v]
    }
    fail "parameter '$name' not found in the kit's model files $where"
}

# ---------------------------------------------------------------- kit loading
# Files of the corner's .lib section that the model needs (relative to combined/); the rest
# (MOS models, diodes, capacitors, corner cells) are not read.
proc ::nabra::needed_include {rel} {
    foreach pat {continuous/parameters_*.spice continuous/models_global.spice
                 continuous/models_bjt.spice continuous/models_resistors.spice
                 rescap/res_*__cap_*.spice sky130_fd_pr__model__res.model.spice} {
        if {[string match $pat $rel] && ![string match *__lin.spice $rel]} { return 1 }
    }
    return 0
}

proc ::nabra::load_file {path from} {
    variable P; variable SUBCKT; variable files
    set stmts [read_statements $path]
    lappend files $path
    set insub ""
    foreach s $stmts {
        lassign $s ln text
        set where "($path line $ln)"
        set kw [string tolower [lindex [regexp -inline -all {\S+} $text] 0]]
        if {$insub ne ""} {
            if {$kw eq ".ends"} { set insub ""; continue }
            dict lappend SUBCKT($insub) body [list $ln $text]
            continue
        }
        switch -- $kw {
            .param {
                foreach {n v} [split_assignments [string range $text 6 end] $where] {
                    set P($n) [list $v "$path line $ln"]
                }
            }
            .subckt {
                if {![regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $text -> name rest]} { fail "bad .subckt line $where" }
                set name [string tolower $name]
                # pins, then name=value defaults
                set pins {}; set pdef {}
                if {[regexp -indices {[A-Za-z_][A-Za-z0-9_]*\s*=} $rest idx]} {
                    set pins [string range $rest 0 [expr {[lindex $idx 0]-1}]]
                    set pdef [split_assignments [string range $rest [lindex $idx 0] end] $where]
                } else { set pins $rest }
                set SUBCKT($name) [dict create pins $pins defaults $pdef body {} file $path line $ln]
                set insub $name
            }
            .include - .inc {
                set inc [string trim [string range $text [string length $kw] end]]
                set inc [string trim $inc "\"'"]
                set full [file normalize [file join [file dirname $path] $inc]]
                if {[needed_include [file tail [file dirname $full]]/[file tail $full]] ||
                    [needed_include [file tail $full]]} {
                    if {![file exists $full]} { fail "model file missing: $full (included from $path line $ln)" }
                    load_file $full $path
                }
            }
        }
    }
    if {$insub ne ""} { fail "subcircuit $insub in $path has no .ends" }
}

# kit_open ?-kit K? ?-pdk_root DIR? ?-corner C?
proc ::nabra::kit_open {args} {
    variable P; variable PV; variable SUBCKT; variable files; variable kitinfo
    set opt [dict create -kit sky130A -pdk_root "" -corner tt]
    foreach {k v} $args {
        if {![dict exists $opt $k]} { fail "unknown option $k" }
        dict set opt $k $v
    }
    set root [dict get $opt -pdk_root]
    if {$root eq ""} {
        if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
            fail "no PDK root: set PDK_ROOT or give -pdk_root"
        }
        set root $::env(PDK_ROOT)
    }
    set kit [dict get $opt -kit]
    set corner [dict get $opt -corner]
    if {![file isdirectory $root]} { fail "PDK root '$root' is not a directory" }
    if {![file isdirectory [file join $root $kit]]} {
        fail "process kit '$kit' not found under the PDK root '$root'"
    }
    set comb [file join $root $kit libs.tech combined]
    set lib [file join $comb sky130.lib.spice]
    if {![file exists $lib]} { fail "model file missing: $lib (kit '$kit' has no combined SPICE library)" }
    array unset P; array unset PV; array unset SUBCKT
    set files {}
    # the corner's .lib section: its .param lines and includes
    set insec 0; set found 0; set sections {}
    foreach s [read_statements $lib] {
        lassign $s ln text
        set words [regexp -inline -all {\S+} $text]
        set kw [string tolower [lindex $words 0]]
        if {$kw eq ".lib"} {
            lappend sections [lindex $words 1]
            if {[string equal -nocase [lindex $words 1] $corner]} { set insec 1; set found 1 }
            continue
        }
        if {$kw eq ".endl"} { set insec 0; continue }
        if {!$insec} continue
        if {$kw eq ".param"} {
            foreach {n v} [split_assignments [string range $text 6 end] "($lib line $ln)"] {
                set P($n) [list $v "$lib line $ln"]
            }
        } elseif {$kw in {.include .inc}} {
            set inc [string trim [lindex $words 1] "\"'"]
            if {[needed_include $inc]} {
                set full [file join $comb $inc]
                if {![file exists $full]} { fail "model file missing: $full (included by section $corner of $lib line $ln)" }
                load_file $full $lib
            }
        }
    }
    if {!$found} { fail "corner '$corner' is not a section of $lib (sections: [join $sections {, }])" }
    foreach kind {parameters_fet_ parameters_res_ models_global models_bjt models_resistors sky130_fd_pr__model__res.model} {
        if {[lsearch -glob $files *$kind*] < 0} {
            fail "section $corner of $lib includes no $kind* file: cannot read the model parameters"
        }
    }
    set kitinfo [dict create pdk_root $root kit $kit corner $corner libfile $lib]
    read_resistor
    read_pnp
    return $kitinfo
}

# parameters of a subcircuit: its defaults overridden by the instance's values, then its
# own .param lines evaluated in order (each may use the previous ones).
proc ::nabra::subckt_scope {name inst} {
    variable SUBCKT
    if {![info exists SUBCKT($name)]} { fail "subcircuit $name not found in the kit's model files" }
    set sc {}
    set where "([dict get $SUBCKT($name) file] line [dict get $SUBCKT($name) line])"
    foreach {n v} [dict get $SUBCKT($name) defaults] {
        dict set sc $n [eval_expr $v {} "(default $n of $name $where)"]
    }
    foreach {n v} $inst { dict set sc [string tolower $n] $v }
    foreach st [dict get $SUBCKT($name) body] {
        lassign $st ln text
        if {[string tolower [lindex $text 0]] ne ".param"} continue
        foreach {n v} [split_assignments [string range $text 6 end] "($name line $ln)"] {
            if {[dict exists $inst $n]} continue
            if {[regexp -nocase {\mv\(} $v]} { dict set sc __expr__$n $v; continue }
            dict set sc $n [eval_expr $v $sc "(parameter $n of $name, line $ln)"]
        }
    }
    return $sc
}

# .model statement in a subcircuit body: dict of lower-case parameter -> expression text
proc ::nabra::subckt_model {sub model} {
    variable SUBCKT
    foreach st [dict get $SUBCKT($sub) body] {
        lassign $st ln text
        if {[regexp -nocase "^\\.model\\s+[string map {. \\.} $model]\\s+(\\S+)\\s*(.*)\$" $text -> type rest]} {
            # the kit writes "pnp level = 1": the device type, then the assignments
            return [list $ln $type [split_assignments $rest "($model in $sub line $ln)"]]
        }
    }
    fail "model $model not found in subcircuit $sub"
}

proc ::nabra::model_param {md name scope where {default ""}} {
    if {[dict exists $md $name]} { return [eval_expr [dict get $md $name] $scope "($name of $where)"] }
    if {$default ne ""} { return $default }
    fail "model parameter '$name' not found in $where"
}

# res_xhigh_po: the fixed-width variant's width, sheet resistance, head resistance and tc
proc ::nabra::read_resistor {} {
    variable SUBCKT; variable res
    set fixed sky130_fd_pr__res_xhigh_po_0p35
    if {![info exists SUBCKT($fixed)]} { fail "subcircuit $fixed not found in the kit's model files" }
    set w ""
    foreach st [dict get $SUBCKT($fixed) body] {
        lassign $st ln text
        if {[regexp -nocase {^x\S*\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__res_xhigh_po\s+(.*)$} $text -> rest]} {
            set a [split_assignments $rest "($fixed line $ln)"]
            if {![dict exists $a w]} { fail "$fixed does not set w for sky130_fd_pr__res_xhigh_po" }
            set w [eval_expr [dict get $a w] {} "(w of $fixed)"]
        }
    }
    if {$w eq ""} { fail "$fixed does not instantiate sky130_fd_pr__res_xhigh_po" }
    set sub sky130_fd_pr__res_xhigh_po
    # evaluate the kit's expressions at two lengths: R = rbody_per_um * (l - dl) + 2 heads
    set sc1 [subckt_scope $sub [dict create w $w l 10.0 mult 1.0]]
    set sc2 [subckt_scope $sub [dict create w $w l 110.0 mult 1.0]]
    foreach n {leff weff rhead rbody bp2 bq2 bp22 bp23 sub1 sub2 sub3 sub4 sub5} {
        if {![dict exists $sc1 $n]} { fail "parameter '$n' not found in subcircuit $sub" }
    }
    set rs [get_value sw_sky130_fd_pr__res_xhigh_po_rs {} "(sheet resistance)"]
    set rpu [expr {([dict get $sc2 rbody]-[dict get $sc1 rbody])/100.0}]
    set dl [expr {10.0 - [dict get $sc1 rbody]/$rpu}]
    set lb [subckt_model $sub resbody]
    set lh [subckt_model $sub reshead]
    set tc1 [model_param [lindex $lb 2] tc1 {} "model resbody in $sub"]
    set tc2 [model_param [lindex $lb 2] tc2 {} "model resbody in $sub"]
    set tnom [model_param [lindex $lb 2] tnom {} "model resbody in $sub" 27.0]
    set htc1 [model_param [lindex $lh 2] tc1 {} "model reshead in $sub"]
    set htc2 [model_param [lindex $lh 2] tc2 {} "model reshead in $sub"]
    set htnom [model_param [lindex $lh 2] tnom {} "model reshead in $sub" 27.0]
    set rhead [dict get $sc1 rhead]
    if {$rs <= 0 || $rpu <= 0 || $rhead <= 0} { fail "implausible res_xhigh_po values: rs=$rs ohm/sq, body $rpu ohm/um, head $rhead ohm" }
    set res [dict create fixed $fixed w $w rs $rs rbody_per_um $rpu dl $dl rhead $rhead \
        weff [dict get $sc1 weff] tc1 $tc1 tc2 $tc2 tnom $tnom htc1 $htc1 htc2 $htc2 htnom $htnom]
    foreach n {bp2 bq2 bp22 bp23 sub1 sub2 sub3 sub4 sub5} { dict set res $n [dict get $sc1 $n] }
}

# pnp_05v5_W3p40L3p40: Gummel-Poon parameters of its model
proc ::nabra::read_pnp {} {
    variable bjt
    set sub sky130_fd_pr__pnp_05v5_w3p40l3p40
    set sc [subckt_scope $sub [dict create mult 1.0]]
    variable SUBCKT
    set mname ""
    foreach st [dict get $SUBCKT($sub) body] {
        lassign $st ln text
        if {[regexp -nocase {^q\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> mname]} break
    }
    if {$mname eq ""} { fail "no transistor in subcircuit $sub" }
    lassign [subckt_model $sub $mname] ln type md
    if {[string tolower $type] ne "pnp"} { fail "model $mname in $sub is '$type', not pnp" }
    set where "model $mname in $sub"
    set b [dict create model $mname]
    foreach {n def} {is "" nf "" bf "" ise "" ne "" var "" vaf "" ikf "" nkf 0.5 xti 3.0 xtb 0.0
                     eg 1.11 tnf1 0.0 tnf2 0.0 tikf1 0.0 tikf2 0.0 rb 0.0 re 0.0} {
        dict set b $n [model_param $md $n $sc $where $def]
    }
    # tnom: "tref" in the kit (ngspice's alias of tnom), default 27 C
    if {[dict exists $md tnom]} { dict set b tnom [model_param $md tnom $sc $where]
    } elseif {[dict exists $md tref]} { dict set b tnom [model_param $md tref $sc $where]
    } else { dict set b tnom 27.0 }
    foreach n {is nf bf ise ne} {
        if {[dict get $b $n] <= 0} { fail "implausible $n = [dict get $b $n] in $where" }
    }
    set bjt $b
}

# ---------------------------------------------------------------- the model
proc ::nabra::set_design {args} {
    variable design
    if {![info exists design]} {
        set design [dict create lsegs {81 81 81 81} pair 8 mirror 4]
    }
    foreach {k v} $args { dict set design [string trimleft $k -] $v }
    foreach l [dict get $design lsegs] {
        if {![string is double -strict $l] || $l <= 0.1} { fail "bad segment length '$l'" }
    }
}

# resistance of one segment of length l at T (C); vbody: voltage across the body,
# vr1: voltage of its r1 node above the substrate.
proc ::nabra::rseg {l T resmodel {vbody 0.0} {vr1 0.0}} {
    variable res
    set w [dict get $res w]
    set rb [expr {[dict get $res rbody_per_um]*($l-[dict get $res dl])}]
    # the kit's voltage and substrate coefficients of the body
    set leff [expr {$l-[dict get $res dl]}]
    dict with res {
        set efac [expr {1.0/$leff*(1+$bp22/$w+$bp23*min(0.2,$leff-0.5)*log($leff/$w))}]
        set kv [expr {1-$bp2+$bp2*sqrt(1+($bq2*abs($vbody)*$efac)**2)}]
        set ks [expr {($sub1+$sub2*tanh($sub3*(min(-2.0*$vr1,$sub4)+$sub5)))/($sub1+$sub2*tanh($sub3*$sub5))}]
    }
    set rb [expr {$rb*$kv*$ks}]
    set dth [expr {$T-[dict get $res htnom]}]
    set rh [expr {[dict get $res rhead]*(1+[dict get $res htc1]*$dth+[dict get $res htc2]*$dth*$dth)}]
    switch -- $resmodel {
        kit {}
        tc {
            set dt [expr {$T-[dict get $res tnom]}]
            set rb [expr {$rb*(1+[dict get $res tc1]*$dt+[dict get $res tc2]*$dt*$dt)}]
        }
        default { fail "unknown resistor model '$resmodel' (kit or tc)" }
    }
    return [expr {$rb+2*$rh}]
}

proc ::nabra::rptat {T resmodel {vtop 0.0} {vbot 0.0}} {
    variable design
    set ls [dict get $design lsegs]
    set n [llength $ls]
    set r 0.0; set k 0
    foreach l $ls {
        incr k
        set vr1 [expr {$vtop-($vtop-$vbot)*$k/double($n)}]
        set r [expr {$r+[rseg $l $T $resmodel [expr {($vtop-$vbot)/$n}] $vr1]}]
    }
    return $r
}

# temperature-scaled pnp parameters
proc ::nabra::bjt_at {T} {
    variable bjt; variable K_BOLTZ; variable Q_E; variable T0
    dict with bjt {}
    set Tk [expr {$T+$T0}]
    set Tn [expr {$tnom+$T0}]
    set vt [expr {$K_BOLTZ*$Tk/$Q_E}]
    set dt [expr {$Tk-$Tn}]
    set ratlog [expr {log($Tk/$Tn)}]
    set factlog [expr {($Tk/$Tn-1)*$eg/$vt+$xti*$ratlog}]
    set bfac [expr {exp($ratlog*$xtb)}]
    return [dict create vt $vt is [expr {$is*exp($factlog)}] \
        nf [expr {$nf*(1+$tnf1*$dt+$tnf2*$dt*$dt)}] bf [expr {$bf*$bfac}] \
        ise [expr {$ise*exp($factlog/$ne)/$bfac}] ne $ne var $var nkf $nkf \
        ikf [expr {$ikf*(1+$tikf1*$dt+$tikf2*$dt*$dt)}]]
}

# emitter current of an m-unit pnp (base and collector grounded) at VBE
proc ::nabra::ie_of {bt vbe m} {
    variable ideal_bjt; variable GMIN
    dict with bt {}
    set cbe [expr {$is*(exp($vbe/($nf*$vt))-1)}]
    if {$ideal_bjt} { return [expr {$m*$cbe}] }
    set cben [expr {$ise*(exp($vbe/($ne*$vt))-1)}]
    set q1 [expr {1.0/(1-$vbe/$var)}]
    set qb [expr {$q1*(1+pow(1+4*$cbe/$ikf,$nkf))/2}]
    return [expr {$m*($cbe/$qb+$cbe/$bf+$cben+$GMIN*$vbe)}]
}

# VBE of an m-unit pnp carrying emitter current ie (bisection on VBE; monotonic)
proc ::nabra::vbe_of {bt ie m} {
    set lo 0.0; set hi 1.5
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo+$hi)/2}]
        if {[ie_of $bt $mid $m] > $ie} { set hi $mid } else { set lo $mid }
        if {$hi-$lo < 1e-15} break
    }
    return [expr {($lo+$hi)/2}]
}

# Full solution at T (C): dict iu imaster vbe1 vbe2 dvbe r
proc ::nabra::solve {T resmodel} {
    variable design; variable res; variable bjt
    if {![info exists res] || ![info exists bjt]} { fail "kit not loaded: call ::nabra::kit_open first" }
    if {![info exists design]} { set_design }
    set bt [bjt_at $T]
    set n [dict get $design pair]
    set r [rptat $T $resmodel]
    set iu [expr {[dict get $bt nf]*[dict get $bt vt]*log($n)/$r}]
    for {set it 0} {$it < 100} {incr it} {
        set v1 [vbe_of $bt $iu 1]
        set v2 [vbe_of $bt $iu $n]
        set r [rptat $T $resmodel $v1 $v2]
        set new [expr {($v1-$v2)/$r}]
        if {abs($new-$iu) < 1e-10*abs($iu)} { set iu $new; break }
        set iu $new
    }
    if {$it >= 100} { fail "model did not converge at $T C" }
    set ideal [expr {[dict get $bt nf]*[dict get $bt vt]*log($n)}]
    return [dict create iu $iu imaster [expr {[dict get $design mirror]*$iu}] vbe1 $v1 vbe2 $v2 \
        dvbe [expr {$v1-$v2}] dvbe_ideal $ideal r $r nf [dict get $bt nf] vt [dict get $bt vt]]
}

# The master current (A) at T_C (Celsius) for resistor model kit or tc
proc imaster {T_C resmodel} {
    return [dict get [::nabra::solve $T_C $resmodel] imaster]
}

# ---------------------------------------------------------------- command line
# resistor segment lengths of a sizes file (instance model param value)
proc ::nabra::sizes_lsegs {path} {
    if {![file exists $path]} { fail "sizes file missing: $path (make sizing, or give -lseg)" }
    set fh [open $path r]; set data [read $fh]; close $fh
    set ls [dict create]
    foreach line [split $data \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] inst model p v
        if {[string match -nocase *res_xhigh_po* $model] && $p eq "L"} {
            if {![string is double -strict $v]} { fail "$path: length '$v' of $inst is not a number" }
            dict set ls $inst $v
        }
    }
    if {[dict size $ls] == 0} { fail "$path lists no res_xhigh_po segment length" }
    set out {}
    foreach k [lsort -dictionary [dict keys $ls]] { lappend out [dict get $ls $k] }
    return $out
}

proc ::nabra::model_main {argv} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set opt [dict create -kit sky130A -pdk_root "" -corner tt -lseg "" -nseg 4 \
        -sizes [file join $root build sizing sizes.tsv]]
    if {[llength $argv] % 2} { fail "usage: model.tcl ?-kit K? ?-pdk_root DIR? ?-corner C? ?-sizes FILE? ?-lseg L -nseg N?" }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { fail "unknown option $k" }
        dict set opt $k $v
    }
    if {[dict get $opt -lseg] ne ""} {
        set lsegs [lrepeat [dict get $opt -nseg] [dict get $opt -lseg]]
    } else {
        set lsegs [sizes_lsegs [dict get $opt -sizes]]
    }
    kit_open -kit [dict get $opt -kit] -pdk_root [dict get $opt -pdk_root] -corner [dict get $opt -corner]
    set_design lsegs $lsegs
    puts "I_master of nabra_ptat, corner [dict get $opt -corner], R_ptat segments [join $lsegs { + }] um"
    puts [format "%6s %12s %12s %10s %10s" T_C kit_nA tc_nA dVBE_mV dVBE/ideal]
    foreach T {-40 -20 0 27 50 85 125} {
        set k [solve $T kit]; set t [solve $T tc]
        puts [format "%6g %12.3f %12.3f %10.3f %10.4f" $T [expr {[dict get $k imaster]*1e9}] \
            [expr {[dict get $t imaster]*1e9}] [expr {[dict get $k dvbe]*1e3}] \
            [expr {[dict get $k dvbe]/[dict get $k dvbe_ideal]}]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::nabra::model_main $::argv} msg]} {
        puts stderr "model.tcl: error: $msg"
        exit 1
    }
}

# sizing/model.tcl -- kit reader and Tcl model of the nabra_ptat master current (Banba core).
#
# Source it from another script, or run it:
#   tclsh sizing/model.tcl ?-kit sky130A? ?-pdk_root DIR? ?-corner tt? ?-sizes FILE? ?-lseg L -nseg 6 -nc 28?
# which prints the master current against temperature for both resistor models, for the
# resistor chains of the sizes file (default build/sizing/sizes.tsv: the segments of each chain
# named by their `role` lines) or for -nseg PTAT and -nc CTAT segments of -lseg um.
#
# Everything the model reads is read from the kit's combined SPICE library
# ($PDK_ROOT/<kit>/libs.tech/combined): the corner's .lib section in sky130.lib.spice gives the
# parameter files; res_xhigh_po's head and body equations, its tc1/tc2, and the
# pnp_05v5_W3p40L3p40 Gummel-Poon parameters are evaluated from the model files themselves. The
# one MOS figure it uses, the OTA input pair's slope factor, is a design value (set_design).
#
# Model (independent of ngspice's circuit solution):
#   - each pnp: emitter current Ie = m*(Ic + Ib), Ic = cbe/qb, Ib = cbe/BF(T) + cben, with
#     cbe = IS(T)*(exp(VBE/(NF(T)*Vt))-1), cben = ISE(T)*(exp(VBE/(NE*Vt))-1),
#     qb = q1*(1+(1+4*cbe/IKF(T))^NKF)/2, q1 = 1/(1-VBE/VAR) (VBC = 0: base and collector on VSS),
#     temperature scaling as SPICE Gummel-Poon (EG, XTI, XTB, TNF1/2, TIKF1/2, TNOM = tref);
#   - loop (Banba): the OTA holds V(B) - V(A) at its designed offset Vos = n kT/q ln(5/4) (its
#     loads MC m=5, MD m=4), the mirror holds the two legs equal:
#       V(A) = VBE1(I1, 1 unit), V(B) = V(A) + Vos = VBE2(I2, 8 units) + I2 * R_ptat(T),
#       leg = I1 + V(A)/R_CA = I2 + V(B)/R_CB: I_ptat = I2 = (dVBE + Vos)/R_ptat,
#       I_ctat = V(A)/R_CA; solved for VBE2 at fixed resistances, then the resistances again at
#       the new node voltages;
#   - each resistor = sum of its segments, each 2 heads + body, the kit's own expressions; model
#     `kit`: body without temperature dependence (as ngspice runs the kit), heads with their tc;
#     model `tc`: body also times (1 + tc1*(T-tnom) + tc2*(T-tnom)^2) with the kit's tc1/tc2;
#     the body's voltage and substrate coefficients are applied with the loop's node voltages;
#   - I_master = 2 legs (the output MO, 4 units, against one leg of 2 units). Not modelled: MOS
#     mirror errors (VDS difference between the legs and IOUT at 0.9 V, channel-length
#     modulation), the OTA's own systematic errors beyond its designed offset, leakage.
# With ::nabra::ideal_bjt 1 the pnp is a pure exponential (IS, NF only), which the tests'
# hand calculation solves independently.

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
# The design the model solves (set_design KEY VALUE ...):
#   lsegs      segment lengths (um) of the PTAT resistor, B to C (res_xhigh_po_0p35)
#   csega      segment lengths of the CTAT resistor from A to VSS (empty: no CTAT branch)
#   csegb      the same from B to VSS
#   pair       emitter units of Q2 (Q1 is one unit)
#   mirror     output units over the units of one leg (MO m=4 against M1, M2 m=2 each)
#   nota       weak-inversion slope factor of the OTA input pair, ota_ratio the current ratio of
#              its loads (MC m=5 against MD m=4): the designed offset V(B) - V(A) =
#              nota*kT/q*ln(ota_ratio). nota = 1.83 is the pair's (W 60, L 3, 11 and 14 nA) as
#              ngspice gives it, not read from the kit: an operating point of the schematic of
#              commit 15bfa61 (tt, kit, 1.8 V; the DC bench's deck.spice with its .control
#              replaced by op and print) gave V(B) - V(A) = 9.01 / 10.56 / 12.55 mV at -20 / 27 /
#              85 C with the loads at 13.77 / 11.01 nA (ratio 1.2507): n = 1.851 / 1.826 / 1.823.
#   dleg, dvos perturbations for the mismatch estimates: leg B's current over leg A's less 1, and
#              an offset (V) added to the designed one
#   rfac       scale factors of the chains: dict ptat 1 ca 1 cb 1 (mismatch estimates)
proc ::nabra::set_design {args} {
    variable design
    if {![info exists design]} {
        set design [dict create lsegs [lrepeat 6 87.2] csega [lrepeat 28 87.2] csegb [lrepeat 28 87.2] \
            pair 8 mirror 2 nota 1.83 ota_ratio 1.25 dleg 0.0 dvos 0.0 rfac {ptat 1.0 ca 1.0 cb 1.0}]
    }
    foreach {k v} $args { dict set design [string trimleft $k -] $v }
    foreach key {lsegs csega csegb} {
        foreach l [dict get $design $key] {
            if {![string is double -strict $l] || $l <= 0.1} { fail "bad segment length '$l' ($key)" }
        }
    }
    if {![llength [dict get $design lsegs]]} { fail "no PTAT resistor segment" }
    foreach key {pair mirror nota ota_ratio dleg dvos} {
        if {![string is double -strict [dict get $design $key]]} { fail "design value $key is not a number: '[dict get $design $key]'" }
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

# resistance of a series chain of segments (lengths ls) from vtop down to vbot; the voltage
# divides evenly, each segment's r1 node taken at its lower end (the PTAT chain as drawn; in the
# CTAT chains r1 is the upper end, which moves the substrate term by about 1e-5 of a segment).
# The equations of rseg, with the terms that do not depend on the segment taken once.
proc ::nabra::rchain {ls T resmodel {vtop 0.0} {vbot 0.0}} {
    variable res
    dict with res {
        set dth [expr {$T-$htnom}]
        set rh [expr {$rhead*(1+$htc1*$dth+$htc2*$dth*$dth)}]
        switch -- $resmodel {
            kit { set ftc 1.0 }
            tc { set dt [expr {$T-$tnom}]; set ftc [expr {1+$tc1*$dt+$tc2*$dt*$dt}] }
            default { fail "unknown resistor model '$resmodel' (kit or tc)" }
        }
        set n [llength $ls]
        set vseg [expr {($vtop-$vbot)/double($n)}]
        set ks0 [expr {$sub1+$sub2*tanh($sub3*$sub5)}]
        set r 0.0; set k 0; set lprev ""
        foreach l $ls {
            incr k
            if {$l != $lprev} {
                set leff [expr {$l-$dl}]
                set efac [expr {1.0/$leff*(1+$bp22/$w+$bp23*min(0.2,$leff-0.5)*log($leff/$w))}]
                set rbk [expr {$rbody_per_um*$leff*(1-$bp2+$bp2*sqrt(1+($bq2*abs($vseg)*$efac)**2))*$ftc/$ks0}]
                set lprev $l
            }
            set r [expr {$r+$rbk*($sub1+$sub2*tanh($sub3*(min(-2.0*($vtop-$vseg*$k),$sub4)+$sub5)))+2*$rh}]
        }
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
proc ::nabra::vbe_of {bt ie m {tol 1e-15}} {
    set lo 0.0; set hi 1.5
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo+$hi)/2}]
        if {[ie_of $bt $mid $m] > $ie} { set hi $mid } else { set lo $mid }
        if {$hi-$lo < $tol} break
    }
    return [expr {($lo+$hi)/2}]
}


# Full solution at T (C). The loop holds the legs equal (the mirror; dleg for a mismatch) and
# V(B) - V(A) at the OTA's offset vos:
#   V(A) = VBE1(I1, 1 unit), V(B) = V(A) + vos, V(B) = VBE2(I2, pair units) + I2*R_ptat,
#   leg A = I1 + V(A)/R_CA, leg B = I2 + V(B)/R_CB = (1 + dleg) * leg A, I_master = mirror * leg A.
# For fixed resistances the leg balance f(VBE2) = leg B - (1 + dleg) * leg A is positive below
# the running point and falls through zero once (bisection on VBE2); the resistances are then
# taken again at the new node voltages (their voltage and substrate terms) until the current
# settles. Returns a dict: imaster ileg i1 i2 va vb vc vos dvbe dvbe_ideal iptat ictat r rca rcb
# nf vt.
proc ::nabra::solve {T resmodel} {
    variable design; variable res; variable bjt; variable lastv2
    if {![info exists res] || ![info exists bjt]} { fail "kit not loaded: call ::nabra::kit_open first" }
    if {![info exists design]} { set_design }
    dict with design {}
    set bt [bjt_at $T]
    set vt [dict get $bt vt]
    set vos [expr {$nota*$vt*log($ota_ratio)+$dvos}]
    set va 0.0; set vb 0.0; set vc 0.0; set ileg 0.0
    # the whole range: Q2 at 10 pA, and Q2 with 0.5 V across the PTAT resistor
    set vlo [vbe_of $bt 1e-11 $pair 1e-6]
    set vhi ""
    for {set it 0} {$it < 50} {incr it} {
        set r1 [expr {[rchain $lsegs $T $resmodel $vb $vc]*[dict get $rfac ptat]}]
        set ga [expr {[llength $csega] ? 1.0/([rchain $csega $T $resmodel $va 0.0]*[dict get $rfac ca]) : 0.0}]
        set gb [expr {[llength $csegb] ? 1.0/([rchain $csegb $T $resmodel $vb 0.0]*[dict get $rfac cb]) : 0.0}]
        if {$vhi eq ""} { set vhi [vbe_of $bt [expr {0.5/$r1}] $pair 1e-6] }
        # the bracket: the last solution (of this call, else of the last call) +/- 2 mV (30 mV)
        # where the sign changes there, else the whole range; the result does not depend on it
        set lo $vlo; set hi $vhi; set flo ""
        if {$it > 0 || [info exists lastv2]} {
            set w [expr {$it > 0 ? 2e-3 : 3e-2}]
            if {$it == 0} { set v2 $lastv2 }
            set a [expr {max($vlo,$v2-$w)}]; set b [expr {min($vhi,$v2+$w)}]
            if {$a < $b} {
                set fa [leg_balance $bt $a $r1 $ga $gb $vos $pair $dleg]
                set fb [leg_balance $bt $b $r1 $ga $gb $vos $pair $dleg]
                if {$fa > 0 && $fb < 0} { set lo $a; set hi $b; set flo $fa; set fhi $fb }
            }
        }
        if {$flo eq ""} {
            set flo [leg_balance $bt $lo $r1 $ga $gb $vos $pair $dleg]
            set fhi [leg_balance $bt $hi $r1 $ga $gb $vos $pair $dleg]
        }
        if {$flo <= 0 || $fhi >= 0} {
            fail [format "no running solution at %g C (%s): the leg balance does not change sign between VBE2 = %g and %g V" $T $resmodel $lo $hi]
        }
        # bisection down to 1 mV, then regula falsi (Illinois)
        set side 0; set last $lo
        for {set k 0} {$k < 200 && $hi-$lo > 1e-13} {incr k} {
            if {$hi-$lo > 1e-3} {
                set mid [expr {($lo+$hi)/2}]
            } else {
                set mid [expr {($lo*$fhi-$hi*$flo)/($fhi-$flo)}]
                if {$mid <= $lo || $mid >= $hi} { set mid [expr {($lo+$hi)/2}] }
                if {abs($mid-$last) < 1e-13} { set lo $mid; set hi $mid; break }
            }
            set last $mid
            set fm [leg_balance $bt $mid $r1 $ga $gb $vos $pair $dleg]
            if {$fm > 0} {
                set lo $mid; set flo $fm
                if {$side == 1} { set fhi [expr {$fhi/2}] }
                set side 1
            } elseif {$fm < 0} {
                set hi $mid; set fhi $fm
                if {$side == -1} { set flo [expr {$flo/2}] }
                set side -1
            } else { set lo $mid; set hi $mid }
        }
        set v2 [expr {($lo+$hi)/2}]
        set i2 [ie_of $bt $v2 $pair]
        set vc $v2
        set vb [expr {$v2+$i2*$r1}]
        set va [expr {$vb-$vos}]
        set i1 [ie_of $bt $va 1]
        set new [expr {$i1+$va*$ga}]
        if {$it > 0 && abs($new-$ileg) < 1e-8*abs($new)} { set ileg $new; break }
        set ileg $new
    }
    if {$it >= 50} { fail "model did not converge at $T C" }
    set lastv2 $v2
    set ideal [expr {[dict get $bt nf]*$vt*log($pair)}]
    return [dict create imaster [expr {$mirror*$ileg}] ileg $ileg i1 $i1 i2 $i2 va $va vb $vb vc $vc \
        vos $vos dvbe [expr {$va-$vc}] dvbe_ideal $ideal iptat $i2 ictat [expr {$va*$ga}] \
        r $r1 rca [expr {$ga > 0 ? 1.0/$ga : Inf}] rcb [expr {$gb > 0 ? 1.0/$gb : Inf}] \
        nf [dict get $bt nf] vt $vt]
}

# leg B less (1 + dleg) x leg A for VBE2 = v2 at fixed resistances (ga, gb: CTAT conductances)
proc ::nabra::leg_balance {bt v2 r1 ga gb vos pair dleg} {
    set i2 [ie_of $bt $v2 $pair]
    set vb [expr {$v2+$i2*$r1}]
    set va [expr {$vb-$vos}]
    return [expr {$i2+$vb*$gb-(1.0+$dleg)*([ie_of $bt $va 1]+$va*$ga)}]
}

# The master current (A) at T_C (Celsius) for resistor model kit or tc
proc imaster {T_C resmodel} {
    return [dict get [::nabra::solve $T_C $resmodel] imaster]
}

# ---------------------------------------------------------------- command line
# resistor segment lengths of a sizes file (instance model param value): the segments of each
# chain are the res_xhigh_po instances whose `role` line names it (ptat, ctat_a, ctat_b), in
# the order of their instance names. Returns a dict lsegs csega csegb.
proc ::nabra::sizes_chains {path} {
    if {![file exists $path]} { fail "sizes file missing: $path (make sizing, or give -lseg)" }
    set fh [open $path r]; set data [read $fh]; close $fh
    set len [dict create]; set role [dict create]
    set n 0
    foreach line [split $data \n] {
        incr n
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 4} { fail "$path line $n: expected 4 fields (instance model param value): '$line'" }
        lassign $f inst model p v
        if {![string match -nocase *res_xhigh_po* $model]} continue
        switch -- $p {
            L {
                if {![string is double -strict $v]} { fail "$path: length '$v' of $inst is not a number" }
                dict set len $inst $v
            }
            role {
                if {$v ni {ptat ctat_a ctat_b}} { fail "$path: role '$v' of $inst is not ptat, ctat_a or ctat_b" }
                dict set role $inst $v
            }
        }
    }
    if {[dict size $len] == 0} { fail "$path lists no res_xhigh_po segment length" }
    set out [dict create lsegs {} csega {} csegb {}]
    foreach inst [lsort -dictionary [dict keys $len]] {
        if {![dict exists $role $inst]} { fail "$path: resistor $inst has no role line (ptat, ctat_a or ctat_b)" }
        dict lappend out [dict get {ptat lsegs ctat_a csega ctat_b csegb} [dict get $role $inst]] [dict get $len $inst]
    }
    foreach inst [dict keys $role] {
        if {![dict exists $len $inst]} { fail "$path: resistor $inst has a role and no length" }
    }
    if {![llength [dict get $out lsegs]]} { fail "$path lists no PTAT resistor segment (role ptat)" }
    return $out
}

# the chains from -sizes, or from -lseg L -nseg N1 -nc NC (NC segments of L in each CTAT chain)
proc ::nabra::design_chains {sizes lseg nseg nc} {
    if {$lseg eq ""} { return [sizes_chains $sizes] }
    foreach {n v} [list -lseg $lseg -nseg $nseg -nc $nc] {
        if {![string is double -strict $v]} { fail "option $n needs a number, got '$v'" }
    }
    return [dict create lsegs [lrepeat $nseg $lseg] csega [lrepeat $nc $lseg] csegb [lrepeat $nc $lseg]]
}

proc ::nabra::model_main {argv} {
    set root [file normalize [file join [file dirname [info script]] ..]]
    set opt [dict create -kit sky130A -pdk_root "" -corner tt -lseg "" -nseg 6 -nc 28 \
        -sizes [file join $root build sizing sizes.tsv]]
    if {[llength $argv] % 2} { fail "usage: model.tcl ?-kit K? ?-pdk_root DIR? ?-corner C? ?-sizes FILE? ?-lseg L -nseg N1 -nc NC?" }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { fail "unknown option $k" }
        dict set opt $k $v
    }
    set ch [design_chains [dict get $opt -sizes] [dict get $opt -lseg] [dict get $opt -nseg] [dict get $opt -nc]]
    kit_open -kit [dict get $opt -kit] -pdk_root [dict get $opt -pdk_root] -corner [dict get $opt -corner]
    set_design {*}$ch
    puts [format "I_master of nabra_ptat, corner %s: R_ptat %d segments, CTAT %d + %d segments (lengths %s um)" \
        [dict get $opt -corner] [llength [dict get $ch lsegs]] [llength [dict get $ch csega]] \
        [llength [dict get $ch csegb]] [lsort -unique [concat {*}[dict values $ch]]]]
    puts [format "%6s %10s %10s %9s %9s %9s %8s %8s" T_C kit_nA tc_nA VA_mV Vos_mV dVBE_mV Iptat_nA Ictat_nA]
    foreach T {-40 -20 0 27 50 85 125} {
        set k [solve $T kit]; set t [solve $T tc]
        puts [format "%6g %10.3f %10.3f %9.2f %9.3f %9.3f %8.3f %8.3f" $T [expr {[dict get $k imaster]*1e9}] \
            [expr {[dict get $t imaster]*1e9}] [expr {[dict get $k va]*1e3}] [expr {[dict get $k vos]*1e3}] \
            [expr {[dict get $k dvbe]*1e3}] [expr {[dict get $k iptat]*1e9}] [expr {[dict get $k ictat]*1e9}]]
    }
    puts "(Vos, dVBE, I_ptat = I(Q2), I_ctat = V(A)/R_CA: kit resistor model)"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::nabra::model_main $::argv} msg]} {
        puts stderr "model.tcl: error: $msg"
        exit 1
    }
}

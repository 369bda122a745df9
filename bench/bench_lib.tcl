# Shared procs of the bench runners (bench/run.tcl and the other bench/*.tcl runners).
# Source after lib/nabra.tcl. Namespace bench.
namespace eval bench {}

# Extract one .subckt block (case-insensitive name) from a netlist text; returns {block rest}.
proc bench::split_subckt {text name} {
    set lines [split $text \n]
    set in 0; set block {}; set rest {}; set found 0
    foreach l $lines {
        if {!$in && [regexp -nocase "^\\.subckt\\s+$name\\s" $l]} { set in 1; incr found }
        if {$in} { lappend block $l } else { lappend rest $l }
        if {$in && [regexp -nocase {^\.ends} $l]} { set in 0 }
    }
    if {$found != 1 || $in} { error "netlist has [expr {$in ? "an unterminated" : $found}] .subckt $name block(s), expected one" }
    return [list [join $block \n] [join $rest \n]]
}

# Nodes of the DUT subcircuit block (its ports and every node of its cards; lower case).
proc bench::block_nodes {block} {
    set nodes {}
    set lines [split $block \n]
    foreach w [lrange [regexp -all -inline {\S+} [lindex $lines 0]] 2 end] { dict set nodes [string tolower $w] 1 }
    foreach l [lrange $lines 1 end] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w] || [string match {[*.+]*} [lindex $w 0]]} { continue }
        set pos {}
        foreach x [lrange $w 1 end] { if {[string first = $x] >= 0} break; lappend pos $x }
        switch -- [string tolower [string index [lindex $w 0] 0]] {
            x - m - q { set pos [lrange $pos 0 end-1] }
            default   { set pos [lrange $pos 0 1] }
        }
        foreach n $pos { dict set nodes [string tolower $n] 1 }
    }
    return $nodes
}

# The DUT's instance name in the bench (the card that calls nabra_ptat).
proc bench::dut_instance {tbrest} {
    set found {}
    foreach l [split $tbrest \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] >= 5 && [string match -nocase x* [lindex $w 0]] && [string equal -nocase [lindex $w end] nabra_ptat]} {
            lappend found [string tolower [lindex $w 0]]
        }
    }
    if {[llength $found] != 1} { error "bench netlist calls nabra_ptat [llength $found] times, expected once" }
    return [lindex $found 0]
}

# The start-up devices of the DUT: the MOS whose gate or drain/source is the start-up node X
# (the start-up capacitor's node; docs/conventions.md). Returns a list of ngspice current
# vectors (drain current of the kit's inner BSIM4 device), one per device.
proc bench::startup_currents {block inst} {
    set out {}
    foreach l [lrange [split $block \n] 1 end] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] < 6 || ![string match -nocase x* [lindex $w 0]]} { continue }
        set model [lindex $w 5]
        if {![regexp -nocase {^sky130_fd_pr__[np]fet_} $model]} { continue }
        lassign [lrange $w 1 4] d g s b
        if {[string equal -nocase $g X] || [string equal -nocase $d X] || [string equal -nocase $s X]} {
            lappend out "@m.$inst.[string tolower [lindex $w 0]].m[string tolower $model]\[id\]"
        }
    }
    if {![llength $out]} { error "no start-up device (a MOS on node X) found in the DUT netlist" }
    return $out
}


# The outputs of the block as the benches hold them (docs/conventions.md, "Outputs"): one
# dict per output of spec/pins.tsv (nabra::outputs, in the declared order) with its name (iout,
# isrc<k>, isnk<k>), the bench's ammeter (the voltage source that holds the output: VOUT for
# IOUT, VSRC<k> for ISRC<k>, VSNK<k> for ISNK<k>) and the sign that makes the output's current
# positive: +1 for IOUT and a source (the current it delivers flows into the ammeter's +
# terminal), -1 for a sink (the current it draws leaves the ammeter's + terminal into the block).
proc bench::outputs {} {
    if {![llength [info commands so::declared_ports]]} { source [file join $nabra::root signoff signoff_lib.tcl] }
    set out {}
    foreach n [nabra::outputs [so::declared_ports [file join $nabra::root spec pins.tsv] nabra_ptat]] {
        set am [expr {$n eq "iout" ? "VOUT" : "V[string toupper [string range $n 1 end]]"}]
        lappend out [dict create name $n ammeter $am sign [expr {[string match isnk* $n] ? -1 : 1}]]
    }
    return $out
}

# Fails unless the bench text TBREST (bench::prepare) has the ammeter of every output of OUTS
# (bench::outputs) as a voltage source card: a bench that lost one cannot measure that output.
proc bench::need_ammeters {tbrest outs} {
    foreach o $outs {
        if {![regexp -nocase -line "^[dict get $o ammeter]\\s" $tbrest]} {
            error "the bench has no ammeter [dict get $o ammeter] for output [string toupper [dict get $o name]]"
        }
    }
}

# The lines of a control block's preamble that name the outputs OUTS (bench::outputs) to the
# control files, as ngspice list variables, one element per output in the same order: outs (the
# names), outa (the ammeters), outsg (the signs), outi, outc, outt (the results quantities of the
# output's current, compliance and settling time: nabra::output_quantity).
proc bench::outputs_preamble {outputs} {
    foreach k {outs outa outsg outi outc outt} { set $k {} }
    foreach o $outputs {
        set n [dict get $o name]
        lappend outs $n
        lappend outa [dict get $o ammeter]
        lappend outsg [dict get $o sign]
        lappend outi [nabra::output_quantity $n current]
        lappend outc [nabra::output_quantity $n compliance]
        lappend outt [nabra::output_quantity $n tsettle]
    }
    set t ""
    foreach k {outs outa outsg outi outc outt} { append t "set $k = ( [join [set $k] { }] )\n" }
    return $t
}

# Reads the xschem bench netlist TB and the DUT netlist of VIEW (sch: the schematic's block,
# pex: the extracted netlist with the subcircuits it calls), holds the DUT's subcircuit line to
# the declared port order (spec/pins.tsv) and every DUT node the bench names (v(x1.N)) to the
# DUT's nodes, and for resmodel tc renames the resistor models to the tc copy written into OUT.
# Returns a dict: dutblock, dutall (the text to put in the deck), tbrest (the bench without the
# DUT, .end and .GLOBAL GND), inst (the DUT instance), tcinc (an .include line or "").
proc bench::prepare {view tb dut resmodel out kit} {
    set tbtext [nabra::slurp [nabra::need_file $tb "bench netlist"]]
    lassign [split_subckt $tbtext nabra_ptat] schblock tbrest
    if {$view eq "sch"} {
        set duttext [nabra::slurp [nabra::need_file $dut "schematic netlist"]]
    } else {
        set duttext [nabra::slurp [nabra::need_file $dut "extracted netlist"]]
    }
    set dutblock [lindex [split_subckt $duttext nabra_ptat] 0]
    source [file join $nabra::root signoff signoff_lib.tcl]
    set ports [so::declared_ports [file join $nabra::root spec pins.tsv] nabra_ptat]
    set want ".subckt nabra_ptat [join $ports { }]"
    if {[string tolower [regexp -all -inline {\S+} [lindex [split $dutblock \n] 0]]] ne [string tolower [regexp -all -inline {\S+} $want]]} {
        error "DUT subcircuit line is not '$want': [lindex [split $dutblock \n] 0]"
    }
    # The DUT of an extracted netlist may call further subcircuits defined in the same file.
    if {$view eq "sch"} {
        set dutall $dutblock
    } else {
        set dutall $duttext
        regsub -all -line {^\.end\s*$} $dutall {} dutall
    }
    # Every DUT node the bench names (.nodeset v(x1.N)) must be a node of the DUT netlist: an
    # extracted netlist that renamed or lost a net would otherwise drop the nodeset silently.
    set inst [dut_instance $tbrest]
    set dutnodes [block_nodes $dutblock]
    foreach {all n} [regexp -all -inline -nocase "v\\(${inst}\\.(\[^)\\s\]+)\\)" $tbrest] {
        if {![dict exists $dutnodes [string tolower $n]]} {
            error "the bench names node $inst.$n, which the $view netlist of the DUT does not have"
        }
    }
    set tcinc ""
    if {$resmodel eq "tc"} {
        set n [regsub -all {sky130_fd_pr__res_xhigh_po} $dutall {nabra_tc_res_xhigh_po} dutall]
        if {$n == 0} { error "resmodel tc: no res_xhigh_po instance found in the DUT netlist" }
        set tcf [file join $out res_xhigh_po_tc.spice]
        if {[catch {exec tclsh [file join $nabra::root bench tcmodel.tcl] $tcf $kit} msg]} { error "tc model: $msg" }
        set tcinc ".include [file normalize $tcf]\n"
    }
    regsub -all -line {^\.end\s*$} $tbrest {} tbrest
    regsub -all -line {^\.GLOBAL GND\s*$} $tbrest {} tbrest
    return [dict create dutblock $dutblock dutall $dutall tbrest $tbrest inst $inst tcinc $tcinc]
}

# The model library of a deck: LIB 'slice' (the slice of SECTION that bench/slice.tcl writes to
# build/models/SECTION.lib.spice, 'make slices'), 'full' (the kit's combined library) or the path
# of a slice file. Returns {libline file}. A missing slice is an error, never a fall-back to the
# full library; so is a slice written from another kit.
proc bench::library {lib section kit} {
    switch -- $lib {
        full  { set f [nabra::need_file [file join [nabra::kit_dir $kit] libs.tech combined sky130.lib.spice] "kit model library"] }
        slice { set f [nabra::need_file [file join $nabra::root build models $section.lib.spice] "model slice of section $section (make slices)"] }
        default { set f [nabra::need_file $lib "model slice"] }
    }
    set f [file normalize $f]
    if {$lib ne "full"} {
        set h [open $f r]; set first [gets $h]; close $h
        if {![string match "* Slice of ${kit}'s combined model library*" $first]} {
            error "$f is not a model slice of kit $kit (first line: '$first')"
        }
    }
    return [list ".lib $f $section" $f]
}

# Fails unless the slice file SLICE defines every kit subcircuit or model (sky130_fd_pr__...)
# that TEXT (the deck's DUT and bench) calls, naming the ones it lacks: a device added to the
# block must be added to the slice (bench/slice.tcl), not found missing by ngspice.
proc bench::slice_covers {slice text} {
    set have {}
    foreach {m n} [regexp -all -inline -nocase -line {^\.(?:subckt|model)\s+(sky130_fd_pr__\S+)} [nabra::slurp $slice]] {
        dict set have [string tolower $n] 1
    }
    set lack {}
    regsub -all -line {^\s*\*.*$} $text {} text
    foreach n [regexp -all -inline -nocase {\msky130_fd_pr__[A-Za-z0-9_]+} $text] {
        if {![dict exists $have [string tolower $n]]} { lappend lack [string tolower $n] }
    }
    if {[llength $lack]} {
        error "the model slice $slice lacks [join [lsort -unique $lack] {, }] that the deck calls (bench/slice.tcl holds the block's devices)"
    }
}

# The benches' power-ups are transients with uic, which in ngspice start a node that has a
# .nodeset at the nodeset's value, not at 0 V. Returns an .ic line holding every node that a
# .nodeset of TEXT names at 0 V (an .ic overrides the nodeset as the initial condition of a uic
# transient; an 'op' does not use it), so that every power-up starts with all nodes at 0 V; ""
# when TEXT has no nodeset.
proc bench::zero_ics {text} {
    set nodes {}
    foreach l [split $text \n] {
        if {![regexp -nocase {^\.nodeset\s} $l]} { continue }
        foreach {all n} [regexp -all -inline -nocase {v\(([^)\s]+)\)} $l] { lappend nodes $n }
    }
    if {![llength $nodes]} { return "" }
    set out "* every node a nodeset names starts a uic power-up at 0 V (bench::zero_ics)\n.ic"
    foreach n [lsort -unique $nodes] { append out " v($n)=0" }
    return "$out\n"
}

# Writes OUT/deck.spice (title, the model library line LIBLINE, HEAD: includes and params, the
# DUT, the bench, and a .control block of PRE and CTL), OUT/.spiceinit (the kit's spinit, one
# thread), runs ngspice in OUT (standard output to ngspice.log, messages to ngspice.err), fails
# on a failed or timed-out run and on a dropped nodeset or initial condition. Returns the
# RESULT lines as a list of {bench quantity temp vdd value} (value 'nan' unless a number or inf);
# a line starting RESULT that does not parse is an error.
proc bench::run_deck {out title libline head p pre ctl timeout kit} {
    set kd [nabra::kit_dir $kit]
    set spinit [nabra::need_file [file join $kd libs.tech combined spinit] "kit spinit"]
    file mkdir $out
    set deck "* $title\n$libline\n[dict get $p tcinc]$head"
    append deck "* ---- DUT\n[dict get $p dutall]\n* ---- bench stimulus (xschem)\n[dict get $p tbrest]\n"
    append deck [zero_ics [dict get $p tbrest]]
    append deck ".control\n$pre$ctl\nquit\n.endc\n.end\n"
    nabra::spit [file join $out deck.spice] $deck
    nabra::spit [file join $out .spiceinit] "[nabra::slurp $spinit]\nset num_threads=1\n"
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]
    cd $out
    set status [catch {exec timeout $timeout ngspice -b deck.spice > ngspice.log 2> ngspice.err} msg]
    cd $here
    set logtext [nabra::slurp [file join $out ngspice.log]]
    set errtext [nabra::slurp [file join $out ngspice.err]]
    if {$status} { error "ngspice failed or timed out ($msg); see [file join $out ngspice.log] and ngspice.err" }
    foreach l [split "$logtext\n$errtext" \n] {
        if {[regexp -nocase {nodeset on non-existent node|\mic on non-existent node|(nodeset|\.ic)\M.*\mignored} $l]} {
            error "ngspice dropped a start-up condition: '[string trim $l]'; see [file join $out ngspice.log] and ngspice.err"
        }
    }
    set rows {}
    foreach l [split $logtext \n] {
        if {![regexp {^RESULT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $l -> b q t v val]} {
            if {[string match RESULT* $l]} { error "unparsed result line: $l" }
            continue
        }
        if {![string is double -strict $val] && $val ne "inf"} { set val nan }
        lappend rows [list $b $q $t $v $val]
    }
    return $rows
}

# The DC bench's master current (dc/imaster) at each of TEMPS and supply VDD, read from FILE
# (the DC bench's results.tsv of the same view, corner and resistor model): one value per
# temperature, in order; with QTY, the DC bench's current of another output (dc/isrc1 ...,
# nabra::output_quantity). WHO, when given as {view corner resmodel}, must be the file's. A
# missing file, or a value missing, given twice, not a number or not positive at one of them, is
# an error. Shared by every bench that holds itself to the DC bench (ramps, Monte Carlo, loop
# gain, re-arm).
proc bench::dc_refs {file temps vdd {who {}} {qty imaster}} {
    set text [nabra::slurp [nabra::need_file $file "DC results for the reference current"]]
    set out {}
    foreach t $temps {
        set found {}
        foreach l [split $text \n] {
            lassign [split $l \t] v c r b q tt vv val
            if {[llength $who] && [list $v $c $r] ne $who} { continue }
            if {$b eq "dc" && $q eq $qty && [string is double -strict $tt] && $tt == $t &&
                [string is double -strict $vv] && abs($vv - $vdd) < 1e-9} { lappend found $val }
        }
        if {[llength $found] != 1 || ![string is double -strict [lindex $found 0]] || [lindex $found 0] <= 0} {
            error "no usable DC reference current[expr {$qty ne "imaster" ? " (dc/$qty)" : ""}][expr {[llength $who] ? " of $who" : ""}] at $t C, $vdd V in $file ([llength $found] found)"
        }
        lappend out [lindex $found 0]
    }
    return $out
}

# Writes OUT/results.tsv from ROWS ({bench quantity temp vdd value}), prefixed with view,
# corner and resistor model; fails unless there are exactly EXPECT rows.
proc bench::write_results {out view corner resmodel rows expect} {
    if {[llength $rows] != $expect} {
        error "expected $expect results, ngspice printed [llength $rows]; see [file join $out ngspice.log]"
    }
    set lines {}
    foreach r $rows { lappend lines [join [concat [list $view $corner $resmodel] $r] \t] }
    nabra::spit [file join $out results.tsv] "[join $lines \n]\n"
}

# A netlist block with its continuation lines ('+ ...') joined to their cards, one card a line.
proc bench::join_cards {block} {
    set out {}
    foreach l [split $block \n] {
        if {[regexp {^\+(.*)$} $l -> rest] && [llength $out]} {
            lset out end "[lindex $out end] [string trim $rest]"
        } else {
            lappend out $l
        }
    }
    return [join $out \n]
}

# The loop-gain break of the PTAT regulation loop (bench/loopgain.tcl). The gain stage is found
# by connection in the DUT block of either view: the NMOS (a kit nfet) whose gate is E and whose
# drain is O (an extracted netlist may name the drain the source: either diffusion terminal on
# O counts), and every capacitor between E and O (the Miller capacitor, a kit MiM device, and in
# an extracted netlist the parasitic capacitance between the two nets). The NMOS must be found
# exactly once. SIDE O splits node O: the gain stage's output terminals (the NMOS's O terminal
# and the capacitors' O terminals) move to a new node, the driving side x; the rest of O (the
# gates of the PMOS legs, the diode-connected PMOS, the start-up sense) stays O, the load side y.
# SIDE E splits node E: the gain stage's input terminals (the NMOS's gate and the capacitors' E
# terminals) move to the new node, the load side y; the OTA's output stays E, the driving side x.
# Inside the block, a voltage source Vlginj (plus terminal on y) joins x to y and a current
# source Ilginj injects into y, both 0 at DC and 0 in AC until the bench sets one of them to 1:
# ideal sources in the bench's copy of the DUT, never in the block itself.
# Returns a dict: block (the rewritten block), x, y (node names in the block), gain (the NMOS's
# instance name), caps (the capacitors moved).
proc bench::loop_break {block side} {
    if {$side ni {O E}} { error "loop break side must be O or E, not '$side'" }
    set new LGBREAK
    set lines [split [join_cards $block] \n]
    if {[dict exists [block_nodes $block] [string tolower $new]]} { error "the DUT already has a node $new" }
    set gains {}
    set caps {}
    set out {}
    foreach l $lines {
        set w [regexp -all -inline {\S+} $l]
        set first [string tolower [string index [lindex $w 0] 0]]
        if {$first eq "x" && [llength $w] >= 6 && [regexp -nocase {^sky130_fd_pr__nfet_} [lindex $w 5]]
            && [string equal -nocase [lindex $w 2] E]} {
            set k [lsearch -nocase -exact [lrange $w 1 3] O]
            if {$k == 0 || $k == 2} {
                lappend gains [lindex $w 0]
                if {$side eq "O"} { lset w [expr {$k + 1}] $new } else { lset w 2 $new }
                set l [join $w " "]
            }
        } elseif {($first eq "x" && [llength $w] >= 4 && [regexp -nocase {^sky130_fd_pr__cap_} [lindex $w 3]]) ||
                  ($first eq "c" && [llength $w] >= 4)} {
            set a [string toupper [lindex $w 1]]; set b [string toupper [lindex $w 2]]
            if {($a eq "E" && $b eq "O") || ($a eq "O" && $b eq "E")} {
                lappend caps [lindex $w 0]
                lset w [expr {$a eq $side ? 1 : 2}] $new
                set l [join $w " "]
            }
        }
        lappend out $l
    }
    if {[llength $gains] != 1} {
        error "the gain-stage NMOS (a kit nfet with gate E and drain O) is found [llength $gains] times in the DUT[expr {[llength $gains] ? " ([join $gains {, }])" : ""}], expected once"
    }
    if {$side eq "O"} { set x $new; set y O } else { set x E; set y $new }
    set end [lsearch -regexp $out {^\.[eE][nN][dD][sS]}]
    set out [linsert $out $end "Vlginj $y $x dc 0 ac 0" "Ilginj 0 $y dc 0 ac 0"]
    return [dict create block [join $out \n] x $x y $y gain [lindex $gains 0] caps $caps]
}

# Complex numbers as {re im}.
proc bench::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    return [list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]]
}
proc bench::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    if {$d == 0} { error "division by a complex zero" }
    return [list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]]
}
proc bench::cadd {a b} { return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]] }
proc bench::cneg {a} { return [list [expr {-[lindex $a 0]}] [expr {-[lindex $a 1]}]] }

# Reads one wrdata file of the loop-gain bench (frequency, then v(x), v(y) and the current of
# Vlginj, each as real and imaginary columns). Returns a list of {f vx vy iv}, complex values.
proc bench::read_injection {file} {
    set rows {}
    foreach l [split [nabra::slurp [nabra::need_file $file "loop-gain injection data"]] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {![llength $w] || ![string is double -strict [lindex $w 0]]} { continue }
        if {[llength $w] != 7} { error "$file: want 7 columns (frequency and three complex values): '$l'" }
        foreach x $w { if {![string is double -strict $x]} { error "$file: not a number '$x' in '$l'" } }
        lassign $w f a b c d e g
        lappend rows [list $f [list $a $b] [list $c $d] [list $e $g]]
    }
    if {[llength $rows] < 2} { error "$file: fewer than two frequencies" }
    return $rows
}

# Middlebrook's double injection at one break point (docs/decisions.md says why it holds for this
# loop). VROWS: the run with the series voltage source at 1 (v(y) = v(x) + 1); IROWS: the run with
# the current source at 1 into y. Tv = -v(x)/v(y); the current from x to y through the source is
# ix = -i(Vlginj), the current into y's side iy = ix + 1, Ti = -ix/iy; the loop gain
# T = (Tv Ti - 1)/(Tv + Ti + 2), positive at DC for a negative feedback loop.
# Returns a list of {f T} with T complex.
proc bench::middlebrook {vrows irows} {
    if {[llength $vrows] != [llength $irows]} { error "the two injection runs have [llength $vrows] and [llength $irows] frequencies" }
    set out {}
    foreach rv $vrows ri $irows {
        lassign $rv f vx vy
        lassign $ri fi - - iv
        if {abs($f - $fi) > 1e-9 * abs($f)} { error "the two injection runs differ in frequency ($f, $fi)" }
        set tv [cneg [cdiv $vx $vy]]
        set ix [cneg $iv]
        set iy [cadd $ix {1 0}]
        set ti [cneg [cdiv $ix $iy]]
        set t [cdiv [cadd [cmul $tv $ti] {-1 0}] [cadd [cadd $tv $ti] {2 0}]]
        lappend out [list $f $t]
    }
    return $out
}

# Margins of a loop gain sampled at rising frequencies (a list of {f T}, T complex, T positive at
# DC for negative feedback). Magnitude in dB and phase in degrees, the phase unwrapped from the
# lowest frequency; crossings interpolated linearly in log frequency. Returns a dict:
#   t0_db: |T| at the lowest frequency, in dB (the DC loop gain: the phase there must be within
#     DCPHASE degrees of 0, else the sweep does not reach DC or T is not positive there: error)
#   fu, pm: the unity-gain frequency and the phase margin 180 + phase there (deg); with several
#     unity-gain crossings the least margin and its frequency. No crossing: error (a loop that
#     never has a gain of 1 does not regulate; the margin is undefined, never a pass).
#   f180, gm: where T is real and negative (the phase crosses an odd multiple of -180 deg),
#     gm = -|T| in dB there; with several, the least (a crossing below fu gives a negative
#     margin). No crossing in the sweep: gm = Inf when |T| at the top of the sweep is at most
#     FLOORDB dB (no frequency of the sweep puts the loop at -180 deg, and the loop gain has
#     fallen below FLOORDB, 30 dB past the gain-margin target, by its end), f180 = Inf;
#     otherwise error (undecided: the sweep ends before the loop gain has fallen far enough).
#   note: text naming how gm was decided.
proc bench::loop_margins {rows {dcphase 5.0} {floordb -40.0}} {
    if {[llength $rows] < 2} { error "loop gain: fewer than two frequencies" }
    set pi [expr {acos(-1)}]
    set pts {}
    set prev {}
    foreach r $rows {
        lassign $r f t
        lassign $t re im
        set m [expr {hypot($re, $im)}]
        if {$m == 0 || $f <= 0} { error "loop gain: zero magnitude or frequency at $f Hz" }
        if {$prev ne "" && $f <= [lindex $prev 0]} { error "loop gain: frequencies not rising at $f Hz" }
        set ph [expr {atan2($im, $re) * 180.0 / $pi}]
        if {$prev ne ""} {
            set p0 [lindex $prev 2]
            set ph [expr {$ph + 360.0 * round(($p0 - $ph) / 360.0)}]
        }
        set prev [list $f [expr {20.0 * log10($m)}] $ph]
        lappend pts $prev
    }
    lassign [lindex $pts 0] f0 t0 ph0
    if {abs($ph0) > $dcphase} {
        error "loop gain: phase [format %.2f $ph0] deg at the lowest frequency ([format %g $f0] Hz), not within [format %g $dcphase] deg of 0: the sweep does not start at DC, or the loop is not a negative feedback loop there (T not positive)"
    }
    set pms {}; set gms {}
    for {set i 1} {$i < [llength $pts]} {incr i} {
        lassign [lindex $pts [expr {$i-1}]] fa da pa
        lassign [lindex $pts $i] fb db pb
        set la [expr {log10($fa)}]; set lb [expr {log10($fb)}]
        # unity gain: the magnitude crosses 0 dB (a point exactly at 0 dB counts once)
        if {($da >= 0 && $db < 0) || ($da < 0 && $db >= 0)} {
            set a [expr {$da / ($da - $db)}]
            set fx [expr {10 ** ($la + $a * ($lb - $la))}]
            set px [expr {$pa + $a * ($pb - $pa)}]
            lappend pms [list [expr {180.0 + $px}] $fx]
        }
        # T real and negative: the phase crosses -180 + 360 k
        set ka [expr {floor(($pa + 180.0) / 360.0)}]
        set kb [expr {floor(($pb + 180.0) / 360.0)}]
        if {$ka != $kb} {
            set target [expr {360.0 * max($ka, $kb) - 180.0}]
            set a [expr {($target - $pa) / ($pb - $pa)}]
            set fx [expr {10 ** ($la + $a * ($lb - $la))}]
            set dx [expr {$da + $a * ($db - $da)}]
            lappend gms [list [expr {-$dx}] $fx]
        }
    }
    if {![llength $pms]} {
        error "loop gain: |T| never crosses 1 in the sweep ([format %.2f $t0] dB at [format %g $f0] Hz): no unity-gain frequency, the phase margin is undefined"
    }
    set pmw [lindex [lsort -real -index 0 $pms] 0]
    set r [dict create t0_db $t0 pm [lindex $pmw 0] fu [lindex $pmw 1] ncross [llength $pms]]
    lassign [lindex $pts end] fe de pe
    if {[llength $gms]} {
        set gmw [lindex [lsort -real -index 0 $gms] 0]
        dict set r gm [lindex $gmw 0]
        dict set r f180 [lindex $gmw 1]
        dict set r note "gain margin at the phase crossing of -180 deg"
    } elseif {$de <= $floordb} {
        dict set r gm Inf
        dict set r f180 Inf
        dict set r note "gain margin inf: the phase never reaches -180 deg up to [format %g $fe] Hz (reaches [format %.2f $pe] deg), where |T| is [format %.1f $de] dB"
    } else {
        error "loop gain: the phase never reaches -180 deg up to [format %g $fe] Hz and |T| there is [format %.1f $de] dB, above [format %g $floordb] dB: the gain margin is undecided"
    }
    return $r
}

# The measurement file of the loop-gain bench (bench/loopgain.control) for the DUT instance INST
# and the break BR (bench::loop_break): its placeholders replaced by full node names.
proc bench::loopgain_control {inst br} {
    return [string map [list @X@ $inst.[string tolower [dict get $br x]] @Y@ $inst.[string tolower [dict get $br y]] \
        @INST@ $inst] [nabra::slurp [file join $nabra::root bench loopgain.control]]]
}

# One point (temperature T, supply V) of a loop-gain run in folder OUT: the operating point's
# master current (the RESULT rows of bench::run_deck) must be within BAND % of IREF (the DC
# bench's settled value), else an error; the loop gain from the two injection files
# (bench::middlebrook), written to OUT/lg_T_<T>_<V>.tsv, and its margins (bench::loop_margins).
# Returns {rows message}: rows {bench quantity temp vdd value} of phase_margin (deg), gain_margin
# (dB or inf), unity_gain_freq (Hz) and dc_loop_gain (dB).
proc bench::loopgain_measure {out rows t v iref band} {
    set im ""
    foreach r $rows {
        lassign $r b q rt rv val
        if {$b eq "loopgain" && $q eq "imaster" && $rt == $t && abs($rv - $v) < 1e-6} { set im $val }
    }
    if {![string is double -strict $im]} { error "no operating-point master current printed at $t C, $v V" }
    set dev [expr {100.0 * ($im - $iref) / $iref}]
    if {abs($dev) > $band} {
        error "operating point at $t C, $v V: master current $im A is [format %+.3g $dev] % from the DC bench's $iref A (band $band %): not the running state"
    }
    set tl [middlebrook [read_injection [file join $out lg_v_${t}_$v.dat]] [read_injection [file join $out lg_i_${t}_$v.dat]]]
    set tab "# frequency (Hz)\t|T| (dB)\tphase (deg, unwrapped)\n"
    set ph0 ""
    foreach ft $tl {
        lassign $ft f c
        set ph [expr {atan2([lindex $c 1], [lindex $c 0]) * 180.0 / acos(-1)}]
        if {$ph0 ne ""} { set ph [expr {$ph + 360.0 * round(($ph0 - $ph) / 360.0)}] }
        set ph0 $ph
        append tab [format "%.6g\t%.4f\t%.3f\n" $f [expr {20 * log10(hypot([lindex $c 0], [lindex $c 1]))}] $ph]
    }
    nabra::spit [file join $out lg_T_${t}_$v.tsv] $tab
    if {[catch {loop_margins $tl} m]} { error "$t C, $v V: $m" }
    set gm [expr {[dict get $m gm] == Inf ? "inf" : [format %.6g [dict get $m gm]]}]
    set msg [format "%s C %s V: imaster %.5g A (%+.3f %% from DC), T0 %.2f dB, fu %.4g Hz, PM %.2f deg, GM %s dB (%s)" \
        $t $v $im $dev [dict get $m t0_db] [dict get $m fu] [dict get $m pm] $gm [dict get $m note]]
    return [list [list [list loopgain phase_margin $t $v [format %.6g [dict get $m pm]]] \
                       [list loopgain gain_margin $t $v $gm] \
                       [list loopgain unity_gain_freq $t $v [format %.6g [dict get $m fu]]] \
                       [list loopgain dc_loop_gain $t $v [format %.6g [dict get $m t0_db]]]] $msg]
}

# CPU time (s, user + system) of the child processes this process has waited for so far, from
# /proc/self/stat (cutime, cstime): the difference across a run_deck is the CPU time of its
# ngspice run.
proc bench::children_cpu {} {
    set s [nabra::slurp /proc/self/stat]
    set f [regexp -all -inline {\S+} [string range $s [expr {[string last ")" $s] + 1}] end]]
    # fields after the command name start at field 3 (state); cutime and cstime are fields 16, 17
    set ticks [exec getconf CLK_TCK]
    return [expr {([lindex $f 13] + [lindex $f 14]) / double($ticks)}]
}

#!/usr/bin/env tclsh
# Every worst figure the specification check reports, re-simulated independently: for each view
# (sch, pex) the verdict lines of build/check/table.tsv name the worst points (least and greatest
# master current, worst line sensitivity, quiescent current, settling time and compliance; the
# stretch spread names the same points as the master current; the rows over every output,
# line sensitivity, settling time and compliance, name the worst output too, and this test
# measures that output: its own current, its own settling against its own DC current, its own
# voltage swept over the compliance window with the other eight held at 0.9 V, which also shows
# how little the other outputs move meanwhile); this test writes its own decks
# (not bench/run.tcl's, and none of the bench's measurement files) at each named corner,
# temperature, supply, resistor model and view, reads ngspice's raw data (ascii raw files and
# wrdata), computes the figures in Tcl and holds the table's figures against them in one proc,
# compare. Shared with the bench: the DUT netlists, the kit's library (its slice per corner,
# bench/slice.tcl, which tests/test_slice.tcl holds equal to the full library), the loop-node
# nodeset values (read from the bench netlist) and the tc resistor model of bench/tcmodel.tcl
# (which its own test holds against the kit's declared polynomial). One ngspice run per view,
# corner and resistor model needed, one thread each; an op is used only when its solution is
# physical (unphysical), else the point is reached by a transient route in a second run, a
# power-up from 0 V as the benches start.
# Tolerances catch a factor of 2, a swapped edge (another corner or supply end named) and min
# for max (see compare). Planted copies of the table under build/tests/independent/planted/
# must be rejected by the same proc, without new simulations. The check's least and greatest
# are also held against a scan of build/sim/<view>/results.tsv written here (scan_results).
# The design target startup_current is held the same way at the end of the file. Not compared
# here: the mismatch rows of the specification (output-to-output at 20 nA) and the design target
# master_mismatch, both from the Monte Carlo bench; tests/test_mc.tcl recomputes their figures
# from the printed per-sample currents and holds the tree's against an estimate from the device
# notes' mismatch coefficients.
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
source [file join $harness::root signoff check_lib.tcl]
source [file join $harness::root signoff signoff_lib.tcl]
set R $harness::root
set W [file join $R build tests independent]
file delete -force $W
file mkdir $W
set t_start [clock seconds]

set VMIN [nabra::corners supply_min]
set VMAX [nabra::corners supply_max]
set VQ [nabra::corners supply_quiescent]
set CLOW [nabra::corners compliance_low]
set CMARGIN [nabra::corners compliance_rail_margin]
set BAND [expr {1.0 - [nabra::corners settle_fraction]/100.0}]
set RAMPS [dict create ramp1u [nabra::corners ramp_fast -si] ramp1m [nabra::corners ramp_slow -si]]
set VIEWS {sch pex}
set PROCS [nabra::corners process]
# table unit per row item; SI value times this factor gives the table's figure
set UNIT {nA 1e9 %/V 1.0 us 1e6 % 1.0}
# The block's ports in their declared order (spec/pins.tsv) and its outputs (every port but VDD
# and VSS, lower case: iout, isrc1..4, isnk1..4). This test's decks hold each output with a
# voltage source of its own: vload for IOUT, vo_<name> for a tree output; a sink is an output
# whose current enters the block at its pin (ISNK<k>).
set PORTS [so::declared_ports [file join $R spec pins.tsv] nabra_ptat]
set OUTS {}
foreach p $PORTS { if {[string toupper $p] ni {VDD VSS}} { lappend OUTS [string tolower $p] } }
# The deck's node of each port and the voltage source that holds each output.
proc port_node {p} {
    switch -- [string toupper $p] { VDD { return s } VSS { return 0 } IOUT { return o } }
    return [string tolower $p]
}
proc out_source {o} { return [expr {$o eq "iout" ? "vload" : "vo_$o"}] }
# The current an output delivers (IOUT, a source) or draws (a sink), positive, from the current
# through its source (ngspice's i(v...): into the source's + terminal): a sink's current leaves
# the source's + terminal into the block.
proc out_sign {o} { return [expr {[string match isnk* $o] ? -1.0 : 1.0}] }
# The DUT instance and the output sources of a deck (every output held at 0.9 V).
proc dut_cards {} {
    set x "Xdut"
    foreach p $::PORTS { append x " [port_node $p]" }
    set t "$x nabra_ptat\n"
    foreach o $::OUTS { append t "[out_source $o] [port_node [string toupper $o]] 0 dc 0.9\n" }
    return $t
}

# ==== the worst points of the table ==============================================================

# A point as the check writes it: rm:corner/TC/VV, rm:bench:corner/TC/VV or rm:corner/TC, with
# the output before the corner in the rows over every output (rm:iout:corner/TC/VV,
# rm:bench:isnk3:corner/TC/VV, rm:isrc1:corner/TC).
# Returns a dict rm bench out corner temp vdd ("" for a part not given).
proc parse_point {s} {
    if {![regexp {^(kit|tc):(?:(dc|ramp1u|ramp1m):)?(?:(iout|isrc[0-9]+|isnk[0-9]+):)?([a-z0-9]+)/(-?[0-9.]+)C(?:/([0-9.]+)V)?$} $s -> rm bench out corner temp vdd]} {
        error "worst point '$s' is not rm:corner/TC/VV, rm:bench:corner/TC/VV or rm:corner/TC (with an output before the corner)"
    }
    if {$out ne "" && $out ni $::OUTS} { error "worst point '$s' names output $out, not one of the block's ($::OUTS)" }
    return [dict create rm $rm bench $bench out $out corner $corner temp $temp vdd $vdd]
}
proc same_point {a b} {
    foreach k {rm bench out corner} { if {[dict get $a $k] ne [dict get $b $k]} { return 0 } }
    foreach k {temp vdd} {
        set x [dict get $a $k]; set y [dict get $b $k]
        if {($x eq "") != ($y eq "")} { return 0 }
        if {$x ne "" && abs($x - $y) > 1e-6} { return 0 }
    }
    return 1
}
proc point_label {p} {
    set l "[dict get $p rm]:"
    if {[dict get $p bench] ne ""} { append l "[dict get $p bench]:" }
    if {[dict get $p out] ne ""} { append l "[dict get $p out]:" }
    append l "[dict get $p corner]/[format %g [dict get $p temp]]C"
    if {[dict get $p vdd] ne ""} { append l "/[format %g [dict get $p vdd]]V" }
    return $l
}

# The items of the table's verdict lines (resistor model 'all') of one view: a dict
#   item -> {point figure unit}
# items: "master_current least", "master_current greatest", the same for stretch_spread,
# line_sensitivity, quiescent_current, settle_time, compliance. A missing verdict line, a figure
# that is not a number or a point of the wrong shape is an error (the comparison cannot run).
proc worst_items {lines view} {
    set shape {line_sensitivity {bench 0 vdd 0 out 1} quiescent_current {bench 1 vdd 1 out 0}
               settle_time {bench 1 vdd 1 out 1} compliance {bench 0 vdd 1 out 1}}
    set out {}
    foreach row {master_current stretch_spread line_sensitivity quiescent_current settle_time compliance} {
        set found {}
        foreach l $lines {
            if {[dict get $l row] eq $row && [dict get $l view] eq $view && [dict get $l resmodel] eq "all"} { lappend found $l }
        }
        if {[llength $found] != 1} { error "table: [llength $found] verdict lines of $row for view $view, want 1" }
        set l [lindex $found 0]
        set worst [dict get $l worst]; set fig [dict get $l figure]; set unit [dict get $l unit]
        set want [dict get {master_current nA stretch_spread nA line_sensitivity %/V quiescent_current nA settle_time us compliance %} $row]
        if {$unit ne $want} { error "table: $row $view: unit '$unit', want '$want'" }
        if {$row in {master_current stretch_spread}} {
            if {![regexp {^least (\S+); greatest (\S+)$} $worst -> pl pg] ||
                ![regexp {^([-+0-9.eE]+)\.\.([-+0-9.eE]+)$} $fig -> fl fg] ||
                ![check::is_num $fl] || ![check::is_num $fg]} {
                error "table: $row $view: cannot read worst '$worst' figure '$fig'"
            }
            foreach which {least greatest} p [list $pl $pg] f [list $fl $fg] {
                set pt [parse_point $p]
                if {[dict get $pt bench] ne "" || [dict get $pt out] ne "" || [dict get $pt vdd] eq ""} { error "table: $row $view: point '$p' is not rm:corner/TC/VV" }
                dict set out "$row $which" [list $pt $f $unit]
            }
        } else {
            if {![check::is_num $fig]} { error "table: $row $view: figure '$fig' is not a number" }
            set pt [parse_point $worst]
            foreach {k want} [dict get $shape $row] {
                if {([dict get $pt $k] ne "") != $want} { error "table: $row $view: point '$worst' has the wrong shape" }
            }
            dict set out $row [list $pt $fig $unit]
        }
    }
    return $out
}

# ==== the comparison ===============================================================================

# compare LINES INDEP MODE: each worst figure of the table's verdict lines (LINES, as
# check::read_table returns them) against the independent value at the same point.
# INDEP: dict view -> item -> {points value}: the point(s) (labels) of the independent value and
# its value in the table's unit.
# A table item passes only if it names the independent point (one of them, when the scan found
# ties) and its figure is within the tolerance:
#   MODE sim  (an independent simulation): master current and stretch spread 1 %, line
#             sensitivity 2 %, quiescent current 2 %, settling 10 %, compliance 10 %; all
#             relative to the independent value, none absolute;
#   MODE scan (the independent min/max of the results): equal at the table's printed digits
#             (half a unit of the fifth significant digit, the check's %.5g).
# Returns a list of {view item ok message}, one per item of the table, views of INDEP.
proc compare {lines indep mode} {
    set out {}
    dict for {view items} $indep {
        dict for {item t} [worst_items $lines $view] {
            lassign $t pt fig unit
            set row [lindex $item 0]
            if {![dict exists $items $item]} { lappend out [list $view $item 0 "no independent value"]; continue }
            lassign [dict get $items $item] points val
            set named 0
            foreach p $points { if {[same_point $pt [parse_point $p]]} { set named 1 } }
            set tl [point_label $pt]
            if {![check::is_num $val] && ![string is double -strict $val]} {
                lappend out [list $view $item 0 "independent value '$val' is not a number"]; continue
            }
            lassign [tolerance $row $val $mode] tol tdesc
            set msg "table $fig $unit at $tl; independent [format %.6g $val] $unit at [join $points { or }] (tolerance $tdesc)"
            if {!$named} {
                lappend out [list $view $item 0 "REJECTED: the table names another point; $msg"]
            } elseif {!($val > -Inf && $val < Inf) || !($fig > -Inf && $fig < Inf)} {
                # an infinite value (a settling that never ends) has no tolerance: a relative
                # tolerance of inf would accept any figure
                if {$val == $fig} {
                    lappend out [list $view $item 1 "agrees (both infinite): $msg"]
                } else {
                    lappend out [list $view $item 0 "REJECTED: one of the two is infinite; $msg"]
                }
            } elseif {!(abs($fig - $val) <= $tol)} {
                lappend out [list $view $item 0 "REJECTED: figure off by [format %.3g [expr {abs($fig - $val)}]] $unit; $msg"]
            } else {
                lappend out [list $view $item 1 "agrees: $msg"]
            }
        }
    }
    return $out
}

# The tolerance of compare: {tol description}, tol in the table's unit (see compare).
proc tolerance {row val mode} {
    if {$mode eq "scan"} {
        return [list [expr {$val == 0 ? 0.0 : 0.5 * pow(10, floor(log10(abs($val))) - 4) * 1.000001}] "printed digits"]
    }
    if {$mode ne "sim"} { error "compare: mode '$mode' is not sim or scan" }
    switch -- $row {
        master_current - stretch_spread { return [list [expr {0.01 * abs($val)}] "1 %"] }
        line_sensitivity { return [list [expr {0.02 * abs($val)}] "2 %"] }
        quiescent_current { return [list [expr {0.02 * abs($val)}] "2 %"] }
        settle_time { return [list [expr {0.1 * abs($val)}] "10 %"] }
        compliance { return [list [expr {0.1 * abs($val)}] "10 %"] }
    }
    error "compare: no tolerance for $row"
}

# ==== the independent scan of the results ========================================================

# scan_results FILE VIEW: a min/max over the records of one results file, written here (not the
# check's procs). Returns a dict item -> {points value} in the table's units, points being every
# record at the extreme (ties); and, for the planted cases, "ITEM min" -> {point value}: the
# least record of a row judged by its greatest.
proc scan_results {file view} {
    global VMIN VMAX VQ PROCS
    set recs {}
    foreach l [split [string trim [nabra::slurp [nabra::need_file $file "results of view $view"]]] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} { continue }
        set f [split $l \t]
        if {[llength $f] != 8} { error "$file: not 8 fields: '$l'" }
        lassign $f v c rm b q t vdd val
        if {$v ne $view || $c ni $PROCS || $rm ni {kit tc}} { error "$file: unexpected record '$l'" }
        if {[string tolower $val] eq "inf"} { set val Inf }
        if {![string is double -strict $val] || [string tolower $val] eq "nan"} { error "$file: value '$val' is not a number" }
        lappend recs [list $c $rm $b $q $t $vdd $val]
    }
    # item -> list of {value label}. The rows over every output take each output's records: its
    # current (dc/imaster for IOUT, dc/<output> for the tree), its settling time (tsettle,
    # tsettle_<output>) and its compliance (compliance, compliance_<output>); read here from the
    # names as the conventions give them, not through the check's procs.
    set cand {}
    set ends {}
    foreach r $recs {
        lassign $r c rm b q t vdd val
        set at "$rm:$c/[format %g $t]C/[format %g $vdd]V"
        if {$b in {dc tsweep} && $q eq "imaster"} { dict lappend cand imaster [list [expr {$val * 1e9}] $at] }
        set out ""
        if {$b eq "dc" && $q eq "imaster"} { set out iout }
        if {$b eq "dc" && [regexp {^i(src|snk)[0-9]+$} $q]} { set out $q }
        if {$out ne ""} {
            if {$out ni $::OUTS} { error "$file: dc/$q of an output the block does not have" }
            if {abs($vdd - $VMIN) < 1e-9} { dict set ends [list $rm $out $c $t] lo $val }
            if {abs($vdd - $VMAX) < 1e-9} { dict set ends [list $rm $out $c $t] hi $val }
        }
        if {$q eq "iq" && abs($vdd - $VQ) < 1e-9} { dict lappend cand quiescent_current [list [expr {abs($val) * 1e9}] "$rm:$b:$c/[format %g $t]C/[format %g $vdd]V"] }
        if {$b in {ramp1u ramp1m} && [regexp {^tsettle(?:_(.+))?$} $q -> out]} {
            if {$out eq ""} { set out iout }
            dict lappend cand settle_time [list [expr {$val * 1e6}] "$rm:$b:$out:$c/[format %g $t]C/[format %g $vdd]V"]
        }
        if {$b eq "comp" && [regexp {^compliance(?:_(.+))?$} $q -> out]} {
            if {$out eq ""} { set out iout }
            dict lappend cand compliance [list [expr {abs($val)}] "$rm:$out:$c/[format %g $t]C/[format %g $vdd]V"]
        }
    }
    dict for {k e} $ends {
        lassign $k rm out c t
        if {![dict exists $e lo] || ![dict exists $e hi]} { error "$file: $rm $out $c $t C lacks a supply end" }
        set s [expr {abs([dict get $e hi] - [dict get $e lo]) / [dict get $e lo] / ($VMAX - $VMIN) * 100.0}]
        dict lappend cand line_sensitivity [list $s "$rm:$out:$c/[format %g $t]C"]
    }
    # every output must be there in each row over every output
    foreach k {line_sensitivity settle_time compliance} {
        set seen {}
        if {[dict exists $cand $k]} { foreach it [dict get $cand $k] { dict set seen [lindex [split [lindex $it 1] :] end-1] 1 } }
        foreach o $::OUTS { if {![dict exists $seen $o]} { error "$file: no $k record of output $o" } }
    }
    set out {}
    foreach k {imaster line_sensitivity quiescent_current settle_time compliance} {
        if {![dict exists $cand $k]} { error "$file: no records for $k" }
        set vals {}
        foreach it [dict get $cand $k] { lappend vals [lindex $it 0] }
        set mn [tcl::mathfunc::min {*}$vals]; set mx [tcl::mathfunc::max {*}$vals]
        set amn {}; set amx {}
        foreach it [dict get $cand $k] {
            if {[lindex $it 0] == $mn} { lappend amn [lindex $it 1] }
            if {[lindex $it 0] == $mx} { lappend amx [lindex $it 1] }
        }
        if {$k eq "imaster"} {
            foreach row {master_current stretch_spread} {
                dict set out "$row least" [list $amn $mn]
                dict set out "$row greatest" [list $amx $mx]
            }
        } else {
            dict set out $k [list $amx $mx]
            dict set out "$k min" [list [lindex $amn 0] $mn]
        }
    }
    return $out
}

# ==== the independent decks =======================================================================

# The model library: the slice of each corner's section that bench/slice.tcl writes from the kit
# (build/models/, 'make slices'; tests/test_slice.tcl holds it equal to the kit's combined
# library). Only the library file is shared with the bench, not its measurements.
proc model_lib {corner} {
    return [file normalize [nabra::need_file [file join $::R build models $corner.lib.spice] "model slice of $corner (make slices)"]]
}
set SPINIT [file join [nabra::kit_dir] libs.tech combined spinit]
# The loop nodes the DC solver starts from: the values of the DC bench's .nodeset (the core has a
# zero-current and an intermediate DC solution besides the running one), read from the bench
# netlist (build/xschem/tb_nabra_ptat_dc.spice) as node -> value, so that they follow the core
# (B above A by the OTA's designed offset). An error when the netlist or its .nodeset is missing.
proc nodeset {} {
    if {[info exists ::NODESET]} { return $::NODESET }
    set tb [nabra::slurp [nabra::need_file [file join $::R build xschem tb_nabra_ptat_dc.spice] "bench netlist"]]
    set out {}
    foreach l [lsearch -all -inline -regexp [split $tb \n] {^\.nodeset\s}] {
        foreach w [lrange [regexp -all -inline {\S+} $l] 1 end] {
            if {![regexp -nocase {^v\(x1\.([a-z0-9_]+)\)=([-+0-9.eE]+)$} $w -> n v] || ![string is double -strict $v]} {
                error "bench netlist: cannot read the nodeset '$w'"
            }
            lappend out [string toupper $n] $v
        }
    }
    if {[llength $out] < 6} { error "bench netlist: [expr {[llength $out] / 2}] nodesets, want the loop nodes" }
    set ::NODESET $out
    return $out
}

# The DUT of a view as a file of its own, with the tc resistor model when asked (the kit's
# declared tc1/tc2 restored by bench/tcmodel.tcl, renamed in this copy of the DUT).
proc dut_file {view rm} {
    global R W
    set f [file join $W dut_${view}_$rm.spice]
    if {[file exists $f]} { return $f }
    if {$view eq "sch"} {
        set tb [nabra::slurp [nabra::need_file [file join $R build xschem tb_nabra_ptat_dc.spice] "bench netlist"]]
        if {![regexp -nocase {\n(\.subckt nabra_ptat [^\n]*\n.*?\n\.ends)} $tb -> text]} { error "no nabra_ptat subcircuit in the bench netlist" }
    } else {
        set text [nabra::slurp [nabra::need_file [file join $R build pex nabra_ptat.pex.spice] "extracted netlist"]]
        regsub -all -line {^\.end\s*$} $text {} text
    }
    # its ports must be the declared ones, in order (the deck's DUT card follows them)
    set want ".subckt nabra_ptat [join $::PORTS { }]"
    if {![regexp -nocase -line "^[string map {. \\.} $want]\\s*\$" $text]} { error "the $view netlist has no '$want'" }
    set inc ""
    if {$rm eq "tc"} {
        set tcf [file join $W res_xhigh_po_tc.spice]
        if {![file exists $tcf]} {
            lassign [run_cmd tclsh [file join $R bench tcmodel.tcl] $tcf] st msg
            if {$st} { error "tc model: $msg" }
        }
        if {![regsub -all {sky130_fd_pr__res_xhigh_po} $text {nabra_tc_res_xhigh_po} text]} { error "no res_xhigh_po in the $view netlist" }
        set inc ".include $tcf\n"
    }
    nabra::spit $f "$inc$text\n"
    return $f
}

# Reads an ascii raw file. Returns a dict names {vector names} points {{values} ...}.
proc read_raw {f} {
    set text [nabra::slurp [nabra::need_file $f "raw file"]]
    if {![regexp {No\. Variables:\s*(\d+)} $text -> nv] || ![regexp {No\. Points:\s*(\d+)} $text -> np]} { error "$f: no variable or point count" }
    set i [string first "\nVariables:" $text]; set j [string first "\nValues:" $text]
    if {$i < 0 || $j < 0} { error "$f: no Variables or Values section" }
    set names {}
    foreach l [lrange [split [string range $text $i $j] \n] 2 end-1] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] >= 2} { lappend names [lindex $w 1] }
    }
    if {[llength $names] != $nv} { error "$f: [llength $names] variables named, $nv declared" }
    set vals [regexp -all -inline {\S+} [string range $text [expr {$j + 8}] end]]
    if {$np < 1 || [llength $vals] != $np * ($nv + 1)} { error "$f: [llength $vals] numbers, want $np points of $nv values" }
    set points {}
    for {set k 0} {$k < $np} {incr k} {
        set row [lrange $vals [expr {$k * ($nv + 1)}] [expr {($k + 1) * ($nv + 1) - 1}]]
        if {[lindex $row 0] != $k} { error "$f: point $k numbered [lindex $row 0]" }
        foreach x [lrange $row 1 end] { if {![string is double -strict $x]} { error "$f: '$x' is not a number" } }
        lappend points [lrange $row 1 end]
    }
    return [dict create names $names points $points]
}

# One point of a raw file as a dict name -> value.
proc raw_point {raw k} {
    set d {}
    foreach n [dict get $raw names] v [lindex [dict get $raw points] $k] { dict set d $n $v }
    return $d
}

# Is a solution physical? Every DUT node within -0.5 V .. supply + 0.5 V, the output current
# within 10 nA..1 uA (the temperature sweep bench's own plausibility band: with the tree, the op
# at ss, kit, -20 C, 1.8 V of the schematic landed on a state of 3.7 pA with V(B) - V(A) inside
# the window below, a zero-current state, not the one the bench's power-up reaches),
# and V(B) - V(A) between 0 and 30 mV: the OTA holds B above A by its designed offset
# (its loads in a 5:4 ratio; about 9 to 13 mV over -20..85 C), and 30 mV is the limit of the
# temperature sweep bench's own validation; a larger difference, or A above B, means the loop is
# not regulating. Returns "" when it is, else why not.
proc unphysical {pt} {
    foreach n {v(s) i(vload) i(vsup)} { if {![dict exists $pt $n]} { return "no $n in the solution" } }
    set vdd [dict get $pt v(s)]
    set nn 0
    dict for {n v} $pt {
        if {![regexp {^v\((m\.)?xdut\.} $n]} { continue }
        incr nn
        if {$v < -0.5 || $v > $vdd + 0.5} { return "node $n at [format %.4g $v] V with the supply at [format %.4g $vdd] V" }
    }
    if {$nn < 5} { return "only $nn DUT nodes in the solution" }
    set i [dict get $pt i(vload)]
    if {!($i > 1e-8 && $i < 1e-6)} { return "output current $i A is not within 10 nA..1 uA (not positive, or a zero-current or intermediate state)" }
    foreach n {v(xdut.a) v(xdut.b)} { if {![dict exists $pt $n]} { return "no $n in the solution" } }
    set dab [expr {[dict get $pt v(xdut.b)] - [dict get $pt v(xdut.a)]}]
    if {!($dab > 0 && $dab < 0.03)} { return "V(B) - V(A) = [format %.4g $dab] V, not within 0..30 mV (the OTA's designed offset)" }
    return ""
}

# The nodes the nodeset names must be nodes of the solution (an extracted netlist that renamed a
# net would lose its start-up help silently).
proc nodesets_present {pt} {
    foreach {n v} [nodeset] {
        if {![dict exists $pt "v(xdut.[string tolower $n])"]} { error "node $n of the nodeset is not a node of the DUT" }
    }
}

# Writes and runs one deck: view, corner, resistor model; jobs is a list of
#   {op T V}       operating point at T C, supply V (load at 0.9 V)
#   {comp T V}     the load swept over the compliance window at supply V (dc sweep, 50 mV steps)
#   {ramp B T V}   the supply ramped from 0 to V in bench B's ramp time, run 400 us past it
#                  (uic: every node at 0 V, as the ramp bench starts)
#   {route T V}    the transient route to a DC point: a power-up from 0 V (uic: every node and
#                  the supply at 0 V; an op at the low supply end, the route's start before, can
#                  land on another DC state of the core), 1 us to the low supply end, held 500 us
#                  (the settling after a 1 us ramp reaches 127 us at ss, -20 C), the supply
#                  ramped to V in 1 ms and held 1 ms.
#                  (A step of the whole range in 10 us was tried first, on the earlier core: at
#                  ff, -20 C, tc it threw the core into its zero-current state, 58 pA at 3.45 V,
#                  on both views.)
# Output files per job in the run folder: op_N.raw, comp_N.raw, ramp_N.dat (wrdata), route_N.raw.
# A deck holds either DC jobs (op, comp: with the bench's nodesets) or transients (ramp, route:
# without them, since under uic a node with a nodeset starts at it, not at 0 V), never both.
proc run_deck {dir view corner rm jobs} {
    global SPINIT RAMPS CLOW CMARGIN VMIN
    file mkdir $dir
    # the nodesets only in a deck of DC jobs: under uic ngspice starts a node that has a nodeset at
    # its nodeset value, so a deck of transients from 0 V has none
    set kinds [lsort -unique [lmap j $jobs {expr {[lindex $j 0] in {op comp} ? "dc" : "tran"}}]]
    if {[llength $kinds] > 1} { error "run_deck: DC jobs (op, comp) and transients from 0 V (ramp, route) in one deck" }
    set d "* independent deck (tests/test_independent.tcl): view $view, corner $corner, resistor model $rm\n"
    append d ".lib [model_lib $corner] $corner\n.include [dut_file $view $rm]\n"
    append d "Vsup s 0 dc $VMIN pwl(0 $VMIN 1 $VMIN)\n[dut_cards]"
    if {$kinds eq "dc"} {
        set ns {}
        foreach {n v} [nodeset] { lappend ns "v(xdut.[string tolower $n])=$v" }
        append d ".nodeset [join $ns { }]\n"
    }

    append d ".control\nset filetype=ascii\noption method=gear\n"
    set k 0
    foreach j $jobs {
        switch -- [lindex $j 0] {
            op {
                lassign $j - t v
                append d "option temp=$t\nalter Vsup dc=$v\nalter @Vsup\[pwl\] = \[ 0 $v 1 $v \]\nop\nwrite op_$k.raw\ndestroy all\n"
            }
            comp {
                # the output's own source swept, every other output held at 0.9 V
                lassign $j - t v o
                append d "option temp=$t\nalter Vsup dc=$v\nalter @Vsup\[pwl\] = \[ 0 $v 1 $v \]\n"
                append d "dc [out_source $o] $CLOW [format %g [expr {$v - $CMARGIN}]] 0.05\nwrite comp_$k.raw\ndestroy all\n"
            }
            ramp {
                lassign $j - b t v
                set tr [dict get $RAMPS $b]
                append d "option temp=$t\nalter Vsup dc=0\nalter @Vsup\[pwl\] = \[ 0 0 $tr $v \]\n"
                set vecs "i(vsup)"
                foreach o $::OUTS { append vecs " i([out_source $o])" }
                append d "tran 0.2u [format %g [expr {$tr + 4e-4}]] 0 0.5u uic\nwrdata ramp_$k.dat $vecs\ndestroy all\n"
            }
            route {
                lassign $j - t v
                append d "option temp=$t\nalter Vsup dc=0\nalter @Vsup\[pwl\] = \[ 0 0 1e-6 $VMIN 5e-4 $VMIN 1.5e-3 $v \]\n"
                append d "tran 10u 2.5m 0 10u uic\nwrite route_$k.raw\ndestroy all\n"
            }
            default { error "run_deck: unknown job $j" }
        }
        incr k
    }
    append d "quit\n.endc\n.end\n"
    nabra::spit [file join $dir deck.spice] $d
    nabra::spit [file join $dir .spiceinit] "[nabra::slurp [nabra::need_file $SPINIT {kit spinit}]]\nset num_threads=1\n"
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]; cd $dir
    set t0 [clock milliseconds]
    set st [catch {exec timeout 900 ngspice -b deck.spice > ngspice.log 2> ngspice.err} msg]
    cd $here
    if {$st} { error "ngspice failed or timed out on [file join $dir deck.spice]: $msg" }
    foreach l [split "[nabra::slurp [file join $dir ngspice.log]]\n[nabra::slurp [file join $dir ngspice.err]]" \n] {
        if {[regexp -nocase {^\s*error\M|no such vector|non-existent node|(nodeset|\.ic)\M.*\mignored} $l]} { error "ngspice in $dir: [string trim $l]" }
    }
    lappend ::RUNS "$view $corner $rm: [llength $jobs] analyses, [expr {([clock milliseconds] - $t0) / 1000.0}] s"
}

# The current of output O at a solution PT (a dict of the raw file's vectors), positive: what
# IOUT or a source delivers, what a sink draws.
proc out_current {pt o} { return [expr {[out_sign $o] * [dict get $pt i([out_source $o])]}] }
# The quiescent current at a solution: the supply current less every output that the supply
# feeds (IOUT and the sources); a sink's current enters at its pin and leaves at VSS, never
# through the supply, so there is nothing of it to take out.
proc iq_of {pt} {
    set iq [expr {-[dict get $pt i(vsup)]}]
    foreach o $::OUTS { if {![string match isnk* $o]} { set iq [expr {$iq - [out_current $pt $o]}] } }
    return $iq
}

# wrdata of the ramp deck (i(vsup), then each output's source): returns per line {t PT}, PT a
# dict of the vectors as a raw file names them (i(vsup), i(vload), i(vo_isrc1) ...).
proc read_wrdata {f} {
    set names [list i(vsup)]
    foreach o $::OUTS { lappend names "i([out_source $o])" }
    set out {}
    foreach l [split [nabra::slurp [nabra::need_file $f "waveform data"]] \n] {
        set c [regexp -all -inline {\S+} $l]
        if {![llength $c]} { continue }
        if {[llength $c] != 2 * [llength $names]} { error "$f: not [expr {2 * [llength $names]}] columns: '$l'" }
        foreach x $c { if {![string is double -strict $x]} { error "$f: '$x' is not a number" } }
        set pt {}
        foreach n $names {x y} $c { dict set pt $n $y }
        lappend out [list [lindex $c 0] $pt]
    }
    if {[llength $out] < 10} { error "$f: [llength $out] points" }
    return $out
}

# Settling figure of output O from a ramp waveform: the last time its current is outside
# +/-band of IREF (its own DC current), less the ramp time (0 when never outside after the ramp;
# Inf when the last point is outside: never settled). Also the quiescent current (iq_of) and
# the output's current at the end.
proc settle_from {wave iref tramp {o iout}} {
    global BAND
    set tlast ""
    foreach p $wave {
        lassign $p t pt
        set i [out_current $pt $o]
        if {$t >= $tramp && abs($i - $iref) > $BAND * $iref} { set tlast $t }
    }
    lassign [lindex $wave end] tend ptend
    set ts [expr {$tlast eq "" ? 0.0 : ($tlast == $tend ? Inf : $tlast - $tramp)}]
    return [list $ts [iq_of $ptend] [out_current $ptend $o]]
}

# ==== what to simulate ============================================================================

# Jobs of one view from its table items, plus the typical points and one point of the transient
# route; returns a dict "corner rm" -> jobs.
proc plan {items} {
    global VMIN VMAX
    set jobs {}
    dict for {item t} $items {
        set p [lindex $t 0]
        set key [list [dict get $p corner] [dict get $p rm]]
        set tp [dict get $p temp]; set v [dict get $p vdd]
        switch -- [lindex $item 0] {
            master_current - stretch_spread { dict lappend jobs $key [list op $tp $v] }
            line_sensitivity { dict lappend jobs $key [list op $tp $VMIN] [list op $tp $VMAX] }
            quiescent_current {
                # the ramp too when the worst came from the dc bench: the ramp path is then
                # run on a planted copy naming the 1 us ramp at the same point
                set b [dict get $p bench]
                dict lappend jobs $key [list op $tp $v] [list ramp [expr {$b eq "dc" ? "ramp1u" : $b}] $tp $v]
            }
            settle_time { dict lappend jobs $key [list op $tp $v] [list ramp [dict get $p bench] $tp $v] }
            compliance { dict lappend jobs $key [list op $tp $v] [list comp $tp $v [dict get $p out]] }
        }
    }
    # typical corner, tc model: the slope against temperature; an op at a point where a plain op
    # of the extracted netlist was seen to land on a non-physical solution (ff, -20 C, 3.45 V, tc)
    foreach tp {-20 27 85} { dict lappend jobs {tt tc} [list op $tp $VMIN] }
    dict lappend jobs {ff tc} [list op -20 3.45]
    dict for {k j} $jobs { dict set jobs $k [lsort -unique $j] }
    return $jobs
}

# Runs the plan of one view; fills ::OP, ::ROUTE (dicts of the solution's imaster iq why),
# ::COMP (figure), ::RAMP (waveform) keyed by "view corner rm ...". The DC jobs (op, comp) of a
# corner and resistor model run in one deck; its transients (ramp jobs, the transient route of
# every point whose op is not physical, and the routes of AGAIN, a dict "corner rm" -> route
# jobs run whatever op gives) in a second run, without the nodesets (run_deck).
proc simulate {view jobs again} {
    global W
    dict for {key js} $jobs {
        lassign $key corner rm
        foreach j $js { if {[lindex $j 0] eq "ramp"} { dict lappend again $key $j } }
        set js [lsearch -all -inline -not -index 0 $js ramp]
        if {![llength $js]} { continue }
        set dir [file join $W $view ${corner}_$rm]
        run_deck $dir $view $corner $rm $js
        set k 0
        foreach j $js {
            switch -- [lindex $j 0] {
                op {
                    lassign $j - t v
                    set pt [raw_point [read_raw [file join $dir op_$k.raw]] 0]
                    nodesets_present $pt
                    set why [unphysical $pt]
                    set ::OP([list $view $corner $rm $t $v]) [solution $pt $why]
                    if {$why ne "" && [list route $t $v] ni $js} { dict lappend again $key [list route $t $v] }
                }
                comp {
                    # the swept output's figure, and how far each held output moves meanwhile
                    # ((max - min) over its mean, in %: the coupling between the outputs)
                    lassign $j - t v o
                    set raw [read_raw [file join $dir comp_$k.raw]]
                    set n [llength [dict get $raw points]]
                    set is {}; set iref ""; set held {}
                    for {set q 0} {$q < $n} {incr q} {
                        set pt [raw_point $raw $q]
                        set why [unphysical $pt]
                        if {$why ne ""} { error "compliance sweep of $o, $view $corner $rm $t C $v V: not physical at point $q: $why" }
                        lappend is [out_current $pt $o]
                        if {abs([dict get $pt v(v-sweep)] - 0.9) < 1e-6} { set iref [out_current $pt $o] }
                        foreach o2 $::OUTS { if {$o2 ne $o} { dict lappend held $o2 [out_current $pt $o2] } }
                    }
                    if {$iref eq ""} { error "compliance sweep of $o, $view $corner $rm: no point at 0.9 V" }
                    if {!($iref > 0)} { error "compliance sweep of $o, $view $corner $rm: its current at 0.9 V is $iref A" }
                    set coupling {}
                    dict for {o2 xs} $held {
                        set mean [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}]
                        dict set coupling $o2 [expr {100.0 * ([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]) / $mean}]
                    }
                    set ::COMP([list $view $corner $rm $t $v $o]) [dict create figure \
                        [expr {100.0 * ([tcl::mathfunc::max {*}$is] - [tcl::mathfunc::min {*}$is]) / $iref}] iref $iref n $n coupling $coupling]
                }
                ramp {
                    lassign $j - b t v
                    set ::RAMP([list $view $corner $rm $b $t $v]) [read_wrdata [file join $dir ramp_$k.dat]]
                }
                route { set ::ROUTE([list $view $corner $rm {*}[lrange $j 1 2]]) [route_result [file join $dir route_$k.raw]] }
            }
            incr k
        }
    }
    dict for {key js} $again {
        lassign $key corner rm
        set js [lsort -unique $js]
        set dir [file join $W $view ${corner}_${rm}_transient]
        run_deck $dir $view $corner $rm $js
        set k 0
        foreach j $js {
            if {[lindex $j 0] eq "ramp"} {
                lassign $j - b t v
                set ::RAMP([list $view $corner $rm $b $t $v]) [read_wrdata [file join $dir ramp_$k.dat]]
            } else {
                set ::ROUTE([list $view $corner $rm {*}[lrange $j 1 2]]) [route_result [file join $dir route_$k.raw]]
            }
            incr k
        }
    }
}

# The transient route's result: physical (unphysical) at every time point from the end of its
# 500 us at the low supply end on, read at the end. Before that the block powers up from uic's
# state (every node at 0 V), which is not a solution: in its first steps a node inside a device
# model may sit outside the rails (ff, -20 C, tc: the body node of an OTA input device at 0.98 V
# with the supply at 18 mV, 10 ns in), and the output current starts at 0.
proc route_result {f} {
    set raw [read_raw $f]
    set n [llength [dict get $raw points]]
    set why ""
    for {set q 0} {$q < $n && $why eq ""} {incr q} {
        set pt [raw_point $raw $q]
        if {[dict get $pt time] < 5e-4} { continue }
        set why [unphysical $pt]
        if {$why ne ""} { set why "at t = [dict get $pt time] s: $why" }
    }
    return [solution [raw_point $raw [expr {$n - 1}]] $why]
}

# A DC solution as this test keeps it: imaster (IOUT's current), iq (iq_of), why (unphysical's
# verdict) and i_<output> for every output (out_current; i_iout is imaster).
proc solution {pt why} {
    set d [dict create imaster [out_current $pt iout] iq [iq_of $pt] why $why]
    foreach o $::OUTS { dict set d i_$o [out_current $pt $o] }
    return $d
}

# The DC solution at a point: the op when physical, else the transient route; an error when
# neither is physical (the point could not be decided).
proc dc_at {view corner rm t v} {
    set key [list $view $corner $rm $t $v]
    if {![info exists ::OP($key)]} { error "no independent operating point at $key" }
    set op $::OP($key)
    if {[dict get $op why] eq ""} { return [dict merge $op {route op}] }
    if {![info exists ::ROUTE($key)]} { error "op not physical at $key ([dict get $op why]) and no transient route" }
    set st $::ROUTE($key)
    if {[dict get $st why] ne ""} { error "neither op ([dict get $op why]) nor the transient route ([dict get $st why]) is physical at $key" }
    return [dict merge $st {route transient}]
}

# Independent values of one view's items: item -> {points value}, in the table's units. (Line
# sensitivity: the check computes it from the bench's currents, which ngspice prints with 6
# significant digits; over a difference of about 0.1 % of the current that is about 0.1 % of the
# figure, well inside the 2 % of compare.)
proc independent {view items} {
    global UNIT VMIN VMAX RAMPS
    set out {}
    dict for {item t} $items {
        lassign $t p fig unit
        set k [dict get $UNIT $unit]
        set corner [dict get $p corner]; set rm [dict get $p rm]; set tp [dict get $p temp]; set v [dict get $p vdd]
        switch -- [lindex $item 0] {
            master_current - stretch_spread { set val [expr {[dict get [dc_at $view $corner $rm $tp $v] imaster] * $k}] }
            line_sensitivity {
                # the named output's own current at both supply ends
                set o [dict get $p out]
                set lo [dict get [dc_at $view $corner $rm $tp $VMIN] i_$o]
                set hi [dict get [dc_at $view $corner $rm $tp $VMAX] i_$o]
                set val [expr {abs($hi - $lo) / $lo / ($VMAX - $VMIN) * 100.0}]
            }
            quiescent_current {
                if {[dict get $p bench] eq "dc"} {
                    set val [expr {abs([dict get [dc_at $view $corner $rm $tp $v] iq]) * $k}]
                } else {
                    set b [dict get $p bench]
                    lassign [settle_from $::RAMP([list $view $corner $rm $b $tp $v]) [dict get [dc_at $view $corner $rm $tp $v] imaster] [dict get $RAMPS $b]] ts iq
                    set val [expr {abs($iq) * $k}]
                }
            }
            settle_time {
                # the named output against its own DC current at the same point
                set b [dict get $p bench]; set o [dict get $p out]
                set iref [dict get [dc_at $view $corner $rm $tp $v] i_$o]
                lassign [settle_from $::RAMP([list $view $corner $rm $b $tp $v]) $iref [dict get $RAMPS $b] $o] ts
                set val [expr {$ts * $k}]
            }
            compliance { set val [dict get $::COMP([list $view $corner $rm $tp $v [dict get $p out]]) figure] }
        }
        dict set out $item [list [list [point_label $p]] $val]
    }
    return $out
}

# The bench's value of one record (view corner rm bench quantity temp vdd), or "".
proc bench_value {view corner rm bench q t v} {
    foreach l [split [nabra::slurp [file join $::R build sim $view results.tsv]] \n] {
        lassign [split $l \t] a c m b qq tt vv val
        if {$a eq $view && $c eq $corner && $m eq $rm && $b eq $bench && $qq eq $q && $tt == $t && abs($vv - $v) < 1e-9} { return $val }
    }
    return ""
}

# ---- planted copies of the table

# A copy of the table with the verdict line of ROW, VIEW changed by the script EDIT, which sees
# the variables worst and figure and changes them. Returns the lines as check::read_table reads
# them back from the copy (build/tests/independent/planted/NAME/table.tsv).
proc plant {name view row edit} {
    set text [nabra::slurp $::TABLE]
    set out {}; set hit 0
    foreach l [split [string trimright $text \n] \n] {
        set f [split $l \t]
        if {[lindex $f 0] eq $row && [lindex $f 2] eq $view && [lindex $f 3] eq "all"} {
            set worst [lindex $f 5]; set figure [lindex $f 6]
            eval $edit
            lset f 5 $worst; lset f 6 $figure
            set l [join $f \t]
            incr hit
        }
        lappend out $l
    }
    if {$hit != 1} { error "plant $name: $hit verdict lines of $row $view" }
    set f [file join $::W planted $name table.tsv]
    nabra::spit $f "[join $out \n]\n"
    return [check::read_table $f]
}
# Another process corner in a point label
proc other_corner {label} {
    regexp {^(.*:)?([a-z0-9]+)(/.*)$} $label -> pre c post
    set o [lindex [lsearch -all -inline -not -exact $::PROCS $c] 0]
    return "$pre$o$post"
}
# The other supply end (or, without a supply, the other temperature end)
proc other_edge {label} {
    if {[regexp {^(.*/)([0-9.]+)V$} $label -> pre v]} {
        return "$pre[expr {abs($v - $::VMIN) < 1e-9 ? [format %g $::VMAX] : [format %g $::VMIN]}]V"
    }
    regexp {^(.*/)(-?[0-9.]+)C$} $label -> pre t
    set temps [nabra::corners temperature]
    set lo [tcl::mathfunc::min {*}$temps]; set hi [tcl::mathfunc::max {*}$temps]
    return "$pre[expr {$t == $lo ? $hi : $lo}]C"
}
# Another output in a point label: the first output of the block whose point is none of TIES
# (the points the scan found at the extreme: on the schematic the four sources, and the four
# sinks, carry the same figure)
proc other_output {label ties} {
    set p [parse_point $label]
    foreach o $::OUTS {
        if {$o eq [dict get $p out]} { continue }
        set q [dict replace $p out $o]
        set tied 0
        foreach t $ties { if {[same_point $q [parse_point $t]]} { set tied 1 } }
        if {!$tied} { return [point_label $q] }
    }
    error "no other output than the tied ones of $label"
}
# Runs COMPARE on a planted table; the rejected items must be exactly WANT.
proc expect_rejected {lines indep mode want} {
    set rej {}
    foreach r [compare $lines $indep $mode] {
        lassign $r v item ok msg
        if {!$ok} { lappend rej $item; say "$mode: $item: $msg" }
    }
    assert {[lsort $rej] eq [lsort $want]} "rejected {$rej}, want exactly {$want}"
}

# The edit (for plant) that sets a figure: the whole figure, or its least or greatest part
proc figure_edit {which f} {
    if {$which eq ""} { return [list set figure $f] }
    if {$which eq "least"} { return "regexp {^(\\S+)\\.\\.(\\S+)\$} \$figure -> lo hi; set figure $f..\$hi" }
    return "regexp {^(\\S+)\\.\\.(\\S+)\$} \$figure -> lo hi; set figure \$lo..$f"
}

# ==== cases: the real table against the independent runs ==========================================

set TABLE [file join $R build check table.tsv]
set lines {}
test independent_inputs {
    set ::lines [check::read_table [nabra::need_file $::TABLE "the check's table"]]
    foreach v $::VIEWS { nabra::need_file [file join $::R build sim $v results.tsv] "results of view $v" }
    nabra::need_tool ngspice
}

set INDEP {}
set SCAN {}
set RUNS {}
foreach view $VIEWS {
    set items {}
    test "${view}_worst_points_read_from_the_table" {
        set ::items [worst_items $::lines $view]
        foreach {i t} $::items { say "$i: [lindex $t 1] [lindex $t 2] at [point_label [lindex $t 0]]" }
    }
    test "${view}_worst_points_equal_an_independent_scan_of_the_results" {
        dict set ::SCAN $view [scan_results [file join $::R build sim $view results.tsv] $view]
        set bad {}
        foreach r [compare $::lines [dict create $view [dict get $::SCAN $view]] scan] {
            lassign $r v item ok msg
            say "$item: $msg"
            if {!$ok} { lappend bad $item }
        }
        assert {![llength $bad]} "the check's worst differs from the scan for: [join $bad {, }]"
    }
    test "${view}_independent_runs" {
        set t0 [clock seconds]
        # the transient route at ff, -20 C, 3.45 V, tc is run on both views whatever op gives
        simulate $view [plan $::items] {{ff tc} {{route -20 3.45}}}
        dict set ::INDEP $view [independent $view $::items]
        foreach r $::RUNS { if {[string match "$view *" $r]} { say $r } }
        say "[expr {[clock seconds] - $t0}] s for view $view"
    }
    if {![dict exists $INDEP $view]} { continue }
    foreach r [compare $lines [dict create $view [dict get $INDEP $view]] sim] {
        lassign $r v item ok msg
        test "${view}_[string map {{ } _} $item]_matches_independent_simulation" {
            say $msg
            assert {$ok} $msg
        }
    }
    test "${view}_compliance_the_other_outputs_stay_while_the_worst_output_sweeps" {
        # The compliance row's worst output swept alone over the window (the other eight held at
        # 0.9 V, as the specification has it): how far each held output moves meanwhile. The
        # bench steps the nine together (bench/dc.control says why that is the same
        # measurement); a coupling between the outputs would show here. Held to a hundredth of
        # a per cent, a two-hundredth of the row's limit.
        set p [lindex [dict get [worst_items $::lines $view] compliance] 0]
        set c $::COMP([list $view [dict get $p corner] [dict get $p rm] [dict get $p temp] [dict get $p vdd] [dict get $p out]])
        set worst 0; set wo -
        dict for {o x} [dict get $c coupling] { if {$x > $worst} { set worst $x; set wo $o } }
        say "[point_label $p]: [dict get $p out] swept ([dict get $c n] points, [format %.4g [dict get $c figure]] %); the other [dict size [dict get $c coupling]] outputs move by at most [format %.3g $worst] % ($wo)"
        assert {[dict size [dict get $c coupling]] == [llength $::OUTS] - 1} "[dict size [dict get $c coupling]] held outputs read"
        assert {$worst < 0.01} "a held output moves by [format %.3g $worst] % while [dict get $p out] sweeps"
    }
    test "${view}_quiescent_current_through_the_other_bench" {
        # The same point judged on the other bench (the 1 us ramp when the table's worst came from
        # the dc bench, else the dc bench), with the bench's figure there: a planted copy of the
        # table, re-simulated on that bench's path, must agree.
        set p [lindex [dict get [worst_items $::lines $view] quiescent_current] 0]
        set b [expr {[dict get $p bench] eq "dc" ? "ramp1u" : "dc"}]
        set bv [bench_value $view [dict get $p corner] [dict get $p rm] $b iq [dict get $p temp] [dict get $p vdd]]
        assert {[string is double -strict $bv]} "no bench value of $b iq at [point_label $p]"
        dict set p bench $b
        set edit [list set worst [point_label $p]]
        append edit \n [list set figure [format %.5g [expr {abs($bv) * 1e9}]]]
        set pl [plant ${view}_quiescent_$b $view quiescent_current $edit]
        set it [dict create quiescent_current [dict get [worst_items $pl $view] quiescent_current]]
        set res [compare $pl [dict create $view [independent $view $it]] sim]
        set r [lindex $res [lsearch -index 1 $res quiescent_current]]
        say [lindex $r 3]
        assert {[lindex $r 2]} [lindex $r 3]
    }
    test "${view}_transient_route_at_ff_-20C_3.45V_tc" {
        # The route used when an op is not physical, run at a point where an op of the extracted
        # netlist fell into a non-physical solution; both routes are reported, the one the test
        # would take must be physical and agree with the bench's staircase there within 1 %.
        set key [list $view ff tc -20 3.45]
        set op $::OP($key); set st $::ROUTE($key)
        say "op: [format %.6g [dict get $op imaster]] A[expr {[dict get $op why] ne "" ? " (not physical: [dict get $op why])" : ""}]"
        say "transient route: [format %.6g [dict get $st imaster]] A[expr {[dict get $st why] ne "" ? " (not physical: [dict get $st why])" : ""}]"
        assert {[dict get $st why] eq ""} "the transient route is not physical: [dict get $st why]"
        set d [dc_at $view ff tc -20 3.45]
        set b [bench_value $view ff tc dc imaster -20 3.45]
        assert {[string is double -strict $b]} "no bench value at ff tc -20 C 3.45 V"
        say "route taken: [dict get $d route]; bench staircase $b A"
        assert {abs([dict get $d imaster] / $b - 1) < 0.01} "independent [dict get $d imaster] A, bench $b A"
        if {[dict get $op why] eq ""} {
            assert {abs([dict get $op imaster] / [dict get $st imaster] - 1) < 0.001} "op and transient route disagree"
        }
    }
    test "${view}_every_independent_op_agrees_with_the_bench" {
        # every point solved here (op or the transient route) against the bench's staircase
        set n 0
        foreach key [lsort [array names ::OP [list $view *]]] {
            lassign $key - corner rm t v
            set d [dc_at $view $corner $rm $t $v]
            # IOUT's current, the quiescent current and each tree output's current (dc/isrc1 ...)
            set qs {imaster iq}; set tols {0.01 0.02}; set keys {imaster iq}
            foreach o $::OUTS { if {$o ne "iout"} { lappend qs $o; lappend tols 0.01; lappend keys i_$o } }
            foreach q $qs tol $tols key $keys {
                set b [bench_value $view $corner $rm dc $q $t $v]
                if {$b eq ""} { continue }
                incr n
                assert {abs([dict get $d $key] / $b - 1) < $tol} "$q at $corner $rm $t C $v V: independent [dict get $d $key] A ([dict get $d route]), bench $b A"
            }
        }
        assert {$n >= 8 * [llength $::OUTS]} "only $n values compared"
        say "$n values within 1 % (the nine outputs' currents) and 2 % (iq)"
    }
    test "${view}_master_current_rises_with_temperature" {
        set i {}
        foreach t {-20 27 85} { lappend i [dict get [dc_at $view tt tc $t $::VMIN] imaster] }
        say "tt, tc, $::VMIN V: [join $i { < }] A"
        assert {[lindex $i 0] < [lindex $i 1] && [lindex $i 1] < [lindex $i 2]} "slope not positive: $i"
    }
}

# ==== planted tables: the same comparison must reject each ========================================

foreach view [dict keys $INDEP] {
    set ind [dict create $view [dict get $INDEP $view]]
    set items [worst_items $lines $view]
    foreach item [dict keys $items] {
        set row [lindex $item 0]; set which [lindex $item 1]
        set tag "${view}_[string map {{ } _} $item]"
        # figure doubled and halved
        foreach {kind k} {doubled 2.0 halved 0.5} {
            test "planted_${tag}_${kind}_rejected" {
                if {$which eq ""} {
                    set edit "set figure \[expr {\$figure * $k}\]"
                } else {
                    set edit "regexp {^(\\S+)\\.\\.(\\S+)\$} \$figure -> lo hi; if {{$which} eq {least}} { set lo \[expr {\$lo * $k}\] } else { set hi \[expr {\$hi * $k}\] }; set figure \$lo..\$hi"
                }
                set pl [plant ${tag}_$kind $view $row $edit]
                expect_rejected $pl $ind sim [list $item]
                expect_rejected $pl [dict create $view [dict get $SCAN $view]] scan [list $item]
            }
        }
        # just past the tolerance on each side (rejected), just inside it (accepted)
        lassign [dict get $ind $view $item] pts val
        lassign [tolerance $row $val sim] tol tdesc
        foreach {kind k want} {just_past_above 1.05 rejected just_past_below -1.05 rejected
                               just_inside_above 0.95 accepted just_inside_below -0.95 accepted} {
            test "planted_${tag}_${kind}_$want" {
                set pl [plant ${tag}_$kind $view $row [figure_edit $which [format %.6g [expr {$val + $k * $tol}]]]]
                expect_rejected $pl $ind sim [expr {$want eq "rejected" ? [list $item] : {}}]
            }
        }
        # the worst point names another corner, or the other edge
        foreach kind {other_corner other_edge} {
            if {$row in {quiescent_current} && $kind eq "other_edge"} { continue }
            test "planted_${tag}_${kind}_rejected" {
                if {$which eq ""} {
                    set edit "set worst \[$kind \$worst\]"
                } else {
                    set edit "regexp {^least (\\S+); greatest (\\S+)\$} \$worst -> pl pg; if {{$which} eq {least}} { set pl \[$kind \$pl\] } else { set pg \[$kind \$pg\] }; set worst \"least \$pl; greatest \$pg\""
                }
                set pl [plant ${tag}_$kind $view $row $edit]
                expect_rejected $pl $ind sim [list $item]
                expect_rejected $pl [dict create $view [dict get $SCAN $view]] scan [list $item]
            }
        }
        # the worst point names another output than the worst one (at the same figure)
        if {$row in {line_sensitivity settle_time compliance} && [dict exists $SCAN $view]} {
            test "planted_${tag}_other_output_rejected" {
                set ties [lindex [dict get $SCAN $view $item] 0]
                set edit "set worst \[other_output \$worst [list $ties]\]"
                set pl [plant ${tag}_other_output $view $row $edit]
                say "the table's worst [point_label [lindex [dict get [worst_items $::lines $view] $item] 0]] planted as [point_label [lindex [dict get [worst_items $pl $view] $item] 0]]"
                expect_rejected $pl $ind sim [list $item]
                expect_rejected $pl [dict create $view [dict get $SCAN $view]] scan [list $item]
            }
        }
    }
    # min for max: least and greatest swapped (points and figures)
    foreach row {master_current stretch_spread} {
        test "planted_${view}_${row}_least_and_greatest_swapped_rejected" {
            set edit {
                regexp {^least (\S+); greatest (\S+)$} $worst -> pl pg; set worst "least $pg; greatest $pl"
                regexp {^(\S+)\.\.(\S+)$} $figure -> lo hi; set figure $hi..$lo
            }
            set pl [plant ${view}_${row}_swapped $view $row $edit]
            expect_rejected $pl $ind sim [list "$row least" "$row greatest"]
            if {[dict exists $SCAN $view]} { expect_rejected $pl [dict create $view [dict get $SCAN $view]] scan [list "$row least" "$row greatest"] }
        }
    }
    # min for max in the rows judged by their greatest: the least record reported instead
    if {[dict exists $SCAN $view]} {
        foreach row {line_sensitivity quiescent_current settle_time compliance} {
            test "planted_${view}_${row}_least_for_greatest_rejected" {
                lassign [dict get $SCAN $view "$row min"] pt val
                set edit [list set worst $pt]
                append edit "\n" [list set figure [format %.5g $val]]
                set pl [plant ${view}_${row}_least $view $row $edit]
                expect_rejected $pl [dict create $view [dict get $SCAN $view]] scan [list $row]
                expect_rejected $pl $ind sim [list $row]
            }
        }
    }
}

# ==== the comparison cannot run: it fails ==========================================================

test compare_fails_without_a_verdict_line {
    set pl {}
    foreach l $lines { if {!([dict get $l row] eq "compliance" && [dict get $l resmodel] eq "all")} { lappend pl $l } }
    say [expect_fail { compare $pl $INDEP sim } "*verdict lines of compliance*"]
}
test compare_fails_on_a_garbled_point {
    set view [lindex [dict keys $INDEP] 0]
    set pl [plant garbled_point $view settle_time {set worst "tc:ramp1u:tt-20C1.8V"}]
    say [expect_fail { compare $pl $INDEP sim } "*not rm:*"]
}
test compare_fails_on_a_garbled_figure {
    set view [lindex [dict keys $INDEP] 0]
    set pl [plant garbled_figure $view master_current {set figure "69.03..x"}]
    say [expect_fail { compare $pl $INDEP sim } "*cannot read*"]
}
test compare_rejects_a_finite_figure_against_an_infinite_independent_value {
    # a settling time the independent run finds never ends (inf) and the table's finite figure,
    # and the other way round: rejected (a tolerance of 10 % of inf would accept both)
    set view [lindex [dict keys $INDEP] 0]
    set p [lindex [dict get [worst_items $lines $view] settle_time] 0]
    set ind [dict create $view [dict replace [dict get $INDEP $view] settle_time [list [list [point_label $p]] Inf]]]
    set r [compare $lines $ind sim]
    set r [lindex $r [lsearch -index 1 $r settle_time]]
    say [lindex $r 3]
    assert {![lindex $r 2]} "a finite table figure agreed with an infinite independent value"
    # a table whose settling figure is inf (the check fails that row) cannot be compared: an error
    set pl [plant settle_inf $view settle_time {set figure inf}]
    say [expect_fail { compare $pl $INDEP sim } "*figure 'inf' is not a number*"]
}
test compare_fails_on_a_missing_table {
    say [expect_fail { check::read_table [file join $W planted none table.tsv] } "*missing*"]
}
test scan_fails_on_a_missing_or_garbled_results_file {
    say [expect_fail { scan_results [file join $W none results.tsv] sch } "*missing*"]
    set f [file join $W planted garbled_results results.tsv]
    nabra::spit $f "sch\ttt\ttc\tdc\timaster\t27\t1.8\tx9e-8\n"
    say [expect_fail { scan_results $f sch } "*not a number*"]
}
test physical_check_rejects_a_node_at_1e8_V {
    # the solution ngspice's op gave at ff, -20 C, 3.1 V (kit, schematic), the node B brought back
    # into range so that only the node at -1.5e8 V is wrong
    set pt [dict create v(s) 3.1 i(vload) 1.8e-11 i(vsup) -1e-3 v(xdut.a) 0.48 v(xdut.b) 3.0 v(xdut.c) -1.5e8 v(xdut.e) 0.27 v(xdut.t) 1.0]
    set why [unphysical $pt]
    say $why
    assert {[string match "node v(xdut.c)*" $why]} "a node at -1.5e8 V passed as physical"
}
test physical_check_rejects_a_reversed_output_current {
    set pt [dict create v(s) 1.8 i(vload) -6.9e-8 i(vsup) -1.4e-7 v(xdut.a) 0.6 v(xdut.b) 0.6 v(xdut.c) 0.5 v(xdut.e) 0.7 v(xdut.t) 1.4]
    set why [unphysical $pt]
    say $why
    assert {[string match "output current*" $why]} "a negative output current passed"
}
test physical_check_rejects_a_zero_current_state {
    # the op the schematic gave at ss, kit, -20 C, 1.8 V with the tree: 3.7 pA, the OTA's inputs
    # within their window
    set pt [dict create v(s) 1.8 i(vload) 3.66e-12 i(vsup) -1e-11 v(xdut.a) 0.6 v(xdut.b) 0.611 v(xdut.c) 0.5 v(xdut.e) 0.7 v(xdut.t) 1.4]
    set why [unphysical $pt]
    say $why
    assert {[string match "output current*" $why]} "a zero-current state passed as physical"
    foreach {i want} {1.001e-8 "" 0.999e-8 reject 0.999e-6 "" 1.001e-6 reject} {
        dict set pt i(vload) $i
        set why [unphysical $pt]
        assert {($want eq "") == ($why eq "")} "$i A: '$why'"
    }
}
test physical_check_passes_a_running_solution {
    set pt [dict create v(s) 1.8 i(vload) 6.9e-8 i(vsup) -1.4e-7 v(xdut.a) 0.6 v(xdut.b) 0.611 v(xdut.c) 0.5 v(xdut.e) 0.7 v(xdut.t) 1.4]
    assert {[unphysical $pt] eq ""} "a running solution was rejected: [unphysical $pt]"
}
test physical_check_holds_the_otas_designed_offset_each_side {
    # V(B) - V(A) just inside and just past 0 and 30 mV
    foreach {vb want} {0.6299 pass 0.6301 reject 0.6001 pass 0.5999 reject} {
        set pt [dict create v(s) 1.8 i(vload) 6.9e-8 i(vsup) -1.4e-7 v(xdut.a) 0.6 v(xdut.b) $vb v(xdut.c) 0.5 v(xdut.e) 0.7 v(xdut.t) 1.4]
        set why [unphysical $pt]
        if {$want eq "reject"} {
            say "V(B) = $vb V: $why"
            assert {[string match "V(B) - V(A)*" $why]} "V(B) - V(A) = [expr {$vb - 0.6}] V passed"
        } else {
            assert {$why eq ""} "V(B) - V(A) = [expr {$vb - 0.6}] V rejected: $why"
        }
    }
}
test run_fails_on_a_garbled_dut {
    # a DUT that calls a subcircuit that does not exist: ngspice cannot run the deck
    nabra::spit [file join $W dut_garbled_kit.spice] ".subckt nabra_ptat [join $PORTS { }]\nXbad VDD IOUT nosuch_device\n.ends\n"
    say [expect_fail { run_deck [file join $W planted garbled_dut] garbled tt kit {{op 27 1.8}} }]
}
test raw_reader_fails_on_a_truncated_file {
    set src [lindex [glob -nocomplain [file join $W * *_* op_0.raw]] 0]
    assert {$src ne ""} "no raw file of this run to truncate"
    set t [nabra::slurp $src]
    set f [file join $W planted truncated op_0.raw]
    nabra::spit $f [string range $t 0 [expr {[string length $t] - 60}]]
    say [expect_fail { read_raw $f } "*numbers, want*"]
    say [expect_fail { read_raw [file join $W planted none.raw] } "*missing*"]
}

# ==== the design target startup_current: the start-up devices' own current once settled =========
# The table's verdict names the worst ramp run (e.g. kit:ramp1u:ff/85C/3.6V) and its figure in nA
# (about 1.5e-6 nA: the devices' leakage). Held here against (1) a scan of the results written
# here and (2) this test's own ramp deck at that point, with the start-up devices found by
# connection in the DUT netlist by this test's own reading (MOS with gate, drain or source on X)
# and their drain currents written with wrdata, summed at the last point. The figure is a leakage
# of the same devices at the same operating point, so 10 % relative holds it; a factor of 2, the
# least named for the greatest, or another point named fails (planted cases below).
proc startup_devices {dutfile} {
    set out {}
    set in 0
    foreach l [split [nabra::slurp $dutfile] \n] {
        if {[regexp -nocase {^\.subckt\s+nabra_ptat\s} $l]} { set in 1; continue }
        if {$in && [regexp -nocase {^\.ends} $l]} { break }
        set w [regexp -all -inline {\S+} $l]
        if {!$in || [llength $w] < 6 || ![string match -nocase x* [lindex $w 0]]} continue
        if {![regexp -nocase {fet} [lindex $w 5]]} continue
        lassign [lrange $w 1 3] d g s
        if {"X" in [list [string toupper $d] [string toupper $g] [string toupper $s]]} {
            lappend out "@m.xdut.[string tolower [lindex $w 0]].m[string tolower [lindex $w 5]]\[id\]"
        }
    }
    if {![llength $out]} { error "no MOS on node X in $dutfile" }
    return $out
}
proc startup_verdict {lines view} {
    foreach l $lines {
        if {[dict get $l row] eq "startup_current" && [dict get $l view] eq $view && [dict get $l resmodel] eq "all"} {
            if {![check::is_num [dict get $l figure]]} { error "startup_current $view: figure '[dict get $l figure]'" }
            return [list [parse_point [dict get $l worst]] [dict get $l figure]]
        }
    }
    error "table: no startup_current verdict line for view $view"
}
# the greatest and least |istartup| of a results file, with their points (this test's own scan)
proc startup_scan {file view} {
    set hi ""; set lo ""
    foreach l [split [nabra::slurp [nabra::need_file $file "results"]] \n] {
        set f [split $l \t]
        if {[lindex $f 4] ne "istartup"} continue
        lassign $f v c rm b q t vdd val
        if {![string is double -strict $val]} { error "$file: istartup '$val'" }
        set p [dict create rm $rm bench $b out "" corner $c temp $t vdd $vdd]
        set a [expr {abs($val) * 1e9}]
        if {$hi eq "" || $a > [lindex $hi 1]} { set hi [list $p $a] }
        if {$lo eq "" || $a < [lindex $lo 1]} { set lo [list $p $a] }
    }
    if {$hi eq ""} { error "$file: no istartup record" }
    return [list $hi $lo]
}
# table {point figure} against independent {point value}: "" when they agree, else why not
proc startup_compare {table indep} {
    lassign $table tp tf; lassign $indep ip iv
    if {![same_point $tp $ip]} { return "REJECTED: the table names [point_label $tp], the independent worst is [point_label $ip]" }
    if {!(abs($tf - $iv) <= 0.1 * abs($iv))} { return "REJECTED: table $tf nA, independent [format %.5g $iv] nA (10 %)" }
    return ""
}
foreach view $VIEWS {
    test "${view}_startup_current_matches_scan_and_independent_ramp" [string map [list @V@ $view] {
        set tv [startup_verdict $::lines @V@]
        lassign [startup_scan [file join $::R build sim @V@ results.tsv] @V@] hi lo
        assert {[same_point [lindex $tv 0] [lindex $hi 0]] && abs([lindex $tv 1] - [lindex $hi 1]) <= 1e-4 * [lindex $hi 1]} \
            "table [lindex $tv 1] nA at [point_label [lindex $tv 0]], scan [lindex $hi 1] nA at [point_label [lindex $hi 0]]"
        set p [lindex $tv 0]
        set dut [dut_file @V@ [dict get $p rm]]
        set devs [startup_devices $dut]
        set tr [dict get $::RAMPS [dict get $p bench]]
        set v [dict get $p vdd]
        set dir [file join $::W startup_@V@]
        file mkdir $dir
        set d "* independent start-up current (tests/test_independent.tcl), view @V@\n.lib [model_lib [dict get $p corner]] [dict get $p corner]\n.include $dut\n"
        append d "Vsup s 0 pwl(0 0 $tr $v)\n[dut_cards].control\noption method=gear\noption temp=[dict get $p temp]\n"
        append d "save all [join $devs { }]\ntran 0.2u [format %g [expr {$tr + 4e-4}]] 0 0.5u uic\nwrdata st.dat [join $devs { }]\nquit\n.endc\n.end\n"
        nabra::spit [file join $dir deck.spice] $d
        nabra::spit [file join $dir .spiceinit] "[nabra::slurp $::SPINIT]\nset num_threads=1\n"
        set here [pwd]; cd $dir
        set st [catch {exec timeout 600 ngspice -b deck.spice > ngspice.log 2> ngspice.err} msg]
        cd $here
        assert {!$st} "ngspice failed: $msg"
        set last ""
        foreach l [split [nabra::slurp [file join $dir st.dat]] \n] { if {[llength $l] == 2 * [llength $devs]} { set last $l } }
        assert {$last ne ""} "no data in st.dat"
        set sum 0.0
        foreach {t i} $last { set sum [expr {$sum + abs($i)}] }
        set ind [list $p [expr {$sum * 1e9}]]
        set why [startup_compare $tv $ind]
        assert {$why eq ""} $why
        say "@V@: table [lindex $tv 1] nA at [point_label $p]; independent [format %.5g [lindex $ind 1]] nA ([llength $devs] devices)"
        # planted: a doubled and a halved figure, the least named in place of the greatest, and
        # another corner at the same figure are rejected by the same comparison
        foreach {name tab} [list doubled [list $p [expr {2 * [lindex $tv 1]}]] halved [list $p [expr {[lindex $tv 1] / 2}]] \
                                least $lo other_corner [list [dict replace $p corner [expr {[dict get $p corner] eq "ff" ? "ss" : "ff"}]] [lindex $tv 1]]] {
            set why [startup_compare $tab $ind]
            assert {[string match REJECTED* $why]} "planted $name passed"
        }
        foreach f {1.09 0.91} { assert {[startup_compare [list $p [expr {$f * [lindex $ind 1]}]] $ind] eq ""} "x$f rejected" }
        foreach f {1.11 0.89} { assert {[startup_compare [list $p [expr {$f * [lindex $ind 1]}]] $ind] ne ""} "x$f passed" }
    }]
}

say "test file took [expr {[clock seconds] - $t_start}] s"
harness_done

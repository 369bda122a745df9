#!/usr/bin/env tclsh
# Cases of the LVS, extraction and LEF gates (signoff/lvs.tcl, extract.tcl, lef.tcl) just past
# their limits, on both sides, and with their inputs removed or garbled. Everything runs on
# copies under build/tests/lvs_gates/:
#   - LVS sizes: MOS W and L (the OTA input on A), MiM W and L (the start-up capacitor on X),
#     the L of one segment inside the PTAT resistor chain and of the whole chain, at x1.0125 and
#     x0.9875 (must fail) and x1.005 and x0.995 (must pass), the kit's Netgen setup allowing
#     1 %; the pnp multiplicity 8 changed to 7 and 9; the per-segment resistor check where
#     Netgen alone passes. The devices and the chain are found by connection in the schematic
#     netlist, not by instance name;
#   - port order: a swap made in both netlists, a declared order that differs, and Netgen's
#     final verdict line judged rather than a 'match uniquely' anywhere in its report;
#   - extraction: the device count per model (a device removed, one duplicated, the schematic's
#     m changed), garbled cards, a file cut in half, a missing .mag;
#   - LEF: pins with their PORT and RECT on a metal layer, an extra pin, a renamed pin;
#   - the view comparison's message on a planted fault that DRC and LVS pass (the pnp
#     collector ring taps removed at both ends of the row).
# The schematic netlist is build/xschem/nabra_ptat.spice (make netlist); without it the test
# fails.
source [file join [file dirname [file normalize [info script]]] harness.tcl]
source [file join $::harness::root tests gate_helpers.tcl]
set root $::harness::root
cd $root
source [file join $root signoff signoff_lib.tcl]

set T [test_folder lvs_gates]
set SCH [flow_schematic]
set PINS [file join $root spec pins.tsv]
set flow_before [flow_results]

# --- helpers ------------------------------------------------------------------------------------
# sets parameter KEY of instance INST to V
proc set_param {text inst key v} {
    set out {}; set hit 0
    foreach l [split $text \n] {
        if {[lindex $l 0] eq $inst} {
            if {![regsub -nocase "(\\s$key=)\[^\\s\]+" $l "\\1$v" l]} { error "$inst has no $key" }
            incr hit
        }
        lappend out $l
    }
    if {$hit != 1} { error "$inst found $hit times" }
    return [join $out \n]
}
# the line 'lvs: CELL: Netgen N errors, M unpaired resistor segments' of an LVS run: {N M}
proc lvs_parts {out} {
    if {![regexp {Netgen (\d+) errors, (\d+) unpaired resistor segments} $out -> a b]} {
        error "no Netgen / segment line in the gate's output"
    }
    return [list $a $b]
}

# --- the real cell, and its LVS netlist, pex netlist and LEF ------------------------------------
set R [file join $T real]
set MAG [file join $R out nabra_ptat.mag]
set LAYNET [file join $R lvs nabra_ptat.lvs.spice]
set PEX [file join $R pex nabra_ptat.pex.spice]
set LEF [file join $R nabra_ptat.lef]

test real_cell_passes_lvs_pex_lef {
    lassign [build_layout [file join $root layout nabra_ptat.tcl] [file join $R out]] st out
    assert {$st == 0} "layout script failed: [lindex [split $out \n] end]"
    set out [must_pass [gate lvs.tcl -mag $MAG -sch $SCH -pins $PINS -tsv $R/lvs.tsv -work $R/lvs]]
    assert {[lvs_parts $out] eq {0 0}} "Netgen or the segment check counted errors"
    assert {[tsv $R/lvs.tsv lvs_errors] == 0 && [tsv $R/lvs.tsv lvs_port_order_errors] == 0}
    must_pass [gate extract.tcl -mag $MAG -sch $SCH -pins $PINS -out $PEX -ignore "VDD VSS Collector Base"]
    must_pass [gate extract.tcl -check 1 -sch $SCH -pins $PINS -out $PEX]
    must_pass [gate lef.tcl -mag $MAG -sch $SCH -pins $PINS -lef $LEF -tsv $R/lef.tsv -area $R/area.tsv -work $R/lef]
    assert {[tsv $R/lef.tsv lef_pin_errors] == 0}
}
set SCHTEXT [read_text $SCH]
set LAYTEXT [read_text $LAYNET]

# --- the devices the cases change, found by connection in the schematic netlist ------------------
# Instance names may change with the design; nodes A, B, E, O, X, T keep their names.
set NET [so::read_subckt $SCH nabra_ptat]
# the one instance of a model matching MODEL whose node at position POS (any position when POS is
# "") is NODE
proc inst_at {model pos node} {
    set hit {}
    foreach n [dict get $::NET order] {
        set d [dict get $::NET insts $n]
        if {![string match $model [dict get $d model]]} continue
        set nodes [dict get $d nodes]
        if {($pos eq "" && $node in $nodes) || ($pos ne "" && [lindex $nodes $pos] eq $node)} { lappend hit $n }
    }
    if {[llength $hit] != 1} { error "[llength $hit] instances of $model on node $node ($hit), want one" }
    return [lindex $hit 0]
}
# The series chains of resistor segments (model MODEL): two segments are in series through a
# node that only their two ends touch. Returns {from to {segments in order from FROM}} each.
proc res_chains {model} {
    set uses {}
    foreach n [dict get $::NET order] {
        set d [dict get $::NET insts $n]
        set nodes [dict get $d nodes]
        set res [expr {[dict get $d model] eq $model}]
        foreach x $nodes i [lsearch -all $nodes *] {
            dict lappend uses $x [expr {$res && $i < 2 ? $n : ""}]
        }
    }
    # a node inside a chain: two uses, both the end of a segment
    set inner {apply {{uses x} {
        set u [dict get $uses $x]
        expr {[llength $u] == 2 && [lsearch -exact $u ""] < 0}
    }}}
    set chains {}; set seen {}
    foreach n [dict get $::NET order] {
        set d [dict get $::NET insts $n]
        if {[dict get $d model] ne $model || $n in $seen} continue
        foreach from [lrange [dict get $d nodes] 0 1] {
            if {[{*}$inner $uses $from]} continue
            set segs {}; set cur $n; set at $from
            while 1 {
                lappend segs $cur
                set e [lrange [dict get $::NET insts $cur nodes] 0 1]
                set at [lindex $e [expr {[lindex $e 0] eq $at}]]
                if {![{*}$inner $uses $at]} break
                set cur [lsearch -inline -exact -not [dict get $uses $at] $cur]
            }
            lappend chains [list $from $at $segs]
            lappend seen {*}$segs
            break
        }
    }
    if {[llength $seen] != [llength [lsort -unique $seen]]} { error "a segment in two chains: $chains" }
    return $chains
}
set RMODEL sky130_fd_pr__res_xhigh_po_0p35
set CHAINS [res_chains $RMODEL]
# the PTAT resistor: the chain with one end at B and the other not at VSS (the CTAT chains run
# from A and from B to VSS)
set PTAT {}
foreach c $CHAINS {
    lassign $c from to segs
    if {$to eq "B"} { lassign [list $to $from [lreverse $segs]] from to segs }
    if {$from eq "B" && $to ne "VSS"} { lappend PTAT $segs }
}
if {[llength $PTAT] != 1} {
    puts "FAIL ptat_chain_found: [llength $PTAT] chains from B to a node other than VSS in $SCH: $CHAINS"
    exit 1
}
set PTAT [lindex $PTAT 0]
# the segment the one-segment cases change: one inside the chain (neither end)
set RSEGI [lindex $PTAT [expr {([llength $PTAT] - 1) / 2}]]
# MOS: the OTA input on A (its gate), one unit; MiM: the start-up capacitor on X (W 20 L 20), a
# single capacitor (the seven on E are in parallel, where Netgen would compare their sum)
set MOSI [inst_at *fet* 1 A]
set MIMI [inst_at *cap_mim* "" X]
puts "# devices changed: MOS $MOSI (gate on A), MiM $MIMI (on X), resistor segment $RSEGI of\
      the PTAT chain $PTAT; chains: [join [lmap c $CHAINS {format "%s..%s %d" {*}[lrange $c 0 1] [llength [lindex $c 2]]}] {, }]"

# --- LVS: device sizes just past the setup's 1 %, both sides ------------------------------------
# runs LVS of the real layout netlist against schematic text TEXT; returns {status output}
set nlvs 0
proc lvs_with_sch {text {lay ""}} {
    set d [file join $::T lvs [incr ::nlvs]]
    set f [write $d/sch.spice $text]
    if {$lay eq ""} { set lay $::LAYNET }
    set r [gate lvs.tcl -lay $lay -sch $f -pins $::PINS -tsv $d/lvs.tsv -work $d/work]
    return [list {*}$r $d/lvs.tsv]
}
# MOS: the OTA input on A; MiM: the start-up capacitor on X; both judged by Netgen itself
foreach {inst kind} [list $MOSI mos $MIMI mim] {
    foreach key {W L} {
        foreach {f tag} {1.0125 plus_1p25pct 0.9875 minus_1p25pct} {
            test lvs_${kind}_[string tolower $key]_${tag}_fails [list apply {{inst key f} {
                lassign [lvs_with_sch [scale_param $::SCHTEXT $inst $key $f]] st out t
                must_fail [list $st $out] $t lvs_errors
                assert {[lindex [lvs_parts $out] 0] > 0} "Netgen itself did not count it"
            }} $inst $key $f]
        }
        foreach {f tag} {1.005 plus_0p5pct 0.995 minus_0p5pct} {
            test lvs_${kind}_[string tolower $key]_${tag}_passes [list apply {{inst key f} {
                lassign [lvs_with_sch [scale_param $::SCHTEXT $inst $key $f]] st out t
                must_pass [list $st $out]
                assert {[tsv $t lvs_errors] == 0}
            }} $inst $key $f]
        }
    }
}
# Resistor: one segment inside the PTAT chain drawn with its L changed. Netgen merges the series
# chain and compares the sum, where 1.25 % of one segment of six is 0.2 %: it passes; the
# per-segment check is what fails it. Both verdicts are printed.
foreach {f tag} {1.0125 plus_1p25pct 0.9875 minus_1p25pct} {
    test lvs_res_segment_l_${tag}_fails_segment_check [list apply {{f} {
        lassign [lvs_with_sch [scale_param $::SCHTEXT $::RSEGI L $f]] st out t
        must_fail [list $st $out] $t lvs_errors
        lassign [lvs_parts $out] ng seg
        say "Netgen alone: $ng errors; per-segment check: $seg unpaired segments"
        foreach l [lsearch -all -inline [split $out \n] {lvs: resistor segments:*}] { say $l }
        assert {$ng == 0} "expected Netgen alone to pass a 1.25 % change of one segment (it counted $ng)"
        assert {$seg > 0} "the per-segment check did not count it"
    }} $f]
}
foreach {f tag} {1.005 plus_0p5pct 0.995 minus_0p5pct} {
    test lvs_res_segment_l_${tag}_passes [list apply {{f} {
        lassign [lvs_with_sch [scale_param $::SCHTEXT $::RSEGI L $f]] st out t
        must_pass [list $st $out]
        assert {[lvs_parts $out] eq {0 0}}
    }} $f]
}
test lvs_res_all_segments_l_plus_1p25pct_fails_netgen_too {
    set t $SCHTEXT
    foreach r $PTAT { set t [scale_param $t $r L 1.0125] }
    lassign [lvs_with_sch $t] st out f
    must_fail [list $st $out] $f lvs_errors
    lassign [lvs_parts $out] ng seg
    say "Netgen alone: $ng errors; per-segment check: $seg unpaired segments"
    # every segment of the chain unpaired on both sides
    set want [expr {2 * [llength $PTAT]}]
    assert {$ng > 0 && $seg == $want} "want Netgen above 0 and $want unpaired segments"
}
# The segment's width is its model (res_xhigh_po_0p35): the layout netlist carries no W, and a W
# written on the schematic's card fails whatever its value, even the model's own 0.35 um. So
# the resistor's W cannot be moved just past the tolerance; this case shows why.
test lvs_res_w_on_card_fails_at_any_value {
    set lines {}
    foreach l [split $SCHTEXT \n] {
        if {[lindex $l 0] eq $RSEGI} { regsub {(\sL=\S+)} $l {\1 W=0.35} l }
        lappend lines $l
    }
    lassign [lvs_with_sch [join $lines \n]] st out t
    set card [lsearch -inline -glob [split [read_text [file join [file dirname $t] sch.spice]] \n] "$RSEGI *"]
    assert {[string match "* L=* W=0.35 *" $card]} "W not placed on $RSEGI: $card"
    say "card: $card"
    must_fail [list $st $out] $t lvs_errors
}
# pnp: multiplicity exact; XQ2 is drawn m=8 (eight units in the layout)
foreach m {7 9} {
    test lvs_pnp_m8_to_${m}_fails [list apply {{m} {
        lassign [lvs_with_sch [set_param $::SCHTEXT XQ2 m $m]] st out t
        must_fail [list $st $out] $t lvs_errors
    }} $m]
}
# the per-segment check itself: m expanded, one segment of several off, sizes on one side only
test lvs_segment_check_units {
    set seg {apply {{path l args} {
        dict create path $path kind x model sky130_fd_pr__res_xhigh_po_0p35 params [dict create l $l {*}$args] nodes {a b s} n [so::multiplicity [dict create {*}$args] $path]
    }}}
    set lay [list [{*}$seg XX1/X0 81.4] [{*}$seg XX2/X0 81.4] [{*}$seg XX3/X0 81.4]]
    assert {[so::segment_diffs $lay [list [{*}$seg X1 81.4 m 3 mult 3]]] eq {}} "m=3 against three segments"
    set d [so::segment_diffs $lay [list [{*}$seg X1 81.4 m 2 mult 2]]]
    assert {[llength $d] == 1} "m=2 against three segments: $d"
    say [lindex $d 0]
    set d [so::segment_diffs $lay [list [{*}$seg X1 81.4] [{*}$seg X2 81.4] [{*}$seg X3 82.42]]]
    assert {[llength $d] == 2} "one segment of three off by 1.25 %: $d"
    foreach l $d { say $l }
    expect_fail { so::multiplicity {m 2 mult 3} X1 } "*undecided*"
    expect_fail { so::multiplicity {mult 2} X1 } "*undecided*"
    expect_fail { so::multiplicity {m 1.5} X1 }
}

# --- port order: declared as data, and the same swap in both netlists ----------------------
test lvs_ports_same_swap_in_both_netlists_fails {
    set d [file join $T ports both]
    set s [write $d/sch.spice [swap_ports $SCHTEXT nabra_ptat]]
    set l [write $d/lay.spice [swap_ports $LAYTEXT nabra_ptat]]
    set out [must_fail [gate lvs.tcl -lay $l -sch $s -pins $PINS -tsv $d/lvs.tsv -work $d/work] \
                 $d/lvs.tsv lvs_port_order_errors]
    foreach x [lsearch -all -inline [split $out \n] {lvs: port order:*}] { say $x }
    # the two netlists agree with each other; only the declared order tells
    assert {[llength [so::port_order_diffs [so::subckt_ports $l nabra_ptat] [so::subckt_ports $s nabra_ptat]]] == 0}
    assert {[tsv $d/lvs.tsv lvs_errors] == 0} "expected Netgen to match (pins by name)"
}
test lvs_ports_declared_order_differs_fails {
    set d [file join $T ports declared]
    set p [write $d/pins.tsv "cell\tports\nnabra_ptat\tVDD IOUT VSS\n"]
    must_fail [gate lvs.tcl -lay $LAYNET -sch $SCH -pins $p -tsv $d/lvs.tsv -work $d/work] \
        $d/lvs.tsv lvs_port_order_errors
}
foreach {tag text} [list missing "" header "cell ports\nnabra_ptat\tVDD VSS IOUT\n" \
                        nocell "cell\tports\nother\tVDD VSS IOUT\n" \
                        garbled "cell\tports\nnabra_ptat VDD VSS IOUT\n" \
                        twice "cell\tports\nnabra_ptat\tVDD VSS IOUT\nnabra_ptat\tVDD VSS IOUT\n"] {
    test lvs_pins_file_${tag}_fails [list apply {{tag text} {
        set d [file join $::T pins $tag]
        set p [expr {$tag eq "missing" ? "$d/none.tsv" : [write $d/pins.tsv $text]}]
        must_fail [gate lvs.tcl -lay $::LAYNET -sch $::SCH -pins $p -tsv $d/lvs.tsv -work $d/work] $d/lvs.tsv
    }} $tag $text]
}

# --- Netgen's final verdict ------------------------------------------------------------------
# A stand-in 'netgen' on PATH that writes the given report files (FAKE_REP, FAKE_JSON).
set fakebin [file join $T fakebin]
fake_tool $fakebin/netgen {#!/usr/bin/env tclsh
# stand-in for netgen in tests/test_lvs_gates.tcl: copies the reports it is given
set rep [lindex $argv end-1]
file copy -force $env(FAKE_REP) $rep
file copy -force $env(FAKE_JSON) [file rootname $rep].json
exit 0
}
# local: this stand-in copies the report it is given (test_layout_gates' writes damaged ones)
proc with_fake_netgen {rep body} {
    set vars [list PATH "$::fakebin:$::env(PATH)" FAKE_REP $rep FAKE_JSON [file join $::R lvs lvs.json]]
    uplevel 1 [list with_env $vars $body]
}
set REP [read_text [file join $R lvs lvs.rep]]
# the real report with its final verdict replaced by VERDICT
proc rep_with_verdict {verdict} {
    set n [regsub {Final result: Circuits match uniquely\.} $::REP "Final result: $verdict" t]
    if {$n != 1} { error "the real report has no single final verdict to replace" }
    return $t
}
test lvs_fake_netgen_real_report_passes {
    with_fake_netgen [file join $R lvs lvs.rep] {
        must_pass [gate lvs.tcl -lay $LAYNET -sch $SCH -pins $PINS -tsv $T/verdict/real.tsv -work $T/verdict/real]
    }
}
foreach {tag verdict} {do_not_match {Netlists do not match.}
                       port_errors {Circuits match uniquely with port errors.}
                       symmetries {Circuits match with 2 symmetries.}
                       subcell_failed {Subcell(s) failed matching.}} {
    test lvs_final_verdict_${tag}_fails [list apply {{tag verdict} {
        set f [write $::T/verdict/$tag.rep [rep_with_verdict $verdict]]
        # an earlier comparison in the same report still says 'match uniquely'
        assert {[regexp -line {^Netlists match uniquely\.$} [read_text $f]]} "no earlier 'match uniquely' line"
        set bad [so::check_netgen_report $f]
        assert {[llength $bad]} "so::check_netgen_report passed it"
        with_fake_netgen $f {
            must_fail [gate lvs.tcl -lay $::LAYNET -sch $::SCH -pins $::PINS -tsv $::T/verdict/$tag.tsv \
                           -work $::T/verdict/$tag] $::T/verdict/$tag.tsv lvs_errors
        }
    }} $tag $verdict]
}
test lvs_final_verdict_property_errors_fails {
    set f [write $T/verdict/prop.rep [rep_with_verdict "Circuits match uniquely.\nProperty errors were found."]]
    with_fake_netgen $f {
        must_fail [gate lvs.tcl -lay $LAYNET -sch $SCH -pins $PINS -tsv $T/verdict/prop.tsv \
                       -work $T/verdict/prop] $T/verdict/prop.tsv lvs_errors
    }
}
test lvs_final_verdict_empty_fails {
    set f [write $T/verdict/empty.rep [rep_with_verdict ""]]
    with_fake_netgen $f {
        must_fail [gate lvs.tcl -lay $LAYNET -sch $SCH -pins $PINS -tsv $T/verdict/empty.tsv \
                       -work $T/verdict/empty] $T/verdict/empty.tsv
    }
}

# --- extraction: device counts, garbled and cut netlists ---------------------------------------
set PEXTEXT [read_text $PEX]
set nx 0
proc pex_check {text {sch ""}} {
    set d [file join $::T pex [incr ::nx]]
    set f [write $d/x.pex.spice $text]
    if {$sch eq ""} { set sch $::SCH } else { set sch [write $d/sch.spice $sch] }
    return [gate extract.tcl -check 1 -sch $sch -pins $::PINS -out $f]
}
# the lines of the pex copy with card NAME replaced by NEW (a list of lines; empty removes it)
proc pex_edit {name new} {
    set out {}; set hit 0
    foreach l [split $::PEXTEXT \n] {
        if {[lindex $l 0] eq $name} { lappend out {*}$new; incr hit } else { lappend out $l }
    }
    if {$hit != 1} { error "card $name found $hit times" }
    return [join $out \n]
}
# the first card of MODEL in the pex copy
proc pex_card {model} {
    foreach l [split $::PEXTEXT \n] {
        if {[string match X* $l] && [lsearch -exact $l $model] >= 0} { return $l }
    }
    error "no $model card"
}
set PFET [pex_card sky130_fd_pr__pfet_g5v0d10v5]
set RSEG [pex_card sky130_fd_pr__res_xhigh_po_0p35]
test pex_counts_equal_schematic {
    set out [must_pass [pex_check $PEXTEXT]]
    say [lindex [gate_lines $out] end]
}
test pex_device_removed_fails {
    must_fail [pex_check [pex_edit [lindex $PFET 0] {}]] ""
}
test pex_resistor_segment_removed_fails {
    must_fail [pex_check [pex_edit [lindex $RSEG 0] {}]] ""
}
test pex_device_duplicated_fails {
    must_fail [pex_check [pex_edit [lindex $PFET 0] [list $PFET "X9999 [lrange $PFET 1 end]"]]] ""
}
foreach m {7 9} {
    test pex_schematic_pnp_m8_to_${m}_fails [list apply {{m} {
        must_fail [pex_check $::PEXTEXT [set_param $::SCHTEXT XQ2 m $m]] ""
    }} $m]
}
# a card garbled in place (model name, a parameter value, its nodes), or a card added that
# cannot be read (junk, a parasitic with one node, an R whose value is not a number)
foreach {tag lines} [list \
        model [list "[lrange $PFET 0 4] sky130_fd_pr__pfet_g5v0d1#v5 [lrange $PFET 6 end]"] \
        value [list [regsub { w=(\S+)} $PFET { w=\1x}]] \
        nodes [list "[lrange $PFET 0 2] [lrange $PFET 5 end]"] \
        junk [list $PFET "@@ 0x1f ?? garbage"] \
        parasitic [list $PFET "C9999 VDD"] \
        rvalue [list $PFET "R9999 VDD VSS twelve"]] {
    test pex_garbled_card_${tag}_fails [list apply {{lines} {
        foreach l $lines { say "card: $l" }
        must_fail [pex_check [pex_edit [lindex $::PFET 0] $lines]] ""
    }} $lines]
}
test pex_cut_in_half_fails {
    must_fail [pex_check [first_half $PEX]] ""
}
test pex_no_parasitic_resistor_fails {
    set t [join [lsearch -all -inline -not -regexp [split $PEXTEXT \n] {^R}] \n]
    must_fail [pex_check $t] ""
}
test pex_ports_swapped_fails {
    must_fail [pex_check [swap_ports $PEXTEXT nabra_ptat]] ""
}
test pex_missing_mag_fails {
    set out $T/pex/nomag/x.pex.spice
    must_fail [gate extract.tcl -mag $T/nothing/nabra_ptat.mag -sch $SCH -pins $PINS -out $out] $out
}
test pex_missing_netlist_fails {
    must_fail [gate extract.tcl -check 1 -sch $SCH -pins $PINS -out $T/nothing/x.pex.spice] ""
}

# --- LEF: pins with a PORT and a RECT on a metal layer ----------------------------------------
set LEFTEXT [read_text $LEF]
set nl 0
proc lef_check {text {pins ""}} {
    set d [file join $::T lef [incr ::nl]]
    set f [write $d/x.lef $text]
    if {$pins eq ""} { set pins $::PINS }
    return [list {*}[gate lef.tcl -check 1 -lef $f -sch $::SCH -pins $pins -tsv $d/lef.tsv \
                         -area $d/area.tsv] $d/lef.tsv]
}
# the PIN block of NAME in the real LEF
proc pin_block {name} {
    if {![regexp "\n(  PIN $name\n.*?\n  END $name)\n" $::LEFTEXT -> b]} { error "no PIN $name block" }
    return $b
}
proc lef_pin_replaced {name new} {
    set b [pin_block $name]
    set i [string first $b $::LEFTEXT]
    return [string replace $::LEFTEXT $i [expr {$i + [string length $b] - 1}] $new]
}
set IOUTB [pin_block IOUT]
foreach {tag text} [list \
        extra_pin [lef_pin_replaced IOUT "$IOUTB\n[string map {IOUT IBIAS} $IOUTB]"] \
        renamed_pin [lef_pin_replaced IOUT [string map {IOUT IOUT2} $IOUTB]] \
        no_rect [lef_pin_replaced IOUT [regsub -line {^\s*RECT .*$\n} $IOUTB {}]] \
        no_port [lef_pin_replaced IOUT [regsub {\n    PORT\n.*?\n    END} $IOUTB {}]] \
        rect_on_li1 [lef_pin_replaced IOUT [string map {"LAYER met3" "LAYER li1"} $IOUTB]] \
        rect_on_poly [lef_pin_replaced IOUT [string map {"LAYER met3" "LAYER poly"} $IOUTB]]] {
    test lef_${tag}_fails [list apply {{text} {
        lassign [lef_check $text] st out t
        must_fail [list $st $out] $t lef_pin_errors
        foreach l [lrange [gate_lines $out] 0 end-1] { say $l }
    }} $text]
}
test lef_pin_on_met1_passes {
    lassign [lef_check [lef_pin_replaced IOUT [string map {"LAYER met3" "LAYER met1"} $IOUTB]]] st out t
    must_pass [list $st $out]
    assert {[tsv $t lef_pin_errors] == 0}
}
test lef_declared_pins_differ_fails {
    set p [write $T/lef/pins_other.tsv "cell\tports\nnabra_ptat\tVDD VSS IREF\n"]
    lassign [lef_check $LEFTEXT $p] st out t
    must_fail [list $st $out] $t lef_pin_errors
    foreach l [lrange [gate_lines $out] 0 end-1] { say $l }
}
foreach {tag text} [list \
        rect_three_numbers [lef_pin_replaced IOUT [regsub {RECT (\S+) (\S+) (\S+) (\S+) ;} $IOUTB {RECT \1 \2 \3 ;}]] \
        port_without_end [lef_pin_replaced IOUT [regsub {\n    END\n} $IOUTB "\n"]] \
        rect_before_layer [lef_pin_replaced IOUT [regsub -line {^\s*LAYER met3 ;$\n} $IOUTB {}]] \
        pin_twice [lef_pin_replaced IOUT "$IOUTB\n$IOUTB"]] {
    test lef_garbled_${tag}_fails [list apply {{text} {
        lassign [lef_check $text] st out t
        must_fail [list $st $out] $t
    }} $text]
}

# --- the committed view against the written one: the message on a planted fault --------------
# The pnp collector ring taps removed at both ends of the row pass DRC and LVS; only the LEF
# changes. The view comparison (tests/test_views.tcl) must say what changed and that an
# unintended change is a fault, not a view to commit.
test view_change_named_on_pnp_taps_removed {
    set d [file join $T taps]
    set s [patched_script pnp_collector_taps.patch $d]
    lassign [build_layout $s [file join $d out]] st out
    assert {$st == 0} "patched layout script failed: [lindex [split $out \n] end]"
    set o [must_pass [gate lvs.tcl -mag $d/out/nabra_ptat.mag -sch $SCH -pins $PINS -tsv $d/lvs.tsv -work $d/lvs]]
    say "LVS passes it: [lindex [gate_lines $o] end]"
    must_pass [gate lef.tcl -mag $d/out/nabra_ptat.mag -sch $SCH -pins $PINS -lef $d/nabra_ptat.lef \
                   -tsv $d/lef.tsv -area $d/area.tsv -work $d/lef]
    set changes [so::lef_diff_summary $LEFTEXT [read_text $d/nabra_ptat.lef] nabra_ptat]
    assert {[llength $changes]} "the written LEF did not change"
    set msg [so::lef_change_message $LEFTEXT [read_text $d/nabra_ptat.lef] nabra_ptat]
    say $msg
    assert {[string match *ANTENNA* $msg]} "the message does not name the antenna areas"
    assert {[string match {*fault*} $msg] && [string match {*only together with the layout change*} $msg]}
}
test view_change_summary_names_each_kind {
    set t [lef_pin_replaced IOUT "$IOUTB\n[string map {IOUT IBIAS} $IOUTB]"]
    assert {[regexp {SIZE (\S+) BY (\S+) ;} $t all w h]} "no SIZE in the LEF"
    set t [string map [list $all "SIZE $w BY [format %.3f [expr {$h + 0.06}]] ;"] $t]
    regsub {(LAYER met1 ;\n\s+RECT )\S+} $t {\10.500} t
    set c [so::lef_diff_summary $LEFTEXT $t nabra_ptat]
    foreach l $c { say $l }
    assert {[lsearch -glob $c {PIN IBIAS added}] >= 0} "no added pin"
    assert {[lsearch -glob $c {SIZE *}] >= 0} "no SIZE line"
    assert {[lsearch -glob $c {OBS met1:*}] >= 0} "no OBS line"
    assert {[so::lef_diff_summary $LEFTEXT $LEFTEXT nabra_ptat] eq {}} "a LEF differs from itself"
    set c [so::lef_diff_summary $LEFTEXT [first_half $LEF] nabra_ptat]
    assert {[llength $c] == 1 && [string match *written* [lindex $c 0]]} "a cut LEF is not reported unreadable: $c"
}

test flow_results_untouched {
    set now [flow_results]
    assert {$now eq $::flow_before} "the tests changed files of the flow under build/ or views/"
}

harness_done

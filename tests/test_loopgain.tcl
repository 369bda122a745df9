#!/usr/bin/env tclsh
# Tests of the loop-gain bench (bench/loopgain.tcl and bench/loopgain.control; the break, the
# double injection and the margins in bench/bench_lib.tcl) and of the check of the design
# targets of issue 6 item 4 (phase_margin, gain_margin, railstep_deviation, railstep_recovery in
# signoff/check_lib.tcl) on planted results. The rail-step bench itself: tests/test_railstep.tcl.
# Runs on copies under build/tests/loopgain/; needs the flow's netlists (make netlist signoff).
source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] gate_helpers.tcl]
source [file join $harness::root lib nabra.tcl]
source [file join $harness::root bench bench_lib.tcl]
source [file join $harness::root signoff check_lib.tcl]
set R $harness::root
set W [test_folder loopgain]
set TB [file join $R build xschem tb_nabra_ptat_dc.spice]
set PEX [file join $R build pex nabra_ptat.pex.spice]
set flow_before [flow_results]

proc runner {args} { return [run_cmd tclsh [file join $::R bench loopgain.tcl] {*}$args] }
# the last line of a command's output
proc lastline {out} { return [lindex [gate_lines $out] end] }
# the cards of a block whose first word is NAME (case-insensitive)
proc card {block name} {
    foreach l [split $block \n] { if {[string equal -nocase [lindex $l 0] $name]} { return $l } }
    error "no card $name"
}
proc close_to {a b tol what} {
    if {abs($a - $b) > $tol} { error "$what: [format %.6g $a] against [format %.6g $b] (tolerance $tol)" }
}

# === the break, found by connection ================================================================
# This test's own reading of a DUT block (not bench::loop_break): the gain-stage NMOS (a kit nfet
# with gate E and a diffusion terminal on O) and every capacitor between E and O (a C card, or a
# kit capacitor), each as a list of instance names.
proc gain_devices {block} {
    set out {}
    foreach l [split [bench::join_cards $block] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {[string match -nocase x* [lindex $w 0]] && [llength $w] >= 6 && [string match -nocase sky130_fd_pr__nfet_* [lindex $w 5]]
            && [string equal -nocase [lindex $w 2] E] && ([string equal -nocase [lindex $w 1] O] || [string equal -nocase [lindex $w 3] O])} {
            lappend out [lindex $w 0]
        }
    }
    return $out
}
proc eo_caps {block} {
    set out {}
    foreach l [split [bench::join_cards $block] \n] {
        set w [regexp -all -inline {\S+} $l]
        if {!([string match -nocase c* [lindex $w 0]] || ([string match -nocase x* [lindex $w 0]] && [string match -nocase sky130_fd_pr__cap_* [lindex $w 3]]))} { continue }
        if {[lsort [string toupper [lrange $w 1 2]]] eq {E O}} { lappend out [lindex $w 0] }
    }
    return $out
}
# the block with CARDS added before its .ends (a planted copy; the flow's netlists are not touched)
proc with_cards {block cards} {
    set lines [split [bench::join_cards $block] \n]
    set end [lsearch -regexp $lines {^\.[eE][nN][dD][sS]}]
    return [join [linsert $lines $end {*}$cards] \n]
}
# the number of cards of a block with NODE on them
proc cards_on {block node} {
    set n 0
    foreach l [split $block \n] { if {[lsearch -exact $l $node] >= 0} { incr n } }
    return $n
}
# The core has no Miller capacitor between E and O (its compensation is the MiM capacitors from E
# to VSS): on the real schematic the break moves no capacitor and leaves those on E. That a
# capacitor between E and O moves with the break is proved on a copy of the schematic's block with
# a MiM capacitor between E and O planted in it (XCEO_PLANT, 10 x 10 um), written to
# build/tests/loopgain/planted_mim_sch.spice.
set PLANT_MIM "XCEO_PLANT E O sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1"
test break_schematic_at_the_gain_stage_output {
    set block [lindex [bench::split_subckt [read_text $::TB] nabra_ptat] 0]
    set g [gain_devices $block]
    assert {[llength $g] == 1} "gain devices by connection: {$g}"
    set br [bench::loop_break $block O]
    set b [dict get $br block]
    assert {[string equal -nocase [dict get $br gain] $g]} "gain device [dict get $br gain], by connection $g"
    assert {[dict get $br caps] eq [eo_caps $block]} "capacitors moved: {[dict get $br caps]}, between E and O: {[eo_caps $block]}"
    assert {[lrange [card $b $g] 1 4] eq {LGBREAK E VSS VSS}} "gain device card: [card $b $g]"
    assert {[lrange [card $b Vlginj] 1 2] eq {O LGBREAK} && [lrange [card $b Ilginj] 1 2] eq {0 O}} "injection sources"
    assert {[dict get $br x] eq "LGBREAK" && [dict get $br y] eq "O"} "sides [dict get $br x] [dict get $br y]"
    # every other card unchanged (the capacitors from E to VSS among them), LGBREAK on nothing else
    set n [cards_on $b LGBREAK]
    assert {$n == 2 + [llength [dict get $br caps]]} "LGBREAK on $n cards"
    assert {[llength [split $b \n]] == [llength [split [bench::join_cards $block] \n]] + 2} "card count"
    set ne [cards_on [bench::join_cards $block] E]
    assert {[cards_on $b E] == $ne} "cards on E: [cards_on $b E], $ne before the break"
    say "schematic: gain device $g, capacitors between E and O moved: [expr {[llength [dict get $br caps]] ? [join [dict get $br caps] {, }] : "none"}]"
    # the planted copy: the MiM between E and O moves to LGBREAK with the gain device's drain
    set pb [with_cards $block [list $::PLANT_MIM]]
    write [file join $::W planted_mim_sch.spice] "$pb\n"
    set br [bench::loop_break $pb O]
    set b [dict get $br block]
    assert {[dict get $br caps] eq {XCEO_PLANT}} "planted: capacitors moved: {[dict get $br caps]}"
    assert {[lrange [card $b XCEO_PLANT] 1 2] eq {E LGBREAK}} "planted Miller capacitor card: [card $b XCEO_PLANT]"
    assert {[cards_on $b LGBREAK] == 3} "planted: LGBREAK on [cards_on $b LGBREAK] cards"
    say "planted copy: moved [join [dict get $br caps] {, }]: [card $b XCEO_PLANT]"
}
# The extracted netlist: the gain device's drain may be named its source, and a parasitic
# capacitance between E and O (a C card) must move with the break, as every capacitor between E
# and O does. On the real extracted netlist the capacitors moved must be exactly those this test
# finds between E and O (no MiM: the layout has none there). A copy with a MiM capacitor and a
# parasitic capacitance planted between O and E (terminals in that order) proves both kinds move
# whichever terminal comes first.
test break_extracted_netlist_drain_named_source_and_parasitic_capacitor {
    nabra::need_file $::PEX "extracted netlist"
    set block [lindex [bench::split_subckt [read_text $::PEX] nabra_ptat] 0]
    set g [gain_devices $block]
    assert {[llength $g] == 1} "gain devices by connection: {$g}"
    set br [bench::loop_break $block O]
    set c [card [dict get $br block] [dict get $br gain]]
    assert {[string equal -nocase [dict get $br gain] $g]} "gain device [dict get $br gain], by connection $g"
    assert {[string equal -nocase [lindex $c 2] E] && "LGBREAK" in [lrange $c 1 3] && "O" ni [lrange $c 1 3]} "gain device: $c"
    set want [eo_caps $block]
    assert {[dict get $br caps] eq $want} "capacitors moved: {[dict get $br caps]}, between E and O: {$want}"
    foreach x $want { assert {"LGBREAK" in [lrange [card [dict get $br block] $x] 1 2]} "$x not moved" }
    say "extracted: gain device [dict get $br gain], moved [expr {[llength $want] ? [join [lmap x $want {card [dict get $br block] $x}] {; }] : "none"}]"
    set pb [with_cards $block {"XCEO_PLANT O E sky130_fd_pr__cap_mim_m3_1 l=10 w=10" "CEO_PLANT O E 0.5f"}]
    set br [bench::loop_break $pb O]
    set kinds {}
    foreach x [dict get $br caps] { lappend kinds [string toupper [string index $x 0]] }
    assert {"X" in $kinds && "C" in $kinds && [dict get $br caps] eq [eo_caps $pb]} "the MiM capacitor and the parasitic E-O capacitance must both move: [dict get $br caps]"
    foreach x {XCEO_PLANT CEO_PLANT} { assert {[lrange [card [dict get $br block] $x] 1 2] eq {LGBREAK E}} "planted: [card [dict get $br block] $x]" }
    say "planted copy: moved [join [dict get $br caps] {, }]"
}
test break_at_e_moves_the_gain_stage_input {
    # on the planted copy of the schematic (a MiM between E and O, see above): the gain device's
    # gate and the capacitor's E terminal move; the capacitors from E to VSS stay on E (the OTA's side)
    set block [with_cards [lindex [bench::split_subckt [read_text $::TB] nabra_ptat] 0] [list $::PLANT_MIM]]
    set g [gain_devices $block]
    set br [bench::loop_break $block E]
    set b [dict get $br block]
    assert {[lrange [card $b $g] 1 2] eq {O LGBREAK} && [lrange [card $b XCEO_PLANT] 1 2] eq {LGBREAK O}} "cards"
    assert {[lrange [card $b Vlginj] 1 2] eq {LGBREAK E} && [lrange [card $b Ilginj] 1 2] eq {0 LGBREAK}} "sources"
    assert {[cards_on $b LGBREAK] == 4} "LGBREAK on [cards_on $b LGBREAK] cards"
    assert {[cards_on $b E] == [cards_on $block E] - 2 + 1} "cards on E: [cards_on $b E]"
}
# the runner on a DUT copy without the gain device, and with it twice: it must fail, by name
set dutblock [lindex [bench::split_subckt [read_text $TB] nabra_ptat] 0]
set joined [bench::join_cards $dutblock]
set GAIN [lindex [gain_devices $dutblock] 0]
# a DC reference for these runs, which stop before ngspice
set FAKEDC [write [file join $W fake_dc.tsv] "pex\ttt\tkit\tdc\timaster\t27\t1.8\t9e-08\n"]
foreach {case edit} {
    removed {regsub -line -nocase "^$::GAIN .*\n" $text {} text}
    twice   {regsub -line -nocase "^$::GAIN (.*)\$" $text "&\n${::GAIN}2 \\1" text}
} {
    test "runner_fails_gain_device_$case" {
        assert {$::GAIN ne ""} "no gain device by connection in the schematic"
        set text [string map [list $::dutblock $::joined] [read_text $::TB]]
        eval $edit
        set f [write [file join $::W dut_$case.spice] $text]
        lassign [runner -view pex -corner tt -resmodel kit -out [file join $::W run_$case] -tb $::TB -dut $f \
                     -iref $::FAKEDC -temps 27 -vdds 1.8] st out
        if {$st == 0} { error "the runner passed" }
        say "runner exit $st: [lastline $out]"
        set want [expr {"$case" eq "removed" ? "*found 0 times*" : "*found 2 times*${::GAIN}2*"}]
        assert {[string match -nocase $want $out]} "wrong reason"
        assert {![file exists [file join $::W run_$case results.tsv]]} "results left behind"
    }
}

# === the margins: decisions on synthetic loop gains =================================================
# samples of T(f) = K / prod(1 + j f/p) * zfac (zfac: a complex factor per frequency, optional)
proc sampled {k poles {sign 1} {fmax 1e9}} {
    set rows {}
    for {set i 0} {$i <= 220} {incr i} {
        set f [expr {0.01 * 10 ** ($i / 20.0)}]
        if {$f > $fmax * 1.0001} break
        set t [list [expr {$sign * $k}] 0.0]
        foreach p $poles { set t [bench::cdiv $t [list 1.0 [expr {$f / $p}]]] }
        lappend rows [list $f $t]
    }
    return $rows
}
# closed-form margins of T = K / prod(1 + j f/p): {fu pm f180 gm}, by bisection in log f
proc analytic {k poles} {
    set mag {{k poles f} { set m $k; foreach p $poles { set m [expr {$m / hypot(1, $f / $p)}] }; return $m }}
    set ph {{poles f} { set s 0; foreach p $poles { set s [expr {$s - atan($f / $p) * 180 / acos(-1)}] }; return $s }}
    set lo -2.0; set hi 9.0
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[apply $mag $k $poles [expr {10 ** $mid}]] > 1} { set lo $mid } else { set hi $mid }
    }
    set fu [expr {10 ** $lo}]
    set pm [expr {180 + [apply $ph $poles $fu]}]
    set lo -2.0; set hi 9.0
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2}]
        if {[apply $ph $poles [expr {10 ** $mid}]] > -180} { set lo $mid } else { set hi $mid }
    }
    set f180 [expr {10 ** $lo}]
    set gm [expr {-20 * log10([apply $mag $k $poles $f180])}]
    return [list $fu $pm $f180 $gm]
}
test margins_of_a_three_pole_loop_match_the_formula {
    set m [bench::loop_margins [sampled 500 {10 1e4 1e5}]]
    lassign [analytic 500 {10 1e4 1e5}] fu pm f180 gm
    close_to [dict get $m pm] $pm 0.1 "phase margin"
    close_to [dict get $m gm] $gm 0.05 "gain margin"
    close_to [expr {[dict get $m fu] / $fu}] 1 0.005 "unity-gain frequency"
    close_to [dict get $m t0_db] [expr {20 * log10(500)}] 0.01 "DC loop gain"
}
test margins_refuse_a_loop_gain_negative_at_dc {
    set msg [expect_fail { bench::loop_margins [sampled 500 {10 1e4 1e5} -1] } "*not within 5 deg of 0*"]
    say "loop_margins: $msg"
}
test margins_refuse_a_loop_gain_that_never_reaches_1 {
    set msg [expect_fail { bench::loop_margins [sampled 0.5 {10 1e4 1e5}] } "*never crosses 1*"]
    say "loop_margins: $msg"
}
test margins_gain_margin_inf_only_when_the_loop_gain_has_fallen_below_the_floor {
    # two poles: the phase never reaches -180 deg; |T| at 1 GHz is far below -40 dB
    set m [bench::loop_margins [sampled 500 {10 1e4}]]
    assert {[dict get $m gm] == Inf && [string match "*never reaches -180*" [dict get $m note]]} "gm [dict get $m gm]: [dict get $m note]"
    say "loop_margins: gain margin [dict get $m gm]: [dict get $m note]"
    # the same loop swept only to 30 kHz, where |T| is still above -40 dB: undecided, an error
    set msg [expect_fail { bench::loop_margins [sampled 500 {10 1e4} 1 3e4] } "*gain margin is undecided*"]
    say "loop_margins: $msg"
}
# samples given as {f |T| phase-in-degrees}, turned into {f T}
proc polar {pts} {
    return [lmap p $pts {
        lassign $p f m ph
        set r [expr {$ph * acos(-1) / 180}]
        list $f [list [expr {$m * cos($r)}] [expr {$m * sin($r)}]]
    }]
}
test margins_take_the_least_over_several_crossings_in_either_order {
    # three unity-gain crossings and two phase crossings of -180 deg, the least margin of each
    # kind first in one set and last in the other; the margins expected from the same linear
    # interpolation in log frequency (dB and degrees), written out here
    set a [expr {20.0 / (20 + 20 * log10(2))}]
    set b [expr {20 * log10(2) / (20 * log10(2) + 20)}]
    set lg [expr {20 * log10(0.02)}]
    foreach {name pts pm gm} [list \
        pm_least_last_gm_least_first \
            {{1 10 0} {10 0.5 -100} {100 2 -120} {1000 0.1 -150} {1e4 0.01 -190} {1e5 0.02 -170} {1e6 0.001 -200}} \
            [expr {180 - 120 - 30 * $b}] [expr {-(-20 + 0.75 * -20)}] \
        pm_least_first_gm_least_last \
            {{1 10 0} {10 0.5 -150} {100 2 -60} {1000 0.1 -90} {1e4 0.001 -190} {1e5 0.02 -170} {1e6 0.001 -200}} \
            [expr {180 - 150 * $a}] [expr {-($lg + (-60 - $lg) / 3.0)}]] {
        set m [bench::loop_margins [polar $pts]]
        say [format "%s: %d unity-gain crossings, PM %.3f deg (expected %.3f), GM %.3f dB (expected %.3f)" \
            $name [dict get $m ncross] [dict get $m pm] $pm [dict get $m gm] $gm]
        assert {[dict get $m ncross] == 3} "[dict get $m ncross] crossings"
        close_to [dict get $m pm] $pm 1e-6 "$name: phase margin"
        close_to [dict get $m gm] $gm 1e-6 "$name: gain margin"
    }
}
test margins_a_phase_crossing_below_unity_gain_is_a_negative_gain_margin {
    # five poles at 10 Hz and a DC gain of 1e6: the phase passes -180 deg while |T| > 1
    set m [bench::loop_margins [sampled 1e6 {10 10 10 1e5 1e6}]]
    assert {[dict get $m gm] < 0} "gain margin [dict get $m gm]"
    assert {[dict get $m pm] < 0} "phase margin [dict get $m pm]"
    say "loop_margins: gain margin [format %.2f [dict get $m gm]] dB, phase margin [format %.2f [dict get $m pm]] deg"
}

# === the method on a loop of known gain (tests/cases/loopgain/twopole.spice) =========================
set A [file join $W analytic]
proc analytic_run {out iref} {
    set text [read_text [file join $::R tests cases loopgain twopole.spice]]
    lassign [bench::split_subckt $text nabra_ptat] block rest
    set br [bench::loop_break $block O]
    set tb "x1 vdd 0 iout nabra_ptat\nVDD vdd 0 dc 1.8 pwl(0 1.8 1 1.8)\nVOUT iout 0 dc 0.9 pwl(0 0.9 1 0.9)\n"
    set p [dict create dutall "$rest\n[dict get $br block]" tbrest $tb inst x1 tcinc ""]
    set pre "set temps = ( 27 )\nset vdds = ( 1.8 )\nset npd = 20\nset fstart = 0.01\nset fstop = 1e9\n"
    set rows [bench::run_deck $out "loop of known gain" "* no model library: a loop of ideal elements" "" $p $pre \
        [bench::loopgain_control x1 $br] 300 sky130A]
    return [bench::loopgain_measure $out $rows 27 1.8 $iref 1]
}
test known_loop_measured_within_tolerance_of_its_formula {
    lassign [analytic_run $::A 1e-7] rows msg
    say "bench: $msg"
    set got {}
    foreach r $rows { dict set got [lindex $r 1] [lindex $r 4] }
    lassign [analytic 500 {10 1e4 1e5}] fu pm f180 gm
    say [format "formula: T0 %.2f dB, fu %.4g Hz, PM %.2f deg, GM %.3f dB" [expr {20*log10(500)}] $fu $pm $gm]
    # tolerances: the sweep's 20 points a decade, interpolated linearly in log frequency
    close_to [dict get $got phase_margin] $pm 0.2 "phase margin (deg)"
    close_to [dict get $got gain_margin] $gm 0.1 "gain margin (dB)"
    close_to [expr {[dict get $got unity_gain_freq] / $fu}] 1 0.01 "unity-gain frequency (ratio)"
    close_to [dict get $got dc_loop_gain] [expr {20 * log10(500)}] 0.02 "DC loop gain (dB)"
}
test known_loop_needs_the_double_injection {
    # either injection alone is wrong by about the impedance ratio (1 at DC here): the test circuit
    # tells the double injection from a single one
    set v [bench::read_injection [file join $::A lg_v_27_1.8.dat]]
    set i [bench::read_injection [file join $::A lg_i_27_1.8.dat]]
    lassign [lindex $v 0] f vx vy
    lassign [lindex $i 0] f - - iv
    set tv [lindex [bench::cneg [bench::cdiv $vx $vy]] 0]
    set ix [bench::cneg $iv]
    set ti [lindex [bench::cneg [bench::cdiv $ix [bench::cadd $ix {1 0}]]] 0]
    say [format "at %g Hz: voltage injection alone %.1f, current injection alone %.1f, the loop gain 500" $f $tv $ti]
    assert {abs($tv / 500.0 - 1) > 0.5 && abs($ti / 500.0 - 1) > 0.5} "a single injection came within 50 % of T"
}
test injection_data_garbled_or_cut_fails {
    # copies of the known loop's two injection files: a word in a number, a column missing, the
    # current run cut short; each must stop the measurement, never give margins
    set rows {{loopgain imaster 27 1.8 1e-07}}
    foreach {name edit pattern} {
        word   {regsub {(\n\s*\S+\s+)\S+} $v {\1x1.0} v} "*not a number*"
        column {regsub {(\n[^\n]*\S)\s+\S+\s*\n} $v "\\1\n" v} "*want 7 columns*"
        cut    {set i [join [lrange [split $i \n] 0 100] \n]} "*have * and * frequencies*"
    } {
        set d [file join $::W garbled_$name]
        file mkdir $d
        set v [read_text [file join $::A lg_v_27_1.8.dat]]
        set i [read_text [file join $::A lg_i_27_1.8.dat]]
        eval $edit
        write [file join $d lg_v_27_1.8.dat] $v
        write [file join $d lg_i_27_1.8.dat] $i
        set msg [expect_fail { bench::loopgain_measure $d $rows 27 1.8 1e-7 1 } $pattern]
        say "$name: $msg"
    }
}
test operating_point_off_the_dc_bench_fails {
    set msg [expect_fail { analytic_run [file join $::W analytic_off] 1.02e-7 } "*not the running state*"]
    say "loopgain_measure: $msg"
}

# === independent check on the real circuit: another break point, the loop gain in closed form =======
# The bench (break at the gain stage's output, Middlebrook's formula) against the same loop broken
# at the gain stage's input (node E) and combined by this test's own closed form of the two
# injection runs: with a = v(x) of the voltage run and b = the current from x to y of the current
# run, 1 + T = 1 / (a + b + 2) (Tian's method gives the same loop gain from the same two runs).
set Q [file join $W real]
set DCREF [file join $R build sim sch tt_kit_dc results.tsv]
test independent_check_at_tt_27C_1V8_schematic {
    nabra::need_file $::DCREF "DC results of the flow (make sim-sch)"
    lassign [runner -view sch -corner tt -resmodel kit -out [file join $::Q O] -tb $::TB -dut $::TB \
                 -iref $::DCREF -temps 27 -vdds 1.8] st out
    assert {$st == 0} "bench failed: [lastline $out]"
    set got {}
    foreach l [split [string trim [read_text [file join $::Q O results.tsv]]] \n] { dict set got [lindex [split $l \t] 4] [lindex [split $l \t] 7] }
    lassign [runner -view sch -corner tt -resmodel kit -out [file join $::Q E] -tb $::TB -dut $::TB \
                 -iref $::DCREF -temps 27 -vdds 1.8 -break E] st out
    assert {$st == 0} "bench at E failed: [lastline $out]"
    set v [bench::read_injection [file join $::Q E lg_v_27_1.8.dat]]
    set i [bench::read_injection [file join $::Q E lg_i_27_1.8.dat]]
    set rows {}
    foreach rv $v ri $i {
        lassign $rv f a
        set b [bench::cneg [lindex $ri 3]]
        set t [bench::cadd [bench::cdiv {1 0} [bench::cadd [bench::cadd $a $b] {2 0}]] {-1 0}]
        lappend rows [list $f $t]
    }
    set m [bench::loop_margins $rows]
    say [format "bench (break at O, Middlebrook): PM %.3f deg, GM %.3f dB, fu %.5g Hz, T0 %.3f dB" \
        [dict get $got phase_margin] [dict get $got gain_margin] [dict get $got unity_gain_freq] [dict get $got dc_loop_gain]]
    say [format "check (break at E, closed form): PM %.3f deg, GM %.3f dB, fu %.5g Hz, T0 %.3f dB" \
        [dict get $m pm] [dict get $m gm] [dict get $m fu] [dict get $m t0_db]]
    close_to [dict get $got phase_margin] [dict get $m pm] 1.0 "phase margin (deg)"
    close_to [dict get $got gain_margin] [dict get $m gm] 0.3 "gain margin (dB)"
    close_to [expr {[dict get $got unity_gain_freq] / [dict get $m fu]}] 1 0.02 "unity-gain frequency (ratio)"
    close_to [dict get $got dc_loop_gain] [dict get $m t0_db] 0.1 "DC loop gain (dB)"
    # the tolerances are tight enough: a loop gain off by a factor of 2 moves the gain margin by
    # 6 dB and the phase margin by more than 1 deg here, and a sign error is refused
    set m2 [bench::loop_margins [lmap r $rows {list [lindex $r 0] [bench::cmul [lindex $r 1] {2 0}]}]]
    set dpm [expr {abs([dict get $m2 pm] - [dict get $m pm])}]
    set dgm [expr {abs([dict get $m2 gm] - [dict get $m gm])}]
    say [format "a factor of 2 would move PM by %.2f deg and GM by %.2f dB" $dpm $dgm]
    assert {$dpm > 1.0 && $dgm > 0.3} "the comparison would not catch a factor of 2"
    expect_fail { bench::loop_margins [lmap r $rows {list [lindex $r 0] [bench::cneg [lindex $r 1]]}] } "*not within 5 deg*"
}

# === the check of the design targets of item 4 on planted results ===================================
# Passing results of the loop-gain and rail-step benches on the full grid, added to the planted
# passing set of tests/test_check.tcl (tests/cases/check/pass).
set railvdds $check::railstep_supplies
proc item4_lines {view} {
    set out {}
    set k 0
    foreach c {tt ff ss} {
        foreach rm {kit tc} {
            foreach t {-20 27 85} {
                foreach v {1.8 3.6} {
                    lappend out [join [list $view $c $rm loopgain phase_margin $t $v [expr {50 + $k % 7}]] \t]
                    lappend out [join [list $view $c $rm loopgain gain_margin $t $v [expr {12 + ($k % 5) * 0.5}]] \t]
                    lappend out [join [list $view $c $rm loopgain unity_gain_freq $t $v 2.3e4] \t]
                    lappend out [join [list $view $c $rm loopgain dc_loop_gain $t $v 40.6] \t]
                    incr k
                }
                foreach v $::railvdds s {1 -1 1 -1} {
                    lappend out [join [list $view $c $rm railstep deviation $t $v [expr {$s * (1 + ($k % 3) * 0.5)}]] \t]
                    lappend out [join [list $view $c $rm railstep trecover $t $v [expr {(5 + $k % 4) * 1e-6}]] \t]
                    incr k
                }
            }
        }
    }
    return $out
}
set ITEM4 {phase_margin gain_margin railstep_deviation railstep_recovery}
# a case folder: the passing set plus the item-4 lines, with EDITS applied to the lines of VIEW:
#   {set VIEW CORNER RM BENCH QTY TEMP VDD VALUE}, {drop VIEW GLOB}, {append VIEW LINE}
proc plant {name edits} {
    set dir [file join $::W check $name]
    file delete -force $dir
    file mkdir [file dirname $dir]
    file copy [file join $::R tests cases check pass] $dir
    foreach view {sch pex} {
        set f [file join $dir sim $view results.tsv]
        set lines [concat [split [string trimright [read_text $f] \n] \n] [item4_lines $view]]
        foreach e $edits {
            lassign $e op v
            if {$v ne $view} continue
            switch -- $op {
                set {
                    lassign $e - - c rm b q t vdd val
                    set hit 0
                    set lines [lmap l $lines {
                        set x [split $l \t]
                        if {[lrange $x 0 4] eq [list $view $c $rm $b $q] && [lindex $x 5] == $t && [lindex $x 6] == $vdd} {
                            incr hit; lset x 7 $val; join $x \t
                        } else { set l }
                    }]
                    if {$hit != 1} { error "plant $name: $hit lines match {$e}" }
                }
                drop {
                    set n [llength $lines]
                    set lines [lsearch -all -inline -not -glob $lines [lindex $e 2]]
                    if {[llength $lines] == $n} { error "plant $name: nothing matches {$e}" }
                }
                append { lappend lines [lindex $e 2] }
            }
        }
        write $f "[join $lines \n]\n"
    }
    write [file join $dir met.txt] "[join $::ITEM4 \n]\n"
    return $dir
}
# runs the check on a case folder: {status output table-lines}
proc run_check {dir} {
    lassign [run_cmd tclsh [file join $::R signoff check.tcl] -results [file join $dir sim] -signoff [file join $dir signoff] \
                 -out [file join $dir out] -met [file join $dir met.txt]] st out
    set table {}
    if {[file exists [file join $dir out table.tsv]]} { set table [check::read_table [file join $dir out table.tsv]] }
    return [list $st $out $table]
}
# the verdict line of ROW for VIEW (resistor model 'all')
proc vline {table row view} {
    foreach l $table { if {[dict get $l row] eq $row && [dict get $l view] eq $view && [dict get $l resmodel] eq "all"} { return $l } }
    error "no verdict line for $row $view"
}
proc show {l} { return "[dict get $l row] [dict get $l view]: [dict get $l figure] [dict get $l unit] at [dict get $l worst], limit [dict get $l limit]: [dict get $l status]" }
# a case must give STATUS for ROW on VIEW, with the check's exit status ST; prints the verdict
proc expect_row {name edits row view status st} {
    lassign [run_check [plant $name $edits]] s out table
    if {$s == 2} { error "the check could not run: [lastline $out]" }
    set l [vline $table $row $view]
    if {$status ne "PASS" || $s != 0} {
        say "check exit $s: [show $l]"
        foreach p $table {
            if {[dict get $p row] eq $row && [dict get $p view] eq $view && [dict get $p resmodel] ne "all" && [dict get $p status] ne "PASS"} {
                say "  part [dict get $p resmodel]: [dict get $p status]: [dict get $p note]"
            }
        }
    }
    assert {[dict get $l status] eq $status} "[show $l]"
    assert {$s == $st} "check exit $s, want $st"
    return $l
}

test check_item4_targets_pass_on_the_passing_set {
    lassign [run_check [plant pass {}]] st out table
    assert {$st == 0} "check exit $st: [lastline $out]"
    foreach row $::ITEM4 { foreach view {sch pex} { assert {[dict get [vline $table $row $view] status] eq "PASS"} "[show [vline $table $row $view]]" } }
}
# just past and at each limit, at one point (the rest passing)
foreach {name edit row status st} {
    pm_44.99 {set pex ss tc loopgain phase_margin -20 1.8 44.99} phase_margin FAIL 1
    pm_45    {set pex ss tc loopgain phase_margin -20 1.8 45}    phase_margin PASS 0
    gm_9.99  {set sch ff kit loopgain gain_margin 85 3.6 9.99}   gain_margin FAIL 1
    gm_10    {set sch ff kit loopgain gain_margin 85 3.6 10}     gain_margin PASS 0
    gm_inf   {set sch ff kit loopgain gain_margin 85 3.6 inf}    gain_margin PASS 0
    dev_+5.001 {set pex tt kit railstep deviation 27 3.4 5.001}  railstep_deviation FAIL 1
    dev_+5     {set pex tt kit railstep deviation 27 3.4 5}      railstep_deviation PASS 0
    dev_-5.001 {set sch ss tc railstep deviation -20 3.2 -5.001} railstep_deviation FAIL 1
    dev_-5     {set sch ss tc railstep deviation -20 3.2 -5}     railstep_deviation PASS 0
    rec_25.001us {set sch tt tc railstep trecover 85 3.29 2.5001e-05} railstep_recovery FAIL 1
    rec_25us     {set sch tt tc railstep trecover 85 3.29 2.5e-05}    railstep_recovery PASS 0
    rec_inf      {set pex ff kit railstep trecover -20 3.31 inf}      railstep_recovery FAIL 1
    rec_negative {set pex ff kit railstep trecover -20 3.31 -1e-06}   railstep_recovery FAIL 1
} {
    test "check_$name" [list expect_row $name [list $edit] $row [lindex $edit 1] $status $st]
}
test check_gain_margin_inf_is_named_in_the_note {
    lassign [run_check [plant gm_inf_note {{set sch ff kit loopgain gain_margin 85 3.6 inf}}]] st out table
    foreach l $table {
        if {[dict get $l row] eq "gain_margin" && [dict get $l view] eq "sch" && [dict get $l resmodel] eq "kit"} { set note [dict get $l note] }
    }
    assert {[string match "*infinite at ff/85C/3.6V*phase never reaches -180*" $note]} "note: $note"
    say "note: $note"
}
# missing data: a corner, a supply end, a step, a whole bench of one view
foreach {name edit row view status} {
    no_corner_ff  {drop pex "pex\tff\tkit\tloopgain\tphase_margin\t*"} phase_margin pex FAIL
    no_supply_3.6 {drop sch "sch\t*\tloopgain\tgain_margin\t*\t3.6\t*"} gain_margin sch FAIL
    no_step_3.4   {drop sch "sch\t*\trailstep\tdeviation\t*\t3.4\t*"} railstep_deviation sch FAIL
    no_recovery_tc {drop pex "pex\t*\ttc\trailstep\ttrecover\t*"} railstep_recovery pex {NOT BUILT}
    no_loopgain_pex {drop pex "pex\t*\tloopgain\t*"} phase_margin pex {NOT BUILT}
} {
    test "check_missing_$name" [list expect_row $name [list $edit] $row $view $status 1]
}
test check_garbled_and_nan_lines_are_hard_failures {
    foreach {name edit} {
        garbled {append sch "sch\ttt\tkit\tloopgain\tphase_margin\t27\t1.8"}
        word    {set sch tt kit loopgain phase_margin 27 1.8 sixty}
        nan     {set pex tt tc railstep trecover 27 3.4 nan}
    } {
        lassign [run_check [plant $name [list $edit]]] st out table
        say "$name: check exit $st: [lindex [split [string trim $out] \n] 0]"
        assert {$st == 2} "$name: check exit $st"
    }
}
# least and greatest on unequal values, in both orders
proc rec {view c rm b q t v val} { return [list $view $c $rm $b $q [expr {double($t)}] [expr {double($v)}] [check::value $val] "planted"] }
test check_least_and_greatest_in_both_orders {
    set targets [check::read_spec [file join $::R spec targets.tsv] {target}]
    set cond [check::conditions [check::read_corners [file join $::R spec corners.tsv]]]
    # the re-arm cases of the design target rearm_time, as signoff/check.tcl gives them
    dict set cond rearm [check::read_rearm [file join $::R spec rearm.tsv]]
    foreach {q row a b want at} {
        phase_margin phase_margin {tt 27 1.8 60} {ff 85 3.6 47} 47 ff/85C/3.6V
        gain_margin  gain_margin  {tt 27 1.8 20} {ss -20 1.8 11} 11 ss/-20C/1.8V
    } {
        set r1 [rec sch {*}[lrange $a 0 0] kit loopgain $q {*}[lrange $a 1 end]]
        set r2 [rec sch {*}[lrange $b 0 0] kit loopgain $q {*}[lrange $b 1 end]]
        foreach recs [list [list $r1 $r2] [list $r2 $r1]] {
            set lines [check::evaluate_targets $targets $cond {sch} $recs {}]
            set l [vline $lines $row sch]
            assert {[dict get $l figure] == $want && [string match "*$at" [dict get $l worst]]} "$row: [show $l]"
        }
    }
    foreach {q row a b want at} {
        deviation railstep_deviation {tt 27 3.4 3} {ss 85 3.2 -4} 4 ss/85C/3.2V
        trecover  railstep_recovery  {tt 27 3.4 2e-05} {ff -20 3.31 1e-05} 20 tt/27C/3.4V
    } {
        set r1 [rec sch {*}[lrange $a 0 0] tc railstep $q {*}[lrange $a 1 end]]
        set r2 [rec sch {*}[lrange $b 0 0] tc railstep $q {*}[lrange $b 1 end]]
        foreach recs [list [list $r1 $r2] [list $r2 $r1]] {
            set lines [check::evaluate_targets $targets $cond {sch} $recs {}]
            set l [vline $lines $row sch]
            assert {[dict get $l figure] == $want && [string match "*$at" [dict get $l worst]]} "$row: [show $l]"
        }
    }
}

test flow_results_untouched {
    assert {[flow_results] eq $::flow_before} "the tests changed files of the flow under build/ or views/"
}
harness_done

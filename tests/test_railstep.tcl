#!/usr/bin/env tclsh
# Tests of the rail-step bench (bench/railstep.tcl, bench/railstep.control) on a stand-in DUT
# whose answer to a supply step is known in closed form (tests/cases/railstep/standin.spice): the
# deviation with its sign, a step down told from its return edge (a stand-in that answers rising
# edges only), the recovery time, a recovery past the hold (inf), and the runner's refusals (not
# settled before a step, a DC reference off the running state, a missing reference). The check
# of the design targets railstep_deviation and railstep_recovery: tests/test_loopgain.tcl.
# Runs on copies under build/tests/railstep/; needs the flow's ramp bench netlist (make netlist).
source [file join [file dirname [info script]] harness.tcl]
source [file join [file dirname [info script]] gate_helpers.tcl]
source [file join $harness::root lib nabra.tcl]
set R $harness::root
set W [test_folder railstep]
set TBR [file join $R build xschem tb_nabra_ptat_ramp.spice]
set STAND [file join $R tests cases railstep standin.spice]
set flow_before [flow_results]

proc runner {args} { return [run_cmd tclsh [file join $::R bench railstep.tcl] {*}$args] }
proc lastline {out} { return [lindex [gate_lines $out] end] }
# a DC reference for the stand-in: I0 at every 50 mV of the supply range, at each temperature
proc dcref {file i0} {
    set l {}
    foreach t {-20 27 85} {
        for {set k 0} {$k <= 36} {incr k} { lappend l [join [list pex tt kit dc imaster $t [format %.2f [expr {1.8 + 0.05 * $k}]] $i0] \t] }
    }
    return [write $file "[join $l \n]\n"]
}
# results of a run folder: dict "quantity temp vdd" -> value
proc results {dir} {
    set d {}
    foreach l [split [string trim [read_text [file join $dir results.tsv]]] \n] {
        lassign [split $l \t] v c r b q t vdd val
        dict set d "$q $t $vdd" $val
    }
    return $d
}

# The stand-in's closed form (its header): 100 nA (1 + k h), k = 5/V, h the high-pass of the
# supply (tau = 20 us) or its inverse or its positive part; a step dV with a 1 us linear edge gives
# h = dV (tau/tr)(1 - exp(-tr/tau)) at the end of the edge, then h exp(-(t - tr)/tau).
set k 5.0; set tau 20e-6; set tr 1e-6
proc expected_dev {dv} { return [expr {100.0 * $::k * $dv * ($::tau / $::tr) * (1 - exp(-$::tr / $::tau))}] }
# back within 1 % of 100 nA for good: |k h| = 0.01, from the start of the edge
proc expected_rec {dv} {
    set h [expr {abs($dv) * ($::tau / $::tr) * (1 - exp(-$::tr / $::tau))}]
    return [expr {$::tr + $::tau * log($::k * $h / 0.01)}]
}

set OK [file join $W standin]
set DC [dcref [file join $W dc_100n.tsv] 1e-07]
test standin_runs {
    nabra::need_file $::TBR "ramp bench netlist"
    # the fine-step window widened to 150 us: the stand-in's 100 mV recovery ends at 78.7 us
    lassign [runner -view pex -corner tt -resmodel kit -out $::OK -tb $::TBR -dut $::STAND -iref $::DC -window 1.5e-4] st out
    assert {$st == 0} "the bench failed: [lastline $out]"
    assert {[dict size [results $::OK]] == 24} "[dict size [results $::OK]] results"
}
# -20 C: the current follows the supply; 27 C: the sense inverted; 85 C: rising edges only
foreach {t case sign} {-20 follows 1 27 inverted -1 85 rising_only 0} {
    test "standin_${case}_deviation_and_recovery" {
        set d [results $::OK]
        foreach {v dv} {3.31 0.01 3.29 -0.01 3.4 0.1 3.2 -0.1} {
            set dev [dict get $d "deviation $t $v"]
            set rec [dict get $d "trecover $t $v"]
            if {$sign == 0} {
                # a step down moves nothing within its hold (its return edge comes after it)
                set wdev [expr {$dv > 0 ? [expected_dev $dv] : 0.0}]
                set wrec [expr {$dv > 0 ? [expected_rec $dv] : 0.0}]
            } else {
                set wdev [expr {$sign * [expected_dev $dv]}]
                set wrec [expected_rec $dv]
            }
            say [format "%s C, step to %s V: deviation %+.3f %% (closed form %+.3f), recovery %.2f us (closed form %.2f)" \
                $t $v $dev $wdev [expr {$rec * 1e6}] [expr {$wrec * 1e6}]]
            # tolerances: 1 % of the deviation (0.01 % absolute near 0), 0.3 us of the recovery
            assert {abs($dev - $wdev) <= max(0.01, 0.01 * abs($wdev))} "deviation $dev, want $wdev"
            assert {abs($rec - $wrec) <= 0.3e-6} "recovery $rec, want $wrec"
        }
    }
}
test standin_recovery_past_the_hold_is_inf {
    # held 50 us: the 10 mV step is back in the band by 32.7 us, the 100 mV step only at 78.7 us
    set dir [file join $::W hold50]
    lassign [runner -view pex -corner tt -resmodel kit -out $dir -tb $::TBR -dut $::STAND -iref $::DC \
                 -temps -20 -steps {0.01 0.1} -hold 5e-5 -window 4e-5] st out
    assert {$st == 0} "the bench failed: [lastline $out]"
    set d [results $dir]
    say "hold 50 us: recovery [dict get $d {trecover -20 3.31}] s (10 mV), [dict get $d {trecover -20 3.4}] (100 mV)"
    assert {[dict get $d {trecover -20 3.4}] eq "inf"} "100 mV: [dict get $d {trecover -20 3.4}]"
    assert {abs([dict get $d {trecover -20 3.31}] - [expected_rec 0.01]) <= 0.3e-6} "10 mV: [dict get $d {trecover -20 3.31}]"
}
test standin_recovery_after_the_fine_step_window_is_unmeasured {
    # the default 60 us window: the 10 mV step is back by 32.7 us (measured), the 100 mV step at
    # 78.7 us, where the steps are up to -tmax long: nan (unmeasured), which the check fails
    set dir [file join $::W window60]
    lassign [runner -view pex -corner tt -resmodel kit -out $dir -tb $::TBR -dut $::STAND -iref $::DC \
                 -temps -20 -steps {0.01 0.1}] st out
    assert {$st == 0} "the bench failed: [lastline $out]"
    set d [results $dir]
    say "window 60 us: recovery [dict get $d {trecover -20 3.31}] s (10 mV), [dict get $d {trecover -20 3.4}] (100 mV)"
    assert {[dict get $d {trecover -20 3.4}] eq "nan"} "100 mV: [dict get $d {trecover -20 3.4}]"
    assert {abs([dict get $d {trecover -20 3.31}] - [expected_rec 0.01]) <= 0.3e-6} "10 mV: [dict get $d {trecover -20 3.31}]"
    assert {[string match "*LATE railstep -20: recovery at*" [read_text [file join $dir ngspice.log]]]} "no LATE line in the log"
}
test standin_with_a_grid_too_coarse_is_unmeasured {
    # breakpoints every 2 us: steps in the window grow past the 0.5 us limit (BADSTEP), so every
    # step's deviation and recovery are nan, which the check fails
    set dir [file join $::W grid2u]
    lassign [runner -view pex -corner tt -resmodel kit -out $dir -tb $::TBR -dut $::STAND -iref $::DC \
                 -temps -20 -steps {0.01 0.1} -window 1.5e-4 -grid 2e-6] st out
    assert {$st == 0} "the bench failed: [lastline $out]"
    set d [results $dir]
    foreach k {{deviation -20 3.31} {trecover -20 3.31} {deviation -20 3.4} {trecover -20 3.4}} {
        assert {[dict get $d $k] eq "nan"} "$k: [dict get $d $k]"
    }
    set bad [regexp -all -line {^BADSTEP railstep} [read_text [file join $dir ngspice.log]]]
    say "$bad BADSTEP lines; every result nan"
    assert {$bad == 2} "$bad BADSTEP lines, want 2"
}
test runner_refuses_a_window_as_long_as_the_hold {
    lassign [runner -view pex -corner tt -resmodel kit -out [file join $::W longwin] -tb $::TBR -dut $::STAND \
                 -iref $::DC -temps 27 -hold 5e-5] st out
    assert {$st != 0 && [string match "*must be shorter than the hold*" $out]} "exit $st: [lastline $out]"
    say "runner exit $st: [lastline $out]"
}
test runner_fails_when_not_settled_before_a_step {
    # the 100 mV step first, held 50 us: its return edge has not died away when the next starts
    set dir [file join $::W unsettled]
    lassign [runner -view pex -corner tt -resmodel kit -out $dir -tb $::TBR -dut $::STAND -iref $::DC \
                 -temps -20 -steps {0.1 0.01} -hold 5e-5 -window 4e-5] st out
    assert {$st != 0} "the bench passed"
    say "runner exit $st: [lastline $out]"
    assert {[string match "*not settled*" $out]} "wrong reason"
    assert {![file exists [file join $dir results.tsv]]} "results left behind"
}
test runner_fails_on_a_dc_reference_off_the_running_state {
    set dir [file join $::W offref]
    lassign [runner -view pex -corner tt -resmodel kit -out $dir -tb $::TBR -dut $::STAND \
                 -iref [dcref [file join $::W dc_102n.tsv] 1.02e-07] -temps 27] st out
    assert {$st != 0} "the bench passed"
    say "runner exit $st: [lastline $out]"
    assert {[string match "*running state*" $out]} "wrong reason"
}
test runner_fails_without_its_dc_reference {
    lassign [runner -view pex -corner tt -resmodel kit -out [file join $::W noref] -tb $::TBR -dut $::STAND \
                 -iref [file join $::W none.tsv] -temps 27] st out
    assert {$st != 0} "the bench passed"
    say "runner exit $st: [lastline $out]"
}
test runner_fails_on_a_step_out_of_the_supply_range {
    lassign [runner -view pex -corner tt -resmodel kit -out [file join $::W range] -tb $::TBR -dut $::STAND \
                 -iref $::DC -temps 27 -steps {0.5}] st out
    assert {$st != 0 && [string match "*supply range*" $out]} "the bench passed or failed for another reason: [lastline $out]"
    say "runner exit $st: [lastline $out]"
}

test flow_results_untouched {
    assert {[flow_results] eq $::flow_before} "the tests changed files of the flow under build/ or views/"
}
harness_done

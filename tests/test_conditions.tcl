#!/usr/bin/env tclsh
# The conditions the benches actually ran at, compared with the specification's as data
# (spec/corners.tsv): process corners, temperatures, supply ends, the quiescent supply, the
# two ramps, the compliance window and the settling band, for both views (and, for the Monte
# Carlo bench, its library section, ramp and supplies); the loop-gain bench at both supply ends
# and the rail-step bench at the supplies of its steps (as the check requires).
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
source [file join $harness::root signoff check_lib.tcl]
set R $harness::root

proc ran {view} {
    set f [nabra::need_file [file join $::R build sim $view results.tsv] "$view results"]
    set d [dict create]
    foreach l [split [nabra::slurp $f] \n] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lassign [split $l \t] v c r b q t vdd val
        dict lappend d corner,$b $c
        dict lappend d temp,$b $t
        dict lappend d vdd,$b $vdd
        dict lappend d rm,$b $r
    }
    return $d
}
proc uniq {l} { return [lsort -unique -real $l] }
proc uniqs {l} { return [lsort -unique $l] }

foreach view {sch pex} {
    test "${view}_covers_every_corner_temperature_and_model" {
        set d [ran $view]
        foreach b {dc comp ramp1m ramp1u loopgain railstep} {
            assert {[dict exists $d corner,$b]} "$view: no $b results"
            assert {[uniqs [dict get $d corner,$b]] eq [lsort [nabra::corners process]]} "$view $b corners [uniqs [dict get $d corner,$b]]"
            assert {[uniq [dict get $d temp,$b]] eq [lsort -real [nabra::corners temperature]]} "$view $b temperatures"
            assert {[uniqs [dict get $d rm,$b]] eq {kit tc}} "$view $b resistor models"
        }
        set lo [nabra::corners supply_min]; set hi [nabra::corners supply_max]; set q [nabra::corners supply_quiescent]
        set v [uniq [dict get $d vdd,dc]]
        foreach need [list $lo $hi $q] { assert {$need in $v} "$view dc: supply $need V not run ($v)" }
        foreach x $v { assert {$x >= $lo && $x <= $hi} "$view dc: supply $x V outside the range" }
        assert {[uniq [dict get $d vdd,comp]] eq [lsort -real [list $lo $hi]]} "$view comp supplies [uniq [dict get $d vdd,comp]]"
        # the ramps end at both ends of the supply range and at the quiescent row's supply
        foreach b {ramp1m ramp1u} {
            assert {[uniq [dict get $d vdd,$b]] eq [lsort -real [list $lo $q $hi]]} "$view $b supplies [uniq [dict get $d vdd,$b]]"
        }
        # the loop-gain bench at both supply ends; the rail-step bench at the supplies of its steps
        assert {[uniq [dict get $d vdd,loopgain]] eq [lsort -real [list $lo $hi]]} "$view loopgain supplies [uniq [dict get $d vdd,loopgain]]"
        assert {[uniq [dict get $d vdd,railstep]] eq [lsort -real $check::railstep_supplies]} "$view railstep supplies [uniq [dict get $d vdd,railstep]]"
        # the DC bench reads the master current at every 50 mV step of the whole supply range
        set steps [uniq [dict get $d vdd,dc]]
        assert {[llength $steps] == round(($hi - $lo) / 0.05) + 1} "$view dc: [llength $steps] supply steps"
    }
}

# the temperature sweep bench: every corner and resistor model at every temperature of the sweep,
# both supply ends at each; its reported data at the reported temperatures and corners
foreach view {sch pex} {
    test "${view}_tsweep_covers_the_sweep_at_both_supply_ends" {
        set d [ran $view]
        assert {[dict exists $d corner,tsweep]} "$view: no tsweep results"
        assert {[uniqs [dict get $d corner,tsweep]] eq [lsort [nabra::corners process]]} "$view tsweep corners"
        assert {[uniq [dict get $d temp,tsweep]] eq [lsort -real [nabra::corners temperature_sweep]]} "$view tsweep temperatures [uniq [dict get $d temp,tsweep]]"
        assert {[uniqs [dict get $d rm,tsweep]] eq {kit tc}} "$view tsweep resistor models"
        set v [uniq [dict get $d vdd,tsweep]]
        assert {[lindex $v 0] == [nabra::corners supply_min] && [lindex $v end] == [nabra::corners supply_max]} "$view tsweep supplies $v"
        set f [nabra::need_file [file join $::R build sim $view reported.tsv] "$view reported data"]
        set cs {}; set tp {}; set tx {}
        foreach l [split [nabra::slurp $f] \n] {
            if {$l eq "" || [string index $l 0] eq "#"} continue
            lassign [split $l \t] - c r b q t
            lappend cs $c
            if {$c in [nabra::corners process_reported]} { lappend tx $t } else { lappend tp $t }
        }
        assert {[uniqs $cs] eq [lsort [concat [nabra::corners process] [nabra::corners process_reported]]]} "$view reported corners [uniqs $cs]"
        # the process corners report -40 and 125 C; the resistor corners (hh, ll) the binding
        # temperatures and -40/125 C in the CI form (make tsweep-full: the whole sweep)
        assert {[uniq $tp] eq [lsort -real [nabra::corners temperature_reported]]} "$view reported temperatures of the process corners [uniq $tp]"
        assert {[uniq $tx] eq [lsort -real [concat [nabra::corners temperature] [nabra::corners temperature_reported]]]} "$view reported temperatures of the resistor corners [uniq $tx]"
    }
}

test decks_use_the_specification_conditions {
    set decks [glob -nocomplain [file join $R build sim sch * deck.spice]]
    assert {[llength $decks] > 0} "no decks"
    set n 0
    foreach f $decks {
        set t [nabra::slurp $f]
        if {[string match *_tsweep [file tail [file dirname $f]]]} {
            set want [concat [nabra::corners temperature_sweep] [nabra::corners temperature_reported]]
            # a resistor corner (hh, ll): the binding temperatures in the CI form (mk/tsweep.mk)
            if {[lindex [split [file tail [file dirname $f]] _] 0] in [nabra::corners process_reported]} {
                set want [concat [nabra::corners temperature] [nabra::corners temperature_reported]]
            }
            assert {[regexp -line {^set temps = \( (.*) \)$} $t -> got] && $got eq $want} "$f: temperatures"
            assert {[regexp -line "^set vmin = [nabra::corners supply_min]\$" $t] && [regexp -line "^set vmax = [nabra::corners supply_max]\$" $t]} "$f: supply range"
            incr n
        } elseif {[string match *_dc [file tail [file dirname $f]]]} {
            assert {[regexp -line "^set clow = [nabra::corners compliance_low]\$" $t]} "$f: compliance window low end"
            assert {[regexp -line "^set cmargin = [nabra::corners compliance_rail_margin]\$" $t]} "$f: rail margin"
            incr n
        } elseif {[string match *_mc [file tail [file dirname $f]]]} {
            # the Monte Carlo bench: the kit's mismatch section of its corner, the fast ramp from
            # 0 V, both ends of the supply range
            set corner [lindex [split [file tail [file dirname $f]] _] 0]
            assert {[regexp -line "^\\.lib \\S+ ${corner}_mm\$" $t]} "$f: library section ${corner}_mm"
            assert {[regexp -line {^set tramp = (\S+)$} $t -> tr] && abs($tr - [nabra::corners ramp_fast -si]) < 1e-15} "$f: ramp"
            assert {[regexp -line {^set vdds = \( (.*) \)$} $t -> vs] && $vs eq "[nabra::corners supply_min] [nabra::corners supply_max]"} "$f: supplies"
            incr n
        } elseif {[string match *_loopgain [file tail [file dirname $f]]]} {
            assert {[regexp -line "^set temps = \\( [nabra::corners temperature] \\)\$" $t]} "$f: temperatures"
            assert {[regexp -line "^set vdds = \\( [nabra::corners supply_min] [nabra::corners supply_max] \\)\$" $t]} "$f: supply ends"
            incr n
        } elseif {[string match *_railstep [file tail [file dirname $f]]]} {
            assert {[regexp -line "^set temps = \\( [nabra::corners temperature] \\)\$" $t]} "$f: temperatures"
            incr n
        } elseif {[string match *_brownout [file tail [file dirname $f]]]} {
            # the re-arm bench: its conditions are those of spec/rearm.tsv
            set re [check::read_rearm [file join $R spec rearm.tsv]]
            assert {[regexp -line {^set temps = \( (.*) \)$} $t -> tl] && $tl eq [dict get $re temps]} "$f: temperatures"
            assert {[regexp -line {^set supply = (\S+)$} $t -> s] && $s == [dict get $re supply]} "$f: supply"
            assert {[regexp -line {^set band = (\S+)$} $t -> b] && abs($b - [dict get $re band]) < 1e-12} "$f: band"
            foreach k [dict get $re cases] {
                assert {[regexp -line "^set c = [dict get $k bench]\$" $t]} "$f: case [dict get $k bench] not run"
            }
            incr n
        } else {
            set band [expr {1.0 - [nabra::corners settle_fraction]/100.0}]
            assert {[regexp -line {^set band = (\S+)$} $t -> b] && abs($b - $band) < 1e-12} "$f: settling band"
            assert {[regexp -line {^\.param tramp=(\S+) } $t -> tr]} "$f: no ramp time"
            set want [expr {[string match *ramp1m* $f] ? [nabra::corners ramp_slow -si] : [nabra::corners ramp_fast -si]}]
            assert {abs($tr - $want) < 1e-15} "$f: ramp $tr s, specification $want s"
            incr n
        }
    }
    assert {$n == [llength $decks]}
}

test makefile_takes_its_corners_from_the_specification {
    set out [exec make -s -C $R --no-print-directory -f Makefile -f - print-corners << "print-corners:\n\t@echo \$(CORNERS) / \$(TEMPS) / \$(VSUP_MIN) \$(VSUP_MAX) \$(VSUP_Q)\n"]
    set want "[nabra::corners process] / [nabra::corners temperature] / [nabra::corners supply_min] [nabra::corners supply_max] [nabra::corners supply_quiescent]"
    assert {[string trim $out] eq $want} "Makefile: '$out', corners.tsv: '$want'"
}

harness_done

#!/usr/bin/env tclsh
# Each figure the benches report, compared with an independent simulation and calculation:
# a deck written here (not by bench/run.tcl) around the schematic's subcircuit, raw
# waveforms written by ngspice's wrdata, and the figures computed in Tcl from those points.
# Tolerances are tight enough to catch a factor of 2, a swapped edge or sense, or min for max.
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
set R $harness::root
set W [file join $R build tests independent]
file delete -force $W
file mkdir $W

# Bench results: value of one (view corner resmodel bench quantity temp vdd).
proc result {view corner resmodel bench quantity temp vdd} {
    set f [file join $::R build sim $view results.tsv]
    foreach l [split [nabra::slurp [nabra::need_file $f "bench results"]] \n] {
        set c [split $l \t]
        if {[lrange $c 0 4] eq [list $view $corner $resmodel $bench $quantity] &&
            [lindex $c 5] == $temp && [lindex $c 6] == $vdd} { return [lindex $c 7] }
    }
    error "no $bench $quantity at $corner $resmodel $temp C $vdd V in $f"
}

# The independent deck: the schematic's subcircuit as xschem writes it for simulation (taken
# here from the bench netlist), a plain supply, the load at 0.9 V.
set tbtext [nabra::slurp [nabra::need_file [file join $R build xschem tb_nabra_ptat_dc.spice] "bench netlist"]]
if {![regexp -nocase {\n(\.subckt nabra_ptat .*?\n\.ends)} $tbtext -> dutblock]} { error "no nabra_ptat subcircuit in the bench netlist" }
set dut [file join $W nabra_ptat_sim.spice]
nabra::spit $dut "$dutblock\n"
set lib [file join [nabra::kit_dir] libs.tech combined sky130.lib.spice]
nabra::spit [file join $W .spiceinit] "[nabra::slurp [file join [nabra::kit_dir] libs.tech combined spinit]]\nset num_threads=1\n"
proc deck {name supply control} {
    set d "* independent check: $name\n.lib $::lib tt\n.include $::dut\n"
    append d "Vsup s 0 $supply\nVload o 0 0.9\nXdut s 0 o nabra_ptat\n"
    append d ".control\n$control\nquit\n.endc\n.end\n"
    nabra::spit [file join $::W $name.spice] $d
    set here [pwd]; cd $::W
    set st [catch {exec timeout 600 ngspice -b $name.spice > $name.out 2>@1} msg]
    cd $here
    if {$st} { error "ngspice failed on $name: $msg" }
}
# wrdata file: columns x y (x y ...); returns list of {x y} of the first vector
proc readxy {f} {
    set pts {}
    foreach l [split [nabra::slurp [nabra::need_file $f "waveform data"]] \n] {
        set c [regexp -all -inline {\S+} $l]
        if {[llength $c] >= 2 && [string is double -strict [lindex $c 0]]} { lappend pts [lrange $c 0 1] }
    }
    if {[llength $pts] < 3} { error "too few points in $f" }
    return $pts
}
proc interp {pts x} {
    set prev ""
    foreach p $pts {
        lassign $p px py
        if {$prev ne "" && $px >= $x} {
            lassign $prev qx qy
            return [expr {$qy + ($py-$qy)*($x-$qx)/double($px-$qx)}]
        }
        set prev $p
    }
    error "x = $x outside the data"
}

# ---- DC: op points written as plain numbers
deck dcop "dc 1.8" {
foreach t -20 27 85
  option temp=$t
  foreach v 1.8 3.3 3.6
    alter Vsup dc=$v
    op
    echo OP $t $v $&i(Vload) $&i(Vsup)
    destroy all
  end
end
}
array set iload {}; array set isup {}
foreach l [split [nabra::slurp [file join $W dcop.out]] \n] {
    if {[regexp {^OP (\S+) (\S+) (\S+) (\S+)} $l -> t v il is]} { set iload($t,$v) $il; set isup($t,$v) $is }
}

test independent_dc_ran {
    assert {[array size iload] == 9} "expected 9 operating points, got [array size iload]"
}

foreach {t v} {-20 1.8 27 1.8 27 3.6 85 3.6} {
    test "imaster_matches_independent_op_${t}C_${v}V" {
        set bench [result sch tt kit dc imaster $t $v]
        set ind $iload($t,$v)
        assert {$ind > 0} "independent output current is not positive: $ind (sense)"
        assert {abs($bench/$ind - 1) < 0.01} "bench $bench A, independent $ind A"
    }
}

test iq_matches_independent_supply_current {
    # Quiescent = supply current less the delivered output; the supply source's current is
    # negative in ngspice's sense (it flows out of its + node).
    foreach t {-20 27 85} {
        set ind [expr {-$isup($t,3.3) - $iload($t,3.3)}]
        set bench [result sch tt kit dc iq $t 3.3]
        assert {$ind > 0 && abs($bench/$ind - 1) < 0.02} "$t C: bench $bench A, independent $ind A"
    }
}

test master_current_rises_with_temperature {
    # PTAT core: the sense of the slope, from the independent points.
    assert {$iload(-20,1.8) < $iload(27,1.8) && $iload(27,1.8) < $iload(85,1.8)} "slope not positive"
}

test line_sensitivity_of_the_check_matches_independent_points {
    # The check's own computation (signoff/check_lib.tcl) on the bench's records, against the
    # same figure from the independent operating points.
    source [file join $::R signoff check_lib.tcl]
    set recs {}
    foreach t {-20 27 85} {
        foreach v {1.8 3.6} {
            lappend recs [list sch tt kit dc imaster $t $v [result sch tt kit dc imaster $t $v] here]
        }
    }
    set items [dict get [check::line_sensitivity $recs 1.8 3.6] items]
    assert {[llength $items] == 3} "expected 3 line-sensitivity items: $items"
    foreach it $items {
        lassign $it s lab
        regexp {tt/(-?[0-9]+)C} $lab -> t
        set ind [expr {abs($iload($t,3.6) - $iload($t,1.8)) / $iload($t,1.8) / 1.8 * 100.0}]
        assert {abs($s - $ind) <= 0.02 + 0.1*$ind} "$lab: check $s %/V, independent $ind %/V"
    }
}

# ---- compliance: the output swept over the window, figure computed here
deck comp "dc 3.6" {
option temp=27
dc Vload 0.4 3.1 0.01
wrdata comp.dat i(Vload)
}
test compliance_matches_independent_sweep {
    set pts [readxy [file join $W comp.dat]]
    set ys {}
    foreach p $pts { if {[lindex $p 0] >= 0.4 - 1e-9 && [lindex $p 0] <= 3.1 + 1e-9} { lappend ys [lindex $p 1] } }
    set lo [tcl::mathfunc::min {*}$ys]; set hi [tcl::mathfunc::max {*}$ys]
    set ref [interp $pts 0.9]
    set ind [expr {100.0*($hi-$lo)/$ref}]
    set bench [result sch tt kit comp compliance 27 3.6]
    assert {$ind > 0} "no movement at all: $ind"
    assert {abs($bench - $ind) <= 0.1*$ind + 0.02} "bench $bench %, independent $ind %"
}

# ---- start-up: the waveform written out, settling computed here
foreach {bench tramp tstop} {ramp1u 1e-6 4e-4 ramp1m 1e-3 1.4e-3} {
    deck $bench "pwl(0 0 $tramp 1.8)" "option method=gear\noption temp=-20\ntran 0.2u $tstop 0 1u\nwrdata $bench.dat i(Vload)"
    test "tsettle_${bench}_matches_independent_waveform" {
        set pts [readxy [file join $W $bench.dat]]
        set iref $iload(-20,1.8)
        # last time the current is outside +/-10 % of the DC value
        set tlast ""
        foreach p $pts {
            lassign $p x y
            if {abs($y - $iref) > 0.1*$iref} { set tlast $x }
        }
        set yend [lindex $pts end 1]
        assert {abs($yend - $iref) <= 0.1*$iref} "the independent run did not settle: end current $yend A"
        set ind [expr {$tlast eq "" ? 0.0 : max(0.0, $tlast - $tramp)}]
        set b [result sch tt kit $bench tsettle -20 1.8]
        assert {[string is double -strict $b]} "bench tsettle is $b"
        assert {abs($b - $ind) <= max(2e-6, 0.1*$ind)} "bench $b s, independent $ind s"
    }
}

harness_done

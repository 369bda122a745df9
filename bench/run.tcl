#!/usr/bin/env tclsh
# Runs one bench of nabra_ptat in ngspice in its own run folder and writes its results.
#   tclsh bench/run.tcl -view sch|pex -corner tt|ff|ss -resmodel kit|tc -bench dc|ramp1m|ramp1u
#         -vfin V (ramp benches) -out DIR -tb TBNETLIST -dut DUTNETLIST ?-iref DCRESULTS?
#         ?-temps {-20 27 85}? ?-vcomp {1.8 3.6}? ?-vstep 0.05? ?-tdwell 5e-4? ?-timeout S?
#         ?-lib slice|full|SLICEFILE? ?-tmax S? (the ramps' time-step limit; default ramp_tmax below)
# -lib selects the model library: the slice of the corner's section (default, build/models/,
# 'make slices', bench/slice.tcl), the kit's full combined library, or a given slice file.
# The DC bench steps the supply from the low to the high end of spec/corners.tsv in -vstep
# volts, each step held -tdwell seconds (bench/dc.control says why), and reads every step.
# Both benches measure every output of the block (spec/pins.tsv: IOUT, ISRC1..4, ISNK1..4; each
# held by its own ammeter in the bench, bench::outputs): the DC bench each one's current and
# compliance, the ramp bench each one's settling time against its own DC reference (the DC
# bench's current of that output at -vfin, from -iref). A bench that lacks an output's ammeter
# fails.
# The same bench runs on the schematic or on the extracted netlist: -view selects the netlist
# (-dut) that replaces the DUT subcircuit of the xschem bench netlist.
# Output: DIR/results.tsv (view corner resmodel bench quantity temp vdd value), DIR/deck.spice,
# DIR/ngspice.log (standard output, where the RESULT lines are read) and DIR/ngspice.err (its
# messages, kept apart so that they cannot break a RESULT line). Exit non-zero if ngspice fails,
# times out, or any expected result is missing; if a node the bench names (a .nodeset on the
# DUT) is not a node of the DUT netlist; or if ngspice says it ignored a nodeset or an initial
# condition (a bench that silently lost its start-up help would judge a different circuit).
source [file join [file dirname [info script]] .. lib nabra.tcl]
source [file join [file dirname [info script]] bench_lib.tcl]

array set opt {-view sch -corner tt -resmodel kit -bench dc -vfin 1.8 -out "" -tb "" -dut ""
               -iref "" -temps {-20 27 85} -vcomp {1.8 3.6} -vload 0.9 -vstep 0.05 -tdwell 5e-4
               -timeout 900 -kit sky130A -lib slice -tmax ""}
foreach {k v} $argv {
    if {![info exists opt($k)]} { nabra::die "unknown option $k" }
    set opt($k) $v
}
# time-step limits of the ramp benches (s)
set ramp_tmax [dict create ramp1u 5e-7 ramp1m 2e-6]
foreach k {-out -tb -dut} { if {$opt($k) eq ""} { nabra::die "option $k is required" } }
if {$opt(-view) ni {sch pex}} { nabra::die "view must be sch or pex" }
if {$opt(-resmodel) ni {kit tc}} { nabra::die "resmodel must be kit or tc" }
if {$opt(-bench) ni {dc ramp1m ramp1u}} { nabra::die "bench must be dc, ramp1m or ramp1u" }

if {[catch {
    nabra::need_tool ngspice
    set kd [nabra::kit_dir $opt(-kit)]
    lassign [bench::library $opt(-lib) $opt(-corner) $opt(-kit)] libline libfile
    set p [bench::prepare $opt(-view) $opt(-tb) $opt(-dut) $opt(-resmodel) $opt(-out) $opt(-kit)]
    if {$opt(-lib) ne "full"} { bench::slice_covers $libfile "[dict get $p dutall]\n[dict get $p tbrest]" }
    set dutblock [dict get $p dutblock]
    set inst [dict get $p inst]
    # every output of the block (spec/pins.tsv) with the bench's ammeter that holds it
    set outs [bench::outputs]
    bench::need_ammeters [dict get $p tbrest] $outs
    set nout [llength $outs]

    set temps $opt(-temps)
    # Conditions named once, in spec/corners.tsv.
    set clow [nabra::corners compliance_low]
    set cmargin [nabra::corners compliance_rail_margin]
    set band [expr {1.0 - [nabra::corners settle_fraction]/100.0}]
    foreach {n v} [list compliance_low $clow compliance_rail_margin $cmargin settle_band $band] {
        if {![string is double -strict $v]} { error "spec/corners.tsv: $n is not a number: '$v'" }
    }
    switch $opt(-bench) {
        dc {
            set ctl [nabra::slurp [file join $nabra::root bench dc.control]]
            set vmin [nabra::corners supply_min]; set vmax [nabra::corners supply_max]
            foreach v $opt(-vcomp) {
                if {$v < $vmin || $v > $vmax} { error "supply $v V outside the range $vmin..$vmax V of spec/corners.tsv" }
            }
            set vstep $opt(-vstep); set tdwell $opt(-tdwell)
            foreach {n v} [list "supply step" $vstep "dwell time" $tdwell] {
                if {![string is double -strict $v] || $v <= 0} { error "$n '$v' is not a positive number" }
            }
            set npts [expr {int(round(($vmax - $vmin) / $vstep)) + 1}]
            if {abs($vmin + ($npts - 1) * $vstep - $vmax) > 1e-9} { error "supply step $vstep V does not divide $vmin..$vmax V" }
            # the staircase: step k holds vmin + k*vstep from k*tdwell (+10 us edge) to (k+1)*tdwell
            # from 0 V: the block starts up on a 1 us ramp to the first step (the settling row
            # holds that start within 200 us, a fraction of the dwell), never from an operating
            # point that the simulator may find in the zero-current state
            set pwl [list 0 0 1e-6 $vmin]
            for {set k 1} {$k < $npts} {incr k} {
                lappend pwl [format %.6g [expr {$k * $tdwell}]] [format %.6g [expr {$vmin + ($k - 1) * $vstep}]]
                lappend pwl [format %.6g [expr {$k * $tdwell + 1e-5}]] [format %.6g [expr {$vmin + $k * $vstep}]]
            }
            lappend pwl [format %.6g [expr {$npts * $tdwell}]] [format %.6g $vmax]
            # the load voltage steps over the compliance window in 0.1 V (both ends of the window
            # at 1.8 and 3.6 V, 0.4 V and the rail less 0.5 V, are steps); vload must be one of its
            # steps. Against 0.05 V (pex, ss, kit, every output, -20/27/85 C, 1.8/3.6 V): the same
            # figures to the six digits printed but in 4 of 54 (at most 0.04 % of the figure), the
            # run 30 s instead of 43 s (the decisions log, "CI time")
            set cstep 0.1
            if {abs(($opt(-vload) - $clow) / $cstep - round(($opt(-vload) - $clow) / $cstep)) > 1e-6} {
                error "load voltage $opt(-vload) V is not a step of the compliance window from $clow V in $cstep V"
            }
            set pre "set temps = ( $temps )\nset vcomp = ( $opt(-vcomp) )\nset vload = $opt(-vload)\nset clow = $clow\nset cmargin = $cmargin\nset cstep = $cstep\n"
            append pre [bench::outputs_preamble $outs]
            append pre "set nstair = $npts\nset tdwell = $tdwell\nset tstair = [format %.6g [expr {$npts * $tdwell}]]\nset vmin = $vmin\nset vstair = ( $pwl )\n"
            set params ""
            # per temperature: every output's current and iq at each step, every output's
            # compliance at each supply of -vcomp
            set expect [expr {[llength $temps] * (($nout + 1) * $npts + $nout * [llength $opt(-vcomp)])}]
        }
        ramp1m - ramp1u {
            # the two supply ramps of spec/corners.tsv; the run goes on 400 us past the ramp,
            # twice the settling limit
            set tramp [nabra::corners [expr {$opt(-bench) eq "ramp1m" ? "ramp_slow" : "ramp_fast"}] -si]
            set tstop [expr {$tramp + 4e-4}]
            set ctl [nabra::slurp [file join $nabra::root bench ramp.control]]
            # DC reference currents of every output from this view/corner/resmodel's DC bench
            # at vfin: iref_<k>_<output> for temperature index k
            set irefs {}
            foreach o $outs {
                dict set irefs [dict get $o name] [bench::dc_refs $opt(-iref) $temps $opt(-vfin) {}  [nabra::output_quantity [dict get $o name] current]]
            }
            # the time-step limit of each ramp (bench/ramp.control says how each was chosen)
            # unless -tmax is given
            set tmax [expr {$opt(-tmax) ne "" ? $opt(-tmax) : [dict get $::ramp_tmax $opt(-bench)]}]
            if {![string is double -strict $tmax] || $tmax <= 0} { error "time-step limit '$tmax' is not a positive number" }
            set pre "set temps = ( $temps )\nset tramp = $tramp\nset tstop = $tstop\nset vfin = $opt(-vfin)\nset bench = $opt(-bench)\nset band = $band\nset tmax = $tmax\n"
            append pre [bench::outputs_preamble $outs]
            dict for {n is} $irefs {
                set k 0
                foreach i $is { append pre "let iref_${k}_$n = $i\n"; incr k }
            }
            set params ".param tramp=$tramp vfin=$opt(-vfin)\n"
            # per temperature: ifinal, ipeak, iq, istartup and every output's tsettle
            set expect [expr {(4 + $nout) * [llength $temps]}]
            # the start-up devices' drain currents, saved and summed (see bench/ramp.control)
            set ist [bench::startup_currents $dutblock $inst]
            set sums {}
            foreach v $ist { lappend sums "abs($v)" }
            set ctl [string map [list @STARTSAVE@ "save all [join $ist { }]" @ISTART@ [join $sums { + }]] $ctl]
        }
    }
    set title "nabra_ptat bench $opt(-bench), view $opt(-view), corner $opt(-corner), resistor model $opt(-resmodel)"
    set rows [bench::run_deck $opt(-out) $title $libline $params $p $pre $ctl $opt(-timeout) $opt(-kit)]
    bench::write_results $opt(-out) $opt(-view) $opt(-corner) $opt(-resmodel) $rows $expect
} err]} { nabra::die "$opt(-bench) $opt(-view) $opt(-corner) $opt(-resmodel): $err" }
puts "$opt(-bench) $opt(-view) $opt(-corner) $opt(-resmodel): [llength $rows] results in $opt(-out)"

#!/usr/bin/env tclsh
# Re-arm bench of nabra_ptat: slow supply ramps and brown-outs, every case and temperature in one
# ngspice run per view, corner and resistor model.
#   tclsh bench/brownout.tcl -view sch|pex -corner tt|ff|ss -resmodel kit|tc -out DIR
#         -tb TBNETLIST -dut DUTNETLIST -iref DCRESULTS ?-rearm spec/rearm.tsv? ?-temps {-20 27}?
#         ?-lead 2e-3? ?-tail 1e-3? ?-window 2.2e-4? ?-maxstep 5e-7? ?-grid S? ?-tmax 5e-5? ?-timeout S?
# The cases, temperatures, supply, edge and band are read from spec/rearm.tsv (check::read_rearm,
# which the check uses too); -temps overrides the temperatures. Each case is its own transient
# from 0 V, so nothing is carried from one case to the next:
#   ramp<N>m      the rail rises from 0 V to the supply in N ms, then stays (-tail s);
#   dip<V>_<H>u   the rail rises from 0 V to the supply in one edge, stays there -lead s (the
#                 start-up settled: its capacitor charged), falls in one edge to V volts, stays
#                 H us, returns in one edge to the supply and stays there -tail s.
# tret is the end of the slow ramp or of the return edge; the time to re-arm is measured from it
# (bench/brownout.control). The run's step limit is -tmax; around each edge (5 us before, 20 us
# after) and over -window s after tret, 0 V pulse sources put a breakpoint every -grid s (default
# 1.7 x maxstep), and the measurement fails (nan) if a step in the window after tret is longer
# than -maxstep. ngspice starts each interval between breakpoints at a tenth of it and grows the
# step from there; the longest step seen was 0.53 x the spacing (0.48 us at a 0.9 us spacing, tt,
# kit, 27 C, schematic), so 0.85 us keeps every step under 0.5 us with about a third fewer
# points than a 0.5 us spacing (the decisions log, "CI time").
# The DC reference of each temperature is the DC bench's master current at the supply from
# -iref (build/sim/<view>/<corner>_<resmodel>_dc/results.tsv).
# Output: DIR/results.tsv (view corner resmodel bench quantity temp vdd value; bench = the case,
# vdd = the supply), DIR/deck.spice, DIR/ngspice.log and DIR/ngspice.err. Exits non-zero when
# ngspice fails or times out, a result is missing or garbled, the DC reference is missing, or
# ngspice drops a nodeset or initial condition.
source [file join [file dirname [info script]] .. lib nabra.tcl]
source [file join [file dirname [info script]] bench_lib.tcl]
source [file join $nabra::root signoff check_lib.tcl]

array set opt [list -view sch -corner tt -resmodel kit -out "" -tb "" -dut "" -iref "" \
    -rearm [file join $nabra::root spec rearm.tsv] -temps "" -lead 2e-3 -tail 1e-3 -window 2.2e-4 \
    -maxstep 5e-7 -grid "" -tmax 5e-5 -timeout 1800 -kit sky130A -lib slice]
foreach {k v} $argv {
    if {![info exists opt($k)]} { nabra::die "unknown option $k" }
    set opt($k) $v
}
foreach k {-out -tb -dut -iref} { if {$opt($k) eq ""} { nabra::die "option $k is required" } }
if {$opt(-view) ni {sch pex}} { nabra::die "view must be sch or pex" }
if {$opt(-resmodel) ni {kit tc}} { nabra::die "resmodel must be kit or tc" }

# Formats a time or voltage for the deck (literal text: ngspice's $& would round to 6 digits).
proc num {x} { return [format %.10g $x] }

if {[catch {
    nabra::need_tool ngspice
    foreach k {-lead -tail -window -maxstep -tmax} {
        if {![string is double -strict $opt($k)] || $opt($k) <= 0} { error "$k '$opt($k)' is not a positive number" }
    }
    if {$opt(-tail) < $opt(-window)} { error "-tail $opt(-tail) s is shorter than the window $opt(-window) s" }
    set re [check::read_rearm [nabra::need_file $opt(-rearm) "re-arm cases"]]
    set temps [expr {$opt(-temps) eq "" ? [dict get $re temps] : $opt(-temps)}]
    set S [dict get $re supply]
    set E [dict get $re edge]
    set L $opt(-lead); set T $opt(-tail); set W $opt(-window); set M $opt(-maxstep)
    set kd [nabra::kit_dir $opt(-kit)]
    set irefs [bench::dc_refs $opt(-iref) $temps $S]
    set p [bench::prepare $opt(-view) $opt(-tb) $opt(-dut) $opt(-resmodel) $opt(-out) $opt(-kit)]

    # breakpoints every q = maxstep over [a, b]: a 0 V pulse with a corner every q
    set q [expr {$opt(-grid) eq "" ? 1.7 * $M : $opt(-grid)}]
    if {![string is double -strict $q] || $q <= 0} { error "-grid '$opt(-grid)' is not a positive number" }
    proc grid {a b q} {
        set np [expr {int(ceil(($b - $a) / (4.0 * $q)))}]
        return "0 0 [num $a] [num $q] [num $q] [num $q] [num [expr {4.0 * $q}]] $np"
    }
    set body [nabra::slurp [file join $nabra::root bench brownout.control]]
    set pre "set temps = ( $temps )\nset supply = [num $S]\nset band = [num [dict get $re band]]\n"
    append pre "set tmax = [num $opt(-tmax)]\nset maxstep = [num $M]\nset window = [num $W]\n"
    set k 0
    foreach i $irefs { append pre "let iref_$k = $i\n"; incr k }
    set ctl "option method=gear\nsave v(vdd) i(VOUT)\nlet k = 0\nforeach t \$temps\n  option temp=\$t\n"
    set expect 0
    foreach c [dict get $re cases] {
        set name [dict get $c bench]
        if {[dict get $c kind] eq "ramp"} {
            set R [dict get $c ramp]
            set tret $R
            set tstop [expr {$R + $T}]
            set pwl [list 0 0 $R $S $tstop $S]
            set off "0 0 [num [expr {2.0 * $tstop}]] [num $q] [num $q] [num $q] [num [expr {4.0 * $q}]] 1"
            set g [list $off $off [grid [expr {$R - 5e-6}] [expr {$R + $W}] $q]]
            set tbef 0
            set chk [list [expr {$R / 2.0}] [expr {$S / 2.0}] [expr {$R + $T / 2.0}] $S]
            incr expect 2
        } else {
            set V [dict get $c low]; set H [dict get $c hold]
            set t1 $E
            set t2 [expr {$E + $L}]
            set t3 [expr {$t2 + $E}]
            set t4 [expr {$t3 + $H}]
            set tret [expr {$t4 + $E}]
            set tstop [expr {$tret + $T}]
            set pwl [list 0 0 $t1 $S $t2 $S $t3 $V $t4 $V $tret $S $tstop $S]
            set g [list [grid 0 [expr {$t1 + 2e-5}] $q]]
            if {$t3 + 2e-5 >= $t4 - 5e-6} {
                # a short dip: one window from the falling edge to the end of the window
                lappend g [grid [expr {$t2 - 5e-6}] [expr {$tret + $W}] $q]
                lappend g "0 0 [num [expr {2.0 * $tstop}]] [num $q] [num $q] [num $q] [num [expr {4.0 * $q}]] 1"
            } else {
                lappend g [grid [expr {$t2 - 5e-6}] [expr {$t3 + 2e-5}] $q]
                lappend g [grid [expr {$t4 - 5e-6}] [expr {$tret + $W}] $q]
            }
            set tbef $t2
            set chk [list [expr {$E + $L / 2.0}] $S [expr {$t3 + $H / 2.0}] $V [expr {$tret + $T / 2.0}] $S]
            incr expect 3
        }
        set pw {}; foreach x $pwl { lappend pw [num $x] }
        set ck {}; foreach x $chk { lappend ck [num $x] }
        append ctl "* ---- case $name\nset c = $name\nset pwl = ( $pw )\n"
        append ctl "set g1 = ( [lindex $g 0] )\nset g2 = ( [lindex $g 1] )\nset g3 = ( [lindex $g 2] )\n"
        append ctl "set tret = [num $tret]\nset tstop = [num $tstop]\nset tbef = [num $tbef]\nset chk = ( $ck )\n"
        append ctl $body
    }
    append ctl "let k = k + 1\nend\n"
    set expect [expr {$expect * [llength $temps]}]
    set head "* step control (bench/brownout.tcl): 0 V pulse sources whose corners are breakpoints;\n"
    append head "* each drives only its own resistor\n"
    foreach n {1 2 3} { append head "VSTEP$n nstep$n 0 dc 0 pulse(0 0 1 1 1 1 4 1)\nRSTEP$n nstep$n 0 1k\n" }
    set title "nabra_ptat bench brownout, view $opt(-view), corner $opt(-corner), resistor model $opt(-resmodel)"
    lassign [bench::library $opt(-lib) $opt(-corner) $opt(-kit)] libline libfile
    if {$opt(-lib) ne "full"} { bench::slice_covers $libfile "[dict get $p dutall]\n[dict get $p tbrest]" }
    set rows [bench::run_deck $opt(-out) $title $libline $head $p $pre $ctl $opt(-timeout) $opt(-kit)]
    bench::write_results $opt(-out) $opt(-view) $opt(-corner) $opt(-resmodel) $rows $expect
} err]} { nabra::die "brownout $opt(-view) $opt(-corner) $opt(-resmodel): $err" }
puts "brownout $opt(-view) $opt(-corner) $opt(-resmodel): [llength $rows] results in $opt(-out)"
# cases run again at a tenth of the step limit because the first run did not end within the band
# (RETRY lines of the log: case, temperature, the first run's final output current)
foreach l [split [nabra::slurp [file join $opt(-out) ngspice.log]] \n] {
    if {[regexp {^RETRY\s+(\S+)\s+(\S+)\s+(\S+)} $l -> c t i]} {
        puts "brownout $opt(-view) $opt(-corner) $opt(-resmodel): $c at $t C ended at $i A, outside the band, and was run again at a tenth of the step limit"
    }
}

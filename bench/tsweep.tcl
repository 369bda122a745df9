#!/usr/bin/env tclsh
# Temperature sweep of the master current of nabra_ptat: one ngspice run per view, corner and
# resistor model, every temperature batched in it (bench/tsweep.control says how each point is
# solved and validated).
#   tclsh bench/tsweep.tcl -view sch|pex -corner C -resmodel kit|tc -out DIR -tb TBNETLIST
#         -dut DUTNETLIST ?-temps {...}? ?-xtemps {...}? ?-vstep 0.05? ?-tdwell 5e-4?
#         ?-vload 0.9? ?-vmarg 0.1? ?-dab 0.03? ?-iband {1e-8 1e-6}? ?-timeout S? ?-kit sky130A?
# -corner is a process corner of spec/corners.tsv (tt ff ss: judged) or one of its reported
# corners (process_reported: the kit's resistor corners hh and ll, tt MOS; printed, not judged).
# -temps defaults to the sweep of spec/corners.tsv (temperature_sweep), -xtemps to its reported
# temperatures (temperature_reported). The supply runs over the whole range of spec/corners.tsv
# in -vstep volts at every temperature.
# Output: DIR/results.tsv (view corner resmodel tsweep imaster temp vdd value) holds the -temps of
# a process corner; DIR/reported.tsv, same columns, holds what is printed and not judged: the
# -xtemps, and every temperature of a reported corner (a reported corner writes no results.tsv).
# Also DIR/deck.spice, DIR/ngspice.log (the RESULT lines) and DIR/ngspice.err.
# Every point is the end of a step of a settled supply staircase started by a power-up from 0 V
# (bench/tsweep.control says why not a 'dc' sweep), validated: a point with a node outside the
# rails by more than -vmarg, |V(A) - V(B)| above -dab (30 mV: the OTA holds B above A by its
# designed offset, about 9 to 13 mV over -20..85 C, so a larger difference means the loop is not
# regulating) or the master current outside -iband is not physical and is written nan (which
# fails the check). The runner prints how many points are nan, and the CPU time of the ngspice
# run.
# Exit non-zero if ngspice fails or times out, a result is missing or unparsed, a node the bench
# names is missing from the DUT, or ngspice dropped a nodeset.
source [file join [file dirname [info script]] .. lib nabra.tcl]
source [file join [file dirname [info script]] bench_lib.tcl]

array set opt {-view sch -corner tt -resmodel kit -out "" -tb "" -dut "" -temps "" -xtemps ""
               -vstep 0.05 -tdwell 5e-4 -vload 0.9 -vmarg 0.1 -dab 0.03 -iband {1e-8 1e-6}
               -timeout 900 -kit sky130A}
foreach {k v} $argv {
    if {![info exists opt($k)]} { nabra::die "unknown option $k" }
    set opt($k) $v
}
foreach k {-out -tb -dut} { if {$opt($k) eq ""} { nabra::die "option $k is required" } }
if {$opt(-view) ni {sch pex}} { nabra::die "view must be sch or pex" }
if {$opt(-resmodel) ni {kit tc}} { nabra::die "resmodel must be kit or tc" }

if {[catch {
    nabra::need_tool ngspice
    set judged_corners [nabra::corners process]
    set reported_corners [nabra::corners process_reported]
    if {$opt(-corner) in $judged_corners} {
        set reported_only 0
    } elseif {$opt(-corner) in $reported_corners} {
        set reported_only 1
    } else {
        error "corner '$opt(-corner)' is neither a process corner ($judged_corners) nor a reported corner ($reported_corners) of spec/corners.tsv"
    }
    set temps [expr {$opt(-temps) eq "" ? [nabra::corners temperature_sweep] : $opt(-temps)}]
    set xtemps [expr {$opt(-xtemps) eq "" ? [nabra::corners temperature_reported] : $opt(-xtemps)}]
    if {$xtemps eq "none"} { set xtemps {} }
    foreach t [concat $temps $xtemps] {
        if {![string is double -strict $t]} { error "temperature '$t' is not a number" }
    }
    set kd [nabra::kit_dir $opt(-kit)]
    set lib [nabra::need_file [file join $kd libs.tech combined sky130.lib.spice] "kit model library"]
    set p [bench::prepare $opt(-view) $opt(-tb) $opt(-dut) $opt(-resmodel) $opt(-out) $opt(-kit)]

    set vmin [nabra::corners supply_min]; set vmax [nabra::corners supply_max]
    set vstep $opt(-vstep); set tdwell $opt(-tdwell)
    foreach {n v} [list "supply step" $vstep "dwell time" $tdwell "rail margin" $opt(-vmarg) "A-B limit" $opt(-dab)] {
        if {![string is double -strict $v] || $v <= 0} { error "$n '$v' is not a positive number" }
    }
    lassign $opt(-iband) ilo ihi
    if {[llength $opt(-iband)] != 2 || ![string is double -strict $ilo] || ![string is double -strict $ihi] || !($ilo > 0 && $ilo < $ihi)} {
        error "current band '$opt(-iband)' is not {low high} with 0 < low < high"
    }
    set npts [expr {int(round(($vmax - $vmin) / $vstep)) + 1}]
    if {abs($vmin + ($npts - 1) * $vstep - $vmax) > 1e-9} { error "supply step $vstep V does not divide $vmin..$vmax V" }
    # the staircase of bench/dc.control: step k holds vmin + k*vstep from k*tdwell (+10 us edge)
    # from 0 V: the block starts up on a 1 us ramp to the first step, never from an operating point
    set pwl [list 0 0 1e-6 $vmin]
    for {set k 1} {$k < $npts} {incr k} {
        lappend pwl [format %.6g [expr {$k * $tdwell}]] [format %.6g [expr {$vmin + ($k - 1) * $vstep}]]
        lappend pwl [format %.6g [expr {$k * $tdwell + 1e-5}]] [format %.6g [expr {$vmin + $k * $vstep}]]
    }
    lappend pwl [format %.6g [expr {$npts * $tdwell}]] [format %.6g $vmax]

    # The validation: every plain-named node of the DUT (the schematic's nets; the extracted
    # netlist's sub-nodes of a net, such as XQ1/Emitter.n1, sit within ohms of it) within the
    # rails, the OTA's inputs A and B together, the master current within the band.
    set inst [dict get $p inst]
    set ports {}
    foreach w [lrange [regexp -all -inline {\S+} [lindex [split [dict get $p dutblock] \n] 0]] 2 end] { lappend ports [string tolower $w] }
    set nodes {}
    foreach n [dict keys [bench::block_nodes [dict get $p dutblock]]] {
        if {$n in $ports || ![regexp {^[a-z][a-z0-9_]*$} $n]} { continue }
        lappend nodes $n
    }
    foreach n {a b} { if {$n ni $nodes} { error "the $opt(-view) netlist of the DUT has no node [string toupper $n] (the OTA's inputs)" } }
    set valid "  let nbad = 0*vs\n"
    foreach n $nodes {
        append valid "  let nbad = nbad + (v($inst.$n) gt vs + \$vmarg) + (v($inst.$n) lt -\$vmarg)\n"
    }
    append valid "  let nbad = nbad + (abs(v($inst.a) - v($inst.b)) gt \$dab)\n"
    append valid "  let nbad = nbad + (im lt \$ilo) + (im gt \$ihi)"
    set ctl [string map [list @VALID@ $valid] [nabra::slurp [file join $nabra::root bench tsweep.control]]]

    set alltemps [concat $temps $xtemps]
    set pre "set temps = ( $alltemps )\nset vmin = $vmin\nset vmax = $vmax\nset vstep = $vstep\nset vload = $opt(-vload)\n"
    append pre "set nstair = $npts\nset tdwell = $tdwell\nset tstair = [format %.6g [expr {$npts * $tdwell}]]\nset vstair = ( $pwl )\n"
    append pre "set vmarg = $opt(-vmarg)\nset dab = $opt(-dab)\nset ilo = $ilo\nset ihi = $ihi\n"
    set title "nabra_ptat bench tsweep, view $opt(-view), corner $opt(-corner), resistor model $opt(-resmodel)"
    set cpu0 [bench::children_cpu]
    set rows [bench::run_deck $opt(-out) $title ".lib $lib $opt(-corner)" "" $p $pre $ctl $opt(-timeout) $opt(-kit)]
    set cpu [expr {[bench::children_cpu] - $cpu0}]

    # every temperature must have every supply step, in order, once
    set expect [expr {[llength $alltemps] * $npts}]
    if {[llength $rows] != $expect} { error "expected $expect results, ngspice printed [llength $rows]; see [file join $opt(-out) ngspice.log]" }
    set judged {}; set reported {}
    set i 0
    foreach t $alltemps {
        for {set k 0} {$k < $npts} {incr k} {
            lassign [lindex $rows $i] b q tr v val
            set want [expr {$vmin + $k * $vstep}]
            if {$b ne "tsweep" || $q ne "imaster" || ![string is double -strict $tr] || abs($tr - $t) > 1e-9 ||
                ![string is double -strict $v] || abs($v - $want) > 1e-6} {
                error "result [expr {$i + 1}] is '[lindex $rows $i]', expected tsweep imaster at $t C, $want V"
            }
            set r [list $b $q $t [format %.6g $v] $val]
            if {$reported_only || $t in $xtemps} { lappend reported $r } else { lappend judged $r }
            incr i
        }
    }
    if {!$reported_only} { bench::write_results $opt(-out) $opt(-view) $opt(-corner) $opt(-resmodel) $judged [expr {[llength $temps] * $npts}] }
    set lines {}
    foreach r $reported { lappend lines [join [concat [list $opt(-view) $opt(-corner) $opt(-resmodel)] $r] \t] }
    nabra::spit [file join $opt(-out) reported.tsv] [expr {[llength $lines] ? "[join $lines \n]\n" : ""}]
    set nnan 0
    foreach r [concat $judged $reported] { if {[lindex $r 4] eq "nan"} { incr nnan } }
} err]} { nabra::die "tsweep $opt(-view) $opt(-corner) $opt(-resmodel): $err" }
puts [format "tsweep %s %s %s: %d results (%d judged, %d reported only) at %d temperatures, CPU %.1f s, in %s" \
    $opt(-view) $opt(-corner) $opt(-resmodel) [llength $rows] [llength $judged] [llength $reported] [llength $alltemps] $cpu $opt(-out)]
if {$nnan} { puts "tsweep $opt(-view) $opt(-corner) $opt(-resmodel): $nnan points unmeasured or not physical (nan)" }
# temperatures whose staircase was run again with the 1 us step limit (RETRY lines of the log)
set retried {}
foreach l [split [nabra::slurp [file join $opt(-out) ngspice.log]] \n] {
    if {[regexp {^RETRY\s+(\S+)\s+(\S+)} $l -> t n]} { lappend retried "[format %g $t] C ([format %g $n] points)" }
}
if {[llength $retried]} { puts "tsweep $opt(-view) $opt(-corner) $opt(-resmodel): not physical at the 20 us step limit, run again at 1 us: [join $retried {, }]" }

#!/usr/bin/env tclsh
# Loop-gain bench of nabra_ptat: the phase margin, gain margin, unity-gain frequency and DC loop
# gain of the PTAT regulation loop, in its own run folder, one ngspice run for every temperature
# and supply end of one view, corner and resistor model.
#   tclsh bench/loopgain.tcl -view sch|pex -corner C -resmodel kit|tc -out DIR -tb TB -dut DUT
#         -iref DCRESULTS ?-temps {-20 27 85}? ?-vdds {1.8 3.6}? ?-break O|E? ?-band 1?
#         ?-fstart 0.01? ?-fstop 1e9? ?-npd 20? ?-timeout S? ?-kit sky130A? ?-lib slice|full|SLICEFILE?
# TB is the DC bench netlist (its load at 0.9 V and its nodesets), DUT the netlist of the view.
# The loop is broken in the bench's copy of the DUT at the gain stage (bench::loop_break in
# bench/bench_lib.tcl: -break O splits the gate line O at the gain stage's output, the default;
# -break E splits node E at its input, used by the independent check in tests/test_loopgain.tcl),
# and measured with Middlebrook's double injection (bench::middlebrook; docs/decisions.md says
# why it holds for this loop). The operating point is ngspice's from the bench's nodesets; its
# master current must be within -band % of the DC bench's settled value at the same temperature
# and supply (DCRESULTS), or the run fails: a loop gain of the zero-current state, or of any other
# state, is never reported.
# Output: DIR/results.tsv (view corner resmodel loopgain quantity temp vdd value) with
#   phase_margin (deg), gain_margin (dB; inf when the phase never reaches -180 deg and |T| has
#   fallen below -40 dB by the top of the sweep, see bench::loop_margins), unity_gain_freq (Hz)
#   and dc_loop_gain (dB) at every temperature and supply; DIR/lg_T_<temp>_<vdd>.tsv (frequency,
#   |T| in dB, phase in deg), DIR/lg_[vi]_<temp>_<vdd>.dat (the injection runs), deck.spice,
#   ngspice.log and ngspice.err. Exit non-zero when anything is missing or undecided.
source [file join [file dirname [info script]] .. lib nabra.tcl]
source [file join [file dirname [info script]] bench_lib.tcl]

array set opt {-view sch -corner tt -resmodel kit -out "" -tb "" -dut "" -iref "" -temps {-20 27 85}
               -vdds {1.8 3.6} -break O -band 1 -fstart 0.01 -fstop 1e9 -npd 20 -timeout 900 -kit sky130A -lib slice}
foreach {k v} $argv {
    if {![info exists opt($k)]} { nabra::die "unknown option $k" }
    set opt($k) $v
}
foreach k {-out -tb -dut -iref} { if {$opt($k) eq ""} { nabra::die "option $k is required" } }
if {$opt(-view) ni {sch pex}} { nabra::die "view must be sch or pex" }
if {$opt(-resmodel) ni {kit tc}} { nabra::die "resmodel must be kit or tc" }
set what "loopgain $opt(-view) $opt(-corner) $opt(-resmodel)"

if {[catch {
    nabra::need_tool ngspice
    foreach k {-band -fstart -fstop -npd} {
        if {![string is double -strict $opt($k)] || $opt($k) <= 0} { error "$k '$opt($k)' is not a positive number" }
    }
    set vmin [nabra::corners supply_min]; set vmax [nabra::corners supply_max]
    foreach v $opt(-vdds) {
        if {![string is double -strict $v] || $v < $vmin || $v > $vmax} { error "supply '$v' outside the range $vmin..$vmax V of spec/corners.tsv" }
    }
    set kd [nabra::kit_dir $opt(-kit)]
    set p [bench::prepare $opt(-view) $opt(-tb) $opt(-dut) $opt(-resmodel) $opt(-out) $opt(-kit)]
    set inst [dict get $p inst]
    # the break, in the deck's copy of the DUT (its resistor models already renamed for tc)
    lassign [bench::split_subckt [dict get $p dutall] nabra_ptat] block rest
    set br [bench::loop_break $block $opt(-break)]
    dict set p dutall "$rest\n[dict get $br block]"
    puts "$what: break at [dict get $br gain] ([expr {$opt(-break) eq "O" ? "its drain" : "its gate"}]), capacitors between E and O moved with it: [expr {[llength [dict get $br caps]] ? [join [dict get $br caps] {, }] : "none"}]"
    # the DC bench's settled master current at every temperature and supply of this run
    foreach v $opt(-vdds) {
        foreach t $opt(-temps) i [bench::dc_refs $opt(-iref) $opt(-temps) $v] { set iref($t,$v) $i }
    }
    # nodesets of the operating point, set per point from a settled transient (bench/loopgain.control)
    set ns ".param"
    foreach nd {e d1 a b t c o x} { append ns " lgv$nd=0.5" }
    append ns "\n.nodeset"
    foreach nd {e d1 a b t c o x} { append ns " v($inst.$nd)=\{lgv$nd\}" }
    dict set p tbrest "[dict get $p tbrest]\n$ns\n"
    set ctl [bench::loopgain_control $inst $br]
    set pre "set temps = ( $opt(-temps) )\nset vdds = ( $opt(-vdds) )\nset npd = $opt(-npd)\nset fstart = $opt(-fstart)\nset fstop = $opt(-fstop)\n"
    foreach f [glob -nocomplain -directory $opt(-out) lg_*] { file delete $f }
    set title "nabra_ptat bench loopgain, view $opt(-view), corner $opt(-corner), resistor model $opt(-resmodel)"
    set t0 [clock milliseconds]
    lassign [bench::library $opt(-lib) $opt(-corner) $opt(-kit)] libline libfile
    if {$opt(-lib) ne "full"} { bench::slice_covers $libfile "[dict get $p dutall]\n[dict get $p tbrest]" }
    set rows [bench::run_deck $opt(-out) $title $libline "" $p $pre $ctl $opt(-timeout) $opt(-kit)]
    set cpu [expr {([clock milliseconds] - $t0) / 1000.0}]
    set out {}
    foreach t $opt(-temps) {
        foreach v $opt(-vdds) {
            lassign [bench::loopgain_measure $opt(-out) $rows $t $v $iref($t,$v) $opt(-band)] r msg
            puts "$what: $msg"
            set out [concat $out $r]
        }
    }
    bench::write_results $opt(-out) $opt(-view) $opt(-corner) $opt(-resmodel) $out \
        [expr {4 * [llength $opt(-temps)] * [llength $opt(-vdds)]}]
} err]} { nabra::die "$what: $err" }
puts "$what: [llength $out] results in $opt(-out) (ngspice $cpu s wall)"

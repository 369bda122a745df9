#!/usr/bin/env tclsh
# Rail-step bench of nabra_ptat: the output current's deviation and recovery after steps of the
# supply, in its own run folder, one ngspice run (one transient a temperature) for every
# temperature of one view, corner and resistor model.
#   tclsh bench/railstep.tcl -view sch|pex -corner C -resmodel kit|tc -out DIR -tb TB -dut DUT
#         -iref DCRESULTS ?-temps {-20 27 85}? ?-vbase 3.3? ?-steps {0.01 -0.01 0.1 -0.1}?
#         ?-edge 1e-6? ?-hold 2e-4? ?-tpre 6e-4? ?-band 1? ?-tmax 1e-5? ?-maxstep 5e-7? ?-window 6e-5?
#         ?-grid S? ?-timeout S? ?-kit sky130A? ?-lib slice|full|SLICEFILE?
# TB is the ramp bench netlist (tb_nabra_ptat_ramp: the supply source VDD and the load at 0.9 V),
# DUT the netlist of the view. The supply ramps from 0 to -vbase in -edge (the block starts
# physically) and is held there until -tpre; then each step of -steps (V): from -vbase to
# -vbase + step in -edge, held for -hold, back to -vbase in -edge, held for -hold. Measured per
# step (bench/railstep.control): the greatest deviation of the output current from its value at
# the start of the step, in % (signed, the larger magnitude), and the recovery time, from the
# start of the step's edge, back within -band % of the DC bench's settled current at the step's
# supply (DCRESULTS, interpolated between its 50 mV steps). The output current at the start of
# every step must be within -band % of the DC bench's current at -vbase, or the run fails (the
# block not settled, or not in its running state).
# Steps: the run's step limit is -tmax; over the first 21 us (the power-up) and from 5 us before
# each step's edge to -window s after it, 0 V pulse sources (tied only to a resistor) put a
# breakpoint every -grid s (default 1.7 x maxstep), as in bench/brownout.tcl, which keeps every
# step there under -maxstep. A step longer than -maxstep within the window after a step's edge,
# or a recovery that ends after the window (where the steps are long), prints that step's
# results as nan (unmeasured, a failure). The decisions log ("CI time") compares this with the
# 0.5 us limit over the whole run that the bench used before.
# Output: DIR/results.tsv (view corner resmodel railstep quantity temp vdd value; vdd is the
# supply the step goes to) with deviation (%) and trecover (s; inf: not back in the band by the
# end of the hold), deck.spice, ngspice.log, ngspice.err. Exit non-zero on anything missing.
source [file join [file dirname [info script]] .. lib nabra.tcl]
source [file join [file dirname [info script]] bench_lib.tcl]

array set opt {-view sch -corner tt -resmodel kit -out "" -tb "" -dut "" -iref "" -temps {-20 27 85}
               -vbase 3.3 -steps {0.01 -0.01 0.1 -0.1} -edge 1e-6 -hold 2e-4 -tpre 6e-4 -band 1
               -tmax 1e-5 -maxstep 5e-7 -window 6e-5 -grid "" -timeout 1800 -kit sky130A -lib slice}
foreach {k v} $argv {
    if {![info exists opt($k)]} { nabra::die "unknown option $k" }
    set opt($k) $v
}
foreach k {-out -tb -dut -iref} { if {$opt($k) eq ""} { nabra::die "option $k is required" } }
if {$opt(-view) ni {sch pex}} { nabra::die "view must be sch or pex" }
if {$opt(-resmodel) ni {kit tc}} { nabra::die "resmodel must be kit or tc" }
set what "railstep $opt(-view) $opt(-corner) $opt(-resmodel)"

# The DC bench's master current at supply V and temperature T, interpolated linearly between the
# two nearest supplies of its staircase (exact when V is one of them).
proc dc_current {dcres t v file} {
    set pts {}
    foreach l [split $dcres \n] {
        lassign [split $l \t] vw c r b q tt vv val
        if {$b eq "dc" && $q eq "imaster" && [string is double -strict $tt] && $tt == $t
            && [string is double -strict $vv] && [string is double -strict $val]} { lappend pts [list $vv $val] }
    }
    set pts [lsort -real -index 0 $pts]
    foreach a [lrange $pts 0 end-1] b [lrange $pts 1 end] {
        lassign $a va ia; lassign $b vb ib
        if {abs($v - $va) < 1e-9} { set i $ia; break }
        if {abs($v - $vb) < 1e-9} { set i $ib; break }
        if {$v > $va && $v < $vb} { set i [expr {$ia + ($ib - $ia) * ($v - $va) / ($vb - $va)}]; break }
    }
    if {![info exists i] || $i <= 0} { error "no usable DC master current at $t C around $v V in $file" }
    return $i
}

if {[catch {
    nabra::need_tool ngspice
    if {$opt(-grid) eq ""} { set opt(-grid) [expr {1.7 * $opt(-maxstep)}] }
    foreach k {-vbase -edge -hold -tpre -band -tmax -maxstep -window -grid} {
        if {![string is double -strict $opt($k)] || $opt($k) <= 0} { error "$k '$opt($k)' is not a positive number" }
    }
    if {$opt(-tpre) <= $opt(-edge) || $opt(-hold) <= 2 * $opt(-edge)} { error "-tpre and -hold must be longer than the edges" }
    if {$opt(-window) >= $opt(-hold)} { error "-window $opt(-window) s must be shorter than the hold $opt(-hold) s" }
    set vmin [nabra::corners supply_min]; set vmax [nabra::corners supply_max]
    set vks {}
    foreach s $opt(-steps) {
        if {![string is double -strict $s] || $s == 0} { error "step '$s' is not a non-zero number" }
        set v [expr {round(($opt(-vbase) + $s) * 1e6) / 1e6}]
        if {$v < $vmin || $v > $vmax} { error "step to $v V leaves the supply range $vmin..$vmax V of spec/corners.tsv" }
        lappend vks $v
    }
    set kd [nabra::kit_dir $opt(-kit)]
    set p [bench::prepare $opt(-view) $opt(-tb) $opt(-dut) $opt(-resmodel) $opt(-out) $opt(-kit)]
    set dcres [nabra::slurp [nabra::need_file $opt(-iref) "DC results for the rail-step reference"]]
    set irefs {}
    foreach t $opt(-temps) {
        set ibase($t) [dc_current $dcres $t $opt(-vbase) $opt(-iref)]
        foreach v $vks { lappend irefs [dc_current $dcres $t $v $opt(-iref)] }
    }
    # the supply: ramp to vbase, hold to tpre, then per step: edge, hold, edge back, hold
    set vb $opt(-vbase); set e $opt(-edge); set h $opt(-hold)
    set pwl [list 0 0 $e $vb]
    set tks {}
    set t0 $opt(-tpre)
    foreach v $vks {
        lappend tks $t0
        lappend pwl $t0 $vb [expr {$t0 + $e}] $v [expr {$t0 + $h}] $v [expr {$t0 + $h + $e}] $vb
        set t0 [expr {$t0 + 2 * $h}]
    }
    lappend pwl $t0 $vb
    set fmt {}
    foreach x $pwl { lappend fmt [format %.9g $x] }
    set pre "set temps = ( $opt(-temps) )\nset vrail = ( $fmt )\nset tstop = [format %.9g $t0]\n"
    append pre "set nsteps = [llength $vks]\nset hold = $h\nset band = [expr {$opt(-band) / 100.0}]\n"
    append pre "set tmax = [format %.9g $opt(-tmax)]\nset maxstep = [format %.9g $opt(-maxstep)]\nset window = [format %.9g $opt(-window)]\n"
    append pre "let tks = vector([llength $vks])\nlet vks = vector([llength $vks])\nlet irefs = vector([llength $irefs])\n"
    set k 0
    foreach tk $tks v $vks { append pre "let tks\[$k\] = [format %.9g $tk]\nlet vks\[$k\] = $v\n"; incr k }
    set k 0
    foreach i $irefs { append pre "let irefs\[$k\] = $i\n"; incr k }
    set ctl [nabra::slurp [file join $nabra::root bench railstep.control]]
    set title "nabra_ptat bench railstep, view $opt(-view), corner $opt(-corner), resistor model $opt(-resmodel)"
    set params ".param tramp=$e vfin=$vb\n"
    # step control: a 0 V pulse with a corner every q over [a, b], one source a window
    set q $opt(-grid)
    set wins [list [list 0 2.1e-5]]
    foreach tk $tks { lappend wins [list [expr {$tk - 5e-6}] [expr {$tk + $opt(-window)}]] }
    append params "* step control (bench/railstep.tcl): 0 V pulse sources whose corners are breakpoints;\n"
    append params "* each drives only its own resistor\n"
    set n 0
    foreach w $wins {
        lassign $w a b
        set np [expr {int(ceil(($b - $a) / (4.0 * $q)))}]
        incr n
        append params "VSTEP$n nstep$n 0 dc 0 pulse(0 0 [format %.9g $a] [format %.9g $q] [format %.9g $q] [format %.9g $q] [format %.9g [expr {4.0 * $q}]] $np)\n"
        append params "RSTEP$n nstep$n 0 1k\n"
    }
    set t1 [clock milliseconds]
    lassign [bench::library $opt(-lib) $opt(-corner) $opt(-kit)] libline libfile
    if {$opt(-lib) ne "full"} { bench::slice_covers $libfile "[dict get $p dutall]\n[dict get $p tbrest]" }
    set rows [bench::run_deck $opt(-out) $title $libline $params $p $pre $ctl $opt(-timeout) $opt(-kit)]
    set cpu [expr {([clock milliseconds] - $t1) / 1000.0}]
    # the block settled at vbase, in its running state, before every step
    set out {}
    foreach r $rows {
        lassign $r b q t v val
        if {$b ne "railstep" || $q ni {ibefore deviation trecover}} { error "unexpected result line: $r" }
        if {$q eq "ibefore"} {
            if {![string is double -strict $val]} { error "$t C, step to $v V: no output current at the start of the step" }
            set dev [expr {100.0 * ($val - $ibase($t)) / $ibase($t)}]
            if {abs($dev) > $opt(-band)} {
                error "$t C, step to $v V: the output current at the start of the step, $val A, is [format %+.3g $dev] % from the DC bench's $ibase($t) A at $vb V (band $opt(-band) %): not settled in the running state (a longer -tpre or -hold?)"
            }
        } else {
            lappend out $r
        }
    }
    foreach r $out { puts "$what: [join $r { }]" }
    bench::write_results $opt(-out) $opt(-view) $opt(-corner) $opt(-resmodel) $out \
        [expr {2 * [llength $opt(-temps)] * [llength $vks]}]
} err]} { nabra::die "$what: $err" }
puts "$what: [llength $out] results in $opt(-out) (ngspice $cpu s wall)"

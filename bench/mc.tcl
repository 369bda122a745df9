#!/usr/bin/env tclsh
# Monte Carlo bench of the master current and of the distribution tree of nabra_ptat: one ngspice
# run (one thread) in its own run folder for one view, process corner and resistor model, every
# temperature and supply in it.
#   tclsh bench/mc.tcl -view sch|pex -corner tt|ff|ss -resmodel kit|tc -out DIR -tb TBNETLIST
#         -dut DUTNETLIST -iref DCRESULTS -nsamples N ?-temps {27}? ?-vdds {1.8 3.6}?
#         ?-seeds bench/mc_seeds.tsv? ?-thold 5e-4? ?-timeout S? ?-kit sky130A? ?-lib slice|full|SLICEFILE?
# The model library is the kit's <corner>_mm section (device mismatch drawn at each mc_source).
# Sample k (1..N) uses the seed of line k of the seed list (-seeds; fixed data). At each supply
# of -vdds, each sample is brought up by a supply ramp from 0 V (the fast ramp of
# spec/corners.tsv) held for -thold; the current into the load held at 0.9 V is read at the end.
# The no-mismatch current of the same deck (mismatch_factor = 0) is the reference of the state
# check (bench/mc.control): a sample below 0.5 or above 1.5 times it, or not settled, is in a
# wrong state, counted in nbad_master and kept in the statistics. The no-mismatch current must
# itself agree within 1 % with the DC bench's current of the same view, corner and resistor
# model (-iref) at each temperature and supply, or the run fails: a reference in a wrong state
# would make the state check meaningless.
# The distribution tree: each sample also reads the current each 20 nA source delivers and each
# 20 nA sink draws, at the same time as the master current (bench/mc.control). From these lines
# this runner computes, per temperature and supply, each output's mismatch figure: 100 times the
# root mean square over every sample of (I - m) / m, m the mean of the eight outputs of the same
# sample (so that a systematic error counts as well as the random one; no sample left out):
# mismatch_isrc1 .. mismatch_isrc4, mismatch_isnk1 .. mismatch_isnk4 (%), mismatch_worst (%, the
# greatest of the eight) and dev_iout_5m (%, the 100 nA output's root mean square deviation from
# 5 m, (imaster - 5 m) / (5 m)). A figure is nan when a current it needs is unmeasured or a
# sample's m is not positive.
# Output: DIR/results.tsv (view corner resmodel mc quantity temp vdd value; quantities in
# bench/mc.control and docs/conventions.md), DIR/deck.spice, DIR/ngspice.log, DIR/ngspice.err.
# Exit non-zero if ngspice fails or times out, a result is missing, given twice or unparsed, a sample used
# another seed than its own, or the no-mismatch current disagrees with the DC bench.
source [file join [file dirname [info script]] .. lib nabra.tcl]
source [file join [file dirname [info script]] bench_lib.tcl]

array set opt {-view sch -corner tt -resmodel kit -out "" -tb "" -dut "" -iref "" -nsamples ""
               -temps {27} -vdds {1.8 3.6} -seeds "" -vload 0.9 -thold 5e-4 -timeout 3600
               -kit sky130A -lib slice}
foreach {k v} $argv {
    if {![info exists opt($k)]} { nabra::die "unknown option $k" }
    set opt($k) $v
}
if {$opt(-seeds) eq ""} { set opt(-seeds) [file join $nabra::root bench mc_seeds.tsv] }
foreach k {-out -tb -dut -iref -nsamples} { if {$opt($k) eq ""} { nabra::die "option $k is required" } }
if {$opt(-view) ni {sch pex}} { nabra::die "view must be sch or pex" }
if {$opt(-resmodel) ni {kit tc}} { nabra::die "resmodel must be kit or tc" }

# The tree's outputs, in the order the results list them.
set tree_outputs {isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4}

# A measured current: a finite number (anything else, nan included, is not).
proc measured {x} {
    return [expr {[string is double -strict $x] && ![regexp -nocase {inf|nan} $x]}]
}

# The tree's figures of each temperature and supply (results rows {mc quantity temp vdd value})
# from the per-sample rows of ROWS: for each of the NGROUPS temperature-supply groups, each of the
# N samples must have imaster_s<k> and the eight outputs exactly once.
proc tree_figures {rows n ngroups} {
    set outs $::tree_outputs
    set cur {}; set keys {}
    foreach r $rows {
        lassign $r b q t v val
        if {![regexp {^(isrc[1-4]|isnk[1-4]|imaster)_s([0-9]+)$} $q -> o k]} { continue }
        set key [list $t $v]
        if {$key ni $keys} { lappend keys $key }
        if {[dict exists $cur $key $o,$k]} { error "$q at $t C, $v V printed twice" }
        dict set cur $key $o,$k $val
    }
    if {[llength $keys] != $ngroups} { error "the tree's currents name [llength $keys] temperature-supply groups, $ngroups expected" }
    set out {}
    foreach key $keys {
        lassign $key t v
        set ok 1
        foreach o $outs { set ss($o) 0.0 }
        set sd 0.0
        for {set k 1} {$k <= $n} {incr k} {
            set x {}
            foreach o [concat imaster $outs] {
                if {![dict exists $cur $key $o,$k]} { error "no ${o}_s$k at $t C, $v V" }
                set val [dict get $cur $key $o,$k]
                if {![measured $val]} { set ok 0 }
                dict set x $o $val
            }
            if {!$ok} { continue }
            set m 0.0
            foreach o $outs { set m [expr {$m + [dict get $x $o]}] }
            set m [expr {$m / [llength $outs]}]
            if {$m <= 0} { set ok 0; continue }
            foreach o $outs { set ss($o) [expr {$ss($o) + (([dict get $x $o] - $m) / $m) ** 2}] }
            set sd [expr {$sd + (([dict get $x imaster] - 5.0 * $m) / (5.0 * $m)) ** 2}]
        }
        set worst 0.0
        foreach o $outs {
            if {$ok} {
                set fig [expr {100.0 * sqrt($ss($o) / $n)}]
                set worst [expr {max($worst, $fig)}]
                lappend out [list mc mismatch_$o $t $v [format %.6g $fig]]
            } else {
                lappend out [list mc mismatch_$o $t $v nan]
            }
        }
        # (an if, not expr's ?: : expr turns the word nan into a floating-point NaN and stops)
        if {$ok} {
            lappend out [list mc mismatch_worst $t $v [format %.6g $worst]]
            lappend out [list mc dev_iout_5m $t $v [format %.6g [expr {100.0 * sqrt($sd / $n)}]]]
        } else {
            lappend out [list mc mismatch_worst $t $v nan] [list mc dev_iout_5m $t $v nan]
        }
    }
    return $out
}

# State window (fractions of the no-mismatch current) and settling test: the current may move by
# at most stol of itself over the last tchk seconds of each hold.
set flo 0.5; set fhi 1.5; set stol 1e-3; set tchk 1e-4
# The no-mismatch current against the DC bench's: at most this relative difference.
set nomtol 0.01

# The seed list: header 'sample seed', sample k on its own line from 1 up, six-digit seeds (so
# that ngspice prints them exactly), no seed twice. Returns the first N seeds.
proc read_seeds {file n} {
    set seeds {}; set seen {}; set hdr 0
    foreach l [split [nabra::slurp [nabra::need_file $file "seed list"]] \n] {
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} { continue }
        set f [split $l \t]
        if {!$hdr} {
            if {$f ne {sample seed}} { error "$file: header is not 'sample seed' (tab-separated): '$l'" }
            set hdr 1; continue
        }
        if {[llength $f] != 2} { error "$file: not 'sample seed': '$l'" }
        lassign $f k s
        if {$k ne [expr {[llength $seeds] + 1}]} { error "$file: sample '$k' out of order (want [expr {[llength $seeds] + 1}])" }
        if {![regexp {^[1-9][0-9]{0,5}$} $s]} { error "$file: seed '$s' of sample $k is not a whole number of 1 to 6 digits" }
        if {[dict exists $seen $s]} { error "$file: seed $s given twice" }
        dict set seen $s 1
        lappend seeds $s
    }
    if {[llength $seeds] < $n} { error "$file holds [llength $seeds] seeds, $n samples asked" }
    return [lrange $seeds 0 [expr {$n - 1}]]
}

if {[catch {
    nabra::need_tool ngspice
    set n $opt(-nsamples)
    if {![string is integer -strict $n] || $n < 2} { error "-nsamples '$n' is not a whole number of at least 2" }
    set seeds [read_seeds $opt(-seeds) $n]
    set vmin [nabra::corners supply_min]; set vmax [nabra::corners supply_max]
    if {![llength $opt(-vdds)] || ![llength $opt(-temps)]} { error "no supply or no temperature given" }
    foreach v $opt(-vdds) {
        if {![string is double -strict $v] || $v < $vmin || $v > $vmax} { error "supply '$v' outside the range $vmin..$vmax V of spec/corners.tsv" }
    }
    foreach t $opt(-temps) { if {![string is double -strict $t]} { error "temperature '$t' is not a number" } }
    set thold $opt(-thold)
    if {![string is double -strict $thold] || $thold <= 2 * $tchk} { error "hold time '$thold' is not above [expr {2 * $tchk}] s" }
    set kd [nabra::kit_dir $opt(-kit)]
    set section "$opt(-corner)_mm"

    # The DC bench's current at each temperature and supply (the check of the no-mismatch run).
    foreach v $opt(-vdds) {
        foreach t $opt(-temps) i [bench::dc_refs $opt(-iref) $opt(-temps) $v [list $opt(-view) $opt(-corner) $opt(-resmodel)]] {
            set idc($t,$v) $i
        }
    }

    set p [bench::prepare $opt(-view) $opt(-tb) $opt(-dut) $opt(-resmodel) $opt(-out) $opt(-kit)]
    # At each supply: a ramp from 0 V (the fast ramp of spec/corners.tsv), held thold; the
    # current is read 1 us before the end of the hold.
    set tramp [nabra::corners ramp_fast -si]
    set tstop [expr {$tramp + $thold}]
    set pre "set temps = ( $opt(-temps) )\nset vdds = ( $opt(-vdds) )\nset nsamp = $n\nset tramp = [format %.6g $tramp]\n"
    append pre "set tstop = [format %.6g $tstop]\nset trd = [format %.6g [expr {$tstop - 1e-6}]]\nset tmax = 2e-5\nset tchk = $tchk\n"
    append pre "set stol = $stol\nset flo = $flo\nset fhi = $fhi\nset vload = $opt(-vload)\nlet seedv = vector($n)\n"
    set k 0
    foreach s $seeds { append pre "let seedv\[$k\] = $s\n"; incr k }
    # the DC bench's current of each cell (temperature outer, supply inner), against which the
    # control judges the no-mismatch run's state (its retry) and this runner holds it below
    append pre "set nomtol = $nomtol\nlet idcv = vector([expr {[llength $opt(-temps)] * [llength $opt(-vdds)] + 1}])\n"
    set c 0
    foreach t $opt(-temps) { foreach v $opt(-vdds) { append pre "let idcv\[$c\] = $idc($t,$v)\n"; incr c } }
    set ctl [nabra::slurp [file join $nabra::root bench mc.control]]
    set title "nabra_ptat bench mc, view $opt(-view), corner $section, resistor model $opt(-resmodel), $n samples"
    lassign [bench::library $opt(-lib) $section $opt(-kit)] libline libfile
    if {$opt(-lib) ne "full"} { bench::slice_covers $libfile "[dict get $p dutall]\n[dict get $p tbrest]" }
    set rows [bench::run_deck $opt(-out) $title $libline "" $p $pre $ctl $opt(-timeout) $opt(-kit)]

    # Every sample used its own seed, in order.
    set used {}
    foreach l [split [nabra::slurp [file join $opt(-out) ngspice.log]] \n] {
        if {[regexp {^MCSAMPLE\s+(\S+)\s+(\S+)\s*$} $l -> k s]} { lappend used $s }
    }
    if {$used ne $seeds} { error "the samples' seeds in the log ([llength $used]) are not the seed list's first $n" }
    # The no-mismatch current against the DC bench.
    foreach r $rows {
        lassign $r b q t v val
        if {$q ne "inom"} { continue }
        set ref $idc($t,$v)
        if {![string is double -strict $val] || abs($val - $ref) > $nomtol * $ref} {
            error "the no-mismatch current at $t C, $v V is $val A, the DC bench's $ref A: more than [expr {100 * $nomtol}] % apart (a reference in another state?)"
        }
    }
    set nt [llength $opt(-temps)]; set nv [llength $opt(-vdds)]
    # per temperature and supply: inom, mean, sigma, nbad, and per sample imaster, state and the
    # eight tree outputs
    set nprinted [expr {$nt * $nv * (10 * $n + 4)}]
    if {[llength $rows] != $nprinted} {
        error "expected $nprinted results, ngspice printed [llength $rows]; see [file join $opt(-out) ngspice.log]"
    }
    # and the tree's ten figures of each temperature and supply
    set rows [concat $rows [tree_figures $rows $n [expr {$nt * $nv}]]]
    bench::write_results $opt(-out) $opt(-view) $opt(-corner) $opt(-resmodel) $rows [expr {$nt * $nv * (10 * $n + 14)}]
} err]} { nabra::die "mc $opt(-view) $opt(-corner) $opt(-resmodel): $err" }
set summ {}
foreach r $rows {
    lassign $r b q t v val
    if {$q in {sigma_master nbad_master mismatch_worst dev_iout_5m}} { lappend summ "$q $t C $v V = $val" }
}
puts "mc $opt(-view) $opt(-corner) $opt(-resmodel): [llength $rows] results in $opt(-out) ([join $summ {, }])"
# samples run again at the 1 us step limit (RETRY lines of the log: temperature, supply, sample;
# sample 0 is the no-mismatch run)
set retried {}
foreach l [split [nabra::slurp [file join $opt(-out) ngspice.log]] \n] {
    if {[regexp {^RETRY\s+(\S+)\s+(\S+)\s+(\S+)} $l -> t v k]} { lappend retried "[expr {$k == 0 ? {the no-mismatch run} : "sample [format %g $k]"}] at [format %g $t] C, $v V" }
}
if {[llength $retried]} { puts "mc $opt(-view) $opt(-corner) $opt(-resmodel): not in the intended state at the 20 us step limit, run again at 1 us: [join $retried {; }]" }

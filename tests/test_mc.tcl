#!/usr/bin/env tclsh
# The Monte Carlo bench of the master current (bench/mc.tcl, bench/mc.control) and the design
# target master_mismatch (check::judge_mc_master in signoff/check_lib.tcl).
#  - The check on planted results: copies of the passing set tests/cases/check/pass/ (written by
#    the project, not measured; 40 samples a group at a sigma of 2 %) under build/tests/mc/, one
#    group replaced by generated samples of a chosen sigma, state or defect.
#  - The CI form's own results (build/sim/<view>/tt_kit_mc, read only): mean and sigma
#    recomputed here from the printed per-sample currents.
#  - Short runs of the bench (5 samples, schematic, tt, 27 C) under build/tests/mc/: the same
#    seed gives the same sample whatever its place in the list, different seeds differ, and the
#    planted faults tests/faults/mc_*.patch applied to copies of the bench.
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
source [file join $harness::root signoff check_lib.tcl]
set R $harness::root
set W [file join $R build tests mc]
file delete -force $W
file mkdir $W
set base [file join $R tests cases check pass]
set checktcl [file join $R signoff check.tcl]
set cond [check::conditions [check::read_corners [file join $R spec corners.tsv]]]
set targets [check::read_spec [file join $R spec targets.tsv] {target}]
set row [check::spec_row $targets master_mismatch]
set NCI [dict get $cond mc_ci]

# --- planting ---------------------------------------------------------------------------------

# The lines of one Monte Carlo group: n samples of the given mean and sigma (%): sample k is
# mean * (1 + sigma/100 * z_k), z_k evenly spaced with mean 0 and sample standard deviation 1,
# so that the samples give exactly that mean and sigma. Options: -states {k ...} samples with
# state 0; -nbad N (default: their count); -sigma_printed S (the sigma line, default sigma).
proc mc_group {view vdd n mean sigma args} {
    set o [dict merge [dict create -states {} -nbad "" -sigma_printed $sigma -corner tt -temp 27] $args]
    set h [expr {($n + 1) / 2.0}]
    set su 0.0
    for {set k 1} {$k <= $n} {incr k} { set su [expr {$su + ($k - $h) ** 2}] }
    set sd [expr {sqrt($su / ($n - 1))}]
    set pre [list $view [dict get $o -corner] kit mc]
    set t [dict get $o -temp]
    set out [list [join [concat $pre [list inom $t $vdd [format %.10g $mean]]] \t]]
    for {set k 1} {$k <= $n} {incr k} {
        set x [expr {$mean * (1 + $sigma / 100.0 * ($k - $h) / $sd)}]
        lappend out [join [concat $pre [list imaster_s$k $t $vdd [format %.10g $x]]] \t]
        lappend out [join [concat $pre [list state_s$k $t $vdd [expr {$k in [dict get $o -states] ? 0 : 1}]]] \t]
    }
    set nbad [dict get $o -nbad]
    if {$nbad eq ""} { set nbad [llength [dict get $o -states]] }
    lappend out [join [concat $pre [list mean_master $t $vdd [format %.10g $mean]]] \t]
    lappend out [join [concat $pre [list sigma_master $t $vdd [dict get $o -sigma_printed]]] \t]
    lappend out [join [concat $pre [list nbad_master $t $vdd $nbad]] \t]
    return $out
}

# Copies the passing set to build/tests/mc/NAME; for each {view vdd lines} of GROUPS replaces the
# mc lines of that view and supply by LINES; EDITS then apply in turn, each {VIEW GLOB} (drop the
# lines matching GLOB) or {VIEW GLOB NEWLINE} (replace them). Returns the case folder.
proc plant {name groups {edits {}}} {
    set dir [file join $::W $name]
    file delete -force $dir
    file mkdir $dir
    file copy [file join $::base sim] [file join $dir sim]
    file copy [file join $::base signoff] [file join $dir signoff]
    foreach g $groups {
        lassign $g view vdd lines
        set f [file join $dir sim $view results.tsv]
        set keep {}; set hit 0
        foreach l [split [string trimright [nabra::slurp $f] \n] \n] {
            set x [split $l \t]
            if {[lindex $x 3] eq "mc" && [lindex $x 6] == $vdd} { incr hit; continue }
            lappend keep $l
        }
        if {!$hit} { error "plant $name: no mc lines at $view $vdd V" }
        nabra::spit $f "[join [concat $keep $lines] \n]\n"
    }
    foreach e $edits {
        lassign $e view pat new
        set f [file join $dir sim $view results.tsv]
        set out {}; set hit 0
        foreach l [split [string trimright [nabra::slurp $f] \n] \n] {
            if {[string match $pat $l]} { incr hit; if {[llength $e] == 3} { lappend out $new }; continue }
            lappend out $l
        }
        if {!$hit} { error "plant $name: nothing matches '$pat'" }
        nabra::spit $f "[join $out \n]\n"
    }
    return $dir
}

# Runs the check on a case folder with master_mismatch in the met list; returns {status output
# table}.
proc run_check {dir} {
    nabra::spit [file join $dir met.txt] "master_mismatch\n"
    set out [file join $dir out]
    lassign [run_cmd tclsh $::checktcl -results [file join $dir sim] -signoff [file join $dir signoff] \
        -out $out -met [file join $dir met.txt]] st text
    set table {}
    if {[file exists [file join $out table.tsv]]} { set table [check::read_table [file join $out table.tsv]] }
    return [list $st $text $table]
}
proc tline {table view rm} {
    foreach l $table {
        if {[dict get $l row] eq "master_mismatch" && [dict get $l view] eq $view && [dict get $l resmodel] eq $rm} { return $l }
    }
    error "no master_mismatch line $view $rm in the table"
}
# The gate's own verdict, for the output under a failing case.
proc verdict_text {st table} {
    set v [tline $table all all]
    set s "check exit $st: master_mismatch verdict [dict get $v figure] % [dict get $v status] (worst [dict get $v worst])"
    foreach view {sch pex} {
        if {![catch {tline $table $view kit} p] && [dict get $p status] ne "PASS"} {
            append s "\n$view kit: [dict get $p status]; [dict get $p note]"
        }
    }
    return $s
}

# --- the check on planted results --------------------------------------------------------------

test "passing set: master_mismatch PASS at 2 % on both views, exit 0 with it in the met list" {
    lassign [run_check [plant pass {}]] st out table
    assert {$st == 0} "exit $st: $out"
    assert {[dict get [tline $table all all] status] eq "PASS" && [dict get [tline $table all all] figure] eq "2"} "verdict [tline $table all all]"
    foreach v {sch pex} { assert {[dict get [tline $table $v kit] status] eq "PASS"} "$v part" }
}
foreach {view vdd sigma want} {
    sch 3.6 3.001 FAIL
    sch 3.6 3.0 PASS
    pex 1.8 3.001 FAIL
    pex 1.8 3.0 PASS
    sch 1.8 -3.001 FAIL
    pex 3.6 -0.5 FAIL
} {
    test "master_mismatch: $view $vdd V sigma $sigma % (the other view and supply at 2 %) -> $want" [string map [list @V@ $view @D@ $vdd @S@ $sigma @W@ $want] {
        # a negative sigma is written by the bench only if it is wrong: it fails at any size
        set lines [mc_group @V@ @D@ $::NCI 9.1e-08 [expr {abs(@S@)}] -sigma_printed @S@]
        lassign [run_check [plant sig_@V@_@D@_@S@ [list [list @V@ @D@ $lines]]]] st out table
        set v [tline $table all all]
        assert {[dict get $v status] eq "@W@"} "verdict [dict get $v status] [dict get $v figure]: [dict get [tline $table @V@ kit] note]"
        assert {$st == ("@W@" eq "PASS" ? 0 : 1)} "exit $st"
        set other [expr {"@V@" eq "sch" ? "pex" : "sch"}]
        assert {[dict get [tline $table $other kit] status] eq "PASS"} "the other view"
        if {@S@ > 0} { assert {[dict get $v figure] eq [check::fmt @S@]} "figure [dict get $v figure]" }
        if {"@W@" eq "FAIL"} { say [verdict_text $st $table] }
    }]
}
test "master_mismatch: one sample in a wrong state (state 0, nbad 1) at sigma 2 % -> FAIL" {
    lassign [run_check [plant bad1 [list [list sch 1.8 [mc_group sch 1.8 $::NCI 9.1e-08 2 -states 7]]]]] st out table
    assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "verdict [tline $table all all] exit $st"
    assert {[string match "*1 of $::NCI samples in a wrong state*" [dict get [tline $table sch kit] note]]} "note [dict get [tline $table sch kit] note]"
    say [verdict_text $st $table]
}
test "master_mismatch: nbad and the samples' states disagree (state 0 with nbad 0; nbad 1 with every state 1) -> FAIL" {
    lassign [run_check [plant bad2 [list [list pex 3.6 [mc_group pex 3.6 $::NCI 9.1e-08 2 -states 12 -nbad 0]]]]] st out table
    assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "state 0, nbad 0: [tline $table all all]"
    say [verdict_text $st $table]
    lassign [run_check [plant bad3 [list [list pex 3.6 [mc_group pex 3.6 $::NCI 9.1e-08 2 -nbad 1]]]]] st out table
    assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "nbad 1, states 1: [tline $table all all]"
    say [verdict_text $st $table]
}
test "master_mismatch: a sample missing, given twice or beyond the CI count -> FAIL" {
    foreach {name edit} [list \
        missing [list pex "pex\ttt\tkit\tmc\timaster_s13\t27\t3.6\t*"] \
        twice [list sch "sch\ttt\tkit\tmc\tstate_s40\t27\t1.8\t*" "sch\ttt\tkit\tmc\tstate_s40\t27\t1.8\t1\nsch\ttt\tkit\tmc\tstate_s40\t27\t1.8\t1"] \
        beyond [list sch "sch\ttt\tkit\tmc\tnbad_master\t27\t1.8\t*" "sch\ttt\tkit\tmc\tnbad_master\t27\t1.8\t0\nsch\ttt\tkit\tmc\timaster_s41\t27\t1.8\t9.1e-08\nsch\ttt\tkit\tmc\tstate_s41\t27\t1.8\t1"]] {
        lassign [run_check [plant sample_$name {} [list $edit]]] st out table
        assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "$name: [tline $table all all] exit $st"
        say "$name: [verdict_text $st $table]"
    }
}
test "master_mismatch: a garbled sample line (value, or a field missing) -> exit 2, no table" {
    foreach {name new} [list value "sch\ttt\tkit\tmc\timaster_s5\t27\t1.8\t9.1e-08x" \
                             field "sch\ttt\tkit\tmc\timaster_s5\t27\t9.1e-08"] {
        set dir [plant garbled_$name {} [list [list sch "sch\ttt\tkit\tmc\timaster_s5\t27\t1.8\t*" $new]]]
        lassign [run_check $dir] st out table
        assert {$st == 2 && ![llength $table]} "$name: exit $st"
        say "$name: [lindex [split [string trim $out] \n] 0]"
    }
}
test "master_mismatch: an unmeasured (nan) sample -> FAIL, and the check exits 2" {
    lassign [run_check [plant nan {} [list [list sch "sch\ttt\tkit\tmc\timaster_s2\t27\t3.6\t*" "sch\ttt\tkit\tmc\timaster_s2\t27\t3.6\tnan"]]]] st out table
    assert {$st == 2 && [dict get [tline $table all all] status] eq "FAIL"} "exit $st [tline $table all all]"
    say [verdict_text $st $table]
}
test "master_mismatch: the 3.6 V supply missing on one view -> FAIL; a view without Monte Carlo results -> NOT BUILT" {
    lassign [run_check [plant nosupply {} [list [list sch "sch\ttt\tkit\tmc\t*\t27\t3.6\t*"]]]] st out table
    assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "supply: [tline $table all all]"
    assert {[string match "*missing tt/27C at 3.6 V*" [dict get [tline $table sch kit] note]]} "note [dict get [tline $table sch kit] note]"
    say [verdict_text $st $table]
    lassign [run_check [plant noview {} [list [list pex "pex\t*\tmc\t*"]]]] st out table
    assert {[dict get [tline $table all all] status] eq "NOT BUILT" && $st == 1} "view: [tline $table all all]"
    assert {[dict get [tline $table pex kit] status] eq "NOT BUILT"} "pex part"
    say [verdict_text $st $table]
}
test "master_mismatch: a sigma the samples do not give (halved; over n instead of n - 1) -> FAIL" {
    set n $::NCI
    foreach {name printed} [list half 2 n_not_n1 [format %.6g [expr {4.0 * sqrt(($n - 1.0) / $n)}]]] {
        lassign [run_check [plant sig_$name [list [list sch 1.8 [mc_group sch 1.8 $n 9.1e-08 4 -sigma_printed $printed]]]]] st out table
        assert {[dict get [tline $table all all] status] eq "FAIL" && $st == 1} "$name: [tline $table all all]"
        assert {[string match "*but the samples give 4 %*" [dict get [tline $table sch kit] note]]} "$name note [dict get [tline $table sch kit] note]"
        say "$name (printed $printed %): [verdict_text $st $table]"
    }
}
test "master_mismatch: the greatest over views and supplies, records in either order" {
    set recs {}
    foreach {view vdd s} {sch 1.8 1.0 sch 3.6 1.5 pex 1.8 2.5 pex 3.6 0.5} {
        foreach l [mc_group $view $vdd $::NCI 9.1e-08 $s] {
            lassign [split $l \t] v c m b q t d val
            lappend recs [list $v $c $m $b $q [expr {double($t)}] [expr {double($d)}] [check::value $val] planted]
        }
    }
    set grid [list [list tt 27]]
    foreach order [list $recs [lreverse $recs]] {
        set lines [check::master_mismatch_lines $::row $order {sch pex} $::NCI $grid {1.8 3.6}]
        set v [lindex $lines end]
        assert {[dict get $v figure] eq "2.5" && [string match "pex:kit:tt/27C/1.8V" [dict get $v worst]]} "[dict get $v figure] at [dict get $v worst]"
        assert {[dict get $v status] eq "PASS"} "status [dict get $v status]"
        set s [lindex $lines 0]
        assert {[dict get $s view] eq "sch" && [dict get $s figure] eq "1.5" && [string match "tt/27C/3.6V" [dict get $s worst]]} "sch part [dict get $s figure] at [dict get $s worst]"
    }
}

# --- the summary of make mc-full on planted results -----------------------------------------------

# Writes planted mc-full results (every corner and temperature, both supplies, NFULL samples at
# 2 %, or SIGMA at one {view corner temp vdd}) under build/tests/mc/full_NAME/; returns the files.
set NFULL [dict get $cond mc_full]
proc plant_full {name {at {}} {sigma 2}} {
    set files {}
    foreach view {sch pex} {
        foreach c [dict get $::cond procs] {
            set lines {}
            foreach t [dict get $::cond temps] {
                foreach v [list [dict get $::cond vmin] [dict get $::cond vmax]] {
                    set s [expr {[list $view $c $t $v] eq $at ? $sigma : 2}]
                    set lines [concat $lines [mc_group $view $v $::NFULL 9.1e-08 $s -corner $c -temp $t]]
                }
            }
            set f [file join $::W full_$name $view ${c}_kit results.tsv]
            nabra::spit $f "[join $lines \n]\n"
            lappend files $f
        }
    }
    return $files
}
proc summary {files} { return [run_cmd tclsh [file join $::R bench mc_summary.tcl] -out [file join $::W summary.tsv] {*}$files] }
proc summary_verdict {out} {
    foreach l [split $out \n] { if {[string match "master_mismatch all all:*" $l]} { return $l } }
    error "no verdict line in the summary: $out"
}
test "mc-full summary: planted results at 2 % -> PASS; one group at 3.001 % -> FAIL naming it" {
    lassign [summary [plant_full pass]] st out
    assert {$st == 0 && [string match "*2 % (limit <= 3 %) PASS*" [summary_verdict $out]]} "exit $st: [summary_verdict $out]"
    lassign [summary [plant_full past {pex ss 85 3.6} 3.001]] st out
    assert {[string match "*3.001 % (limit <= 3 %) FAIL; worst pex:kit:ss/85C/3.6V*" [summary_verdict $out]]} "[summary_verdict $out]"
    say [summary_verdict $out]
}
test "mc-full summary: a corner's results left out -> FAIL naming what is missing; a garbled line -> exit 2" {
    set files [plant_full miss]
    lassign [summary [lrange $files 0 end-1]] st out
    assert {[string match "*FAIL*" [summary_verdict $out]] && [string match "*missing ss/-20C at 1.8 V*" $out]} "[summary_verdict $out]"
    say [summary_verdict $out]
    set f [lindex $files 0]
    nabra::spit $f [string map [list "\tmean_master\t" "\tmean_master\t\t"] [nabra::slurp $f]]
    lassign [summary $files] st out
    assert {$st == 2} "garbled: exit $st"
    say [lindex [split [string trim $out] \n] 0]
    lassign [summary [concat $files [list [file join $::W nowhere results.tsv]]]] st out
    assert {$st == 2} "missing file: exit $st"
}

# --- the CI form's results: the bench's mean and sigma against an independent calculation -------

# Per {temp vdd} of a results file's mc lines: dict with samples (k -> current), states, and the
# bench's mean_master, sigma_master, nbad_master, inom.
proc mc_read {file} {
    set g {}
    foreach l [split [nabra::slurp [nabra::need_file $file "Monte Carlo results"]] \n] {
        set x [split $l \t]
        if {[llength $x] != 8 || [lindex $x 3] ne "mc"} { continue }
        lassign $x v c m b q t d val
        set key [list $t $d]
        if {[regexp {^imaster_s([0-9]+)$} $q -> k]} { dict set g $key samples $k $val
        } elseif {[regexp {^state_s([0-9]+)$} $q -> k]} { dict set g $key states $k $val
        } else { dict set g $key $q $val }
    }
    if {![dict size $g]} { error "$file: no mc line" }
    return $g
}
# mean, sample standard deviation (n - 1) in % of the mean, and the same over n
proc stats {xs} {
    set n [llength $xs]
    set mu 0.0
    foreach x $xs { set mu [expr {$mu + $x}] }
    set mu [expr {$mu / $n}]
    set ss 0.0
    foreach x $xs { set ss [expr {$ss + ($x - $mu) ** 2}] }
    return [list $mu [expr {100 * sqrt($ss / ($n - 1)) / $mu}] [expr {100 * sqrt($ss / $n) / $mu}]]
}

foreach view {sch pex} {
    test "CI results $view: $NCI samples at 27 C, 1.8 and 3.6 V; the bench's mean and sigma equal the samples' (n - 1)" [string map [list @V@ $view] {
        set g [mc_read [file join $::R build sim @V@ tt_kit_mc results.tsv]]
        assert {[lsort [dict keys $g]] eq [lsort {{27 1.8} {27 3.6}}]} "groups [dict keys $g]"
        dict for {key d} $g {
            set ks [lsort -integer [dict keys [dict get $d samples]]]
            assert {[llength $ks] == $::NCI && [lindex $ks 0] == 1 && [lindex $ks end] == $::NCI} "$key: samples $ks"
            set xs {}
            foreach k $ks { lappend xs [dict get $d samples $k] }
            lassign [stats $xs] mu sg sgn
            set bm [dict get $d mean_master]; set bs [dict get $d sigma_master]
            assert {abs($mu - $bm) <= 1e-5 * $mu} "$key: mean $mu, bench $bm"
            assert {abs($sg - $bs) <= 1e-4 * $sg} "$key: sigma $sg %, bench $bs %"
            # the tolerance tells n from n - 1 and a factor of two apart
            assert {abs($sgn - $bs) > 10e-4 * $sg && abs(2 * $sg - $bs) > 10e-4 * $sg} "the tolerance does not tell n from n - 1"
            say "@V@ $key: mean [format %.4f [expr {$mu * 1e9}]] nA, sigma [format %.4f $sg] % (bench [format %.4f $bs] %; over n [format %.4f $sgn] %), nbad [dict get $d nbad_master]"
        }
    }]
}

# --- short runs of the bench ---------------------------------------------------------------------

set tb [file join $R build xschem tb_nabra_ptat_dc.spice]
set iref [file join $R build sim sch tt_kit_dc results.tsv]
proc runmc {runner out args} {
    return [run_cmd tclsh $runner -view sch -corner tt -resmodel kit -out $out -tb $::tb -dut $::tb \
        -iref $::iref -temps 27 -vdds {1.8 3.6} -lib [file join $::R build models tt_mm.lib.spice] {*}$args]
}
# A copy of the bench (bench lib spec signoff) under build/tests/mc/NAME with one patch of
# tests/faults applied; returns its runner.
proc patched_copy {name patch} {
    set c [file join $::W $name]
    file mkdir $c
    foreach d {bench lib spec signoff} { file copy [file join $::R $d] [file join $c $d] }
    set pf [nabra::need_file [file join $::R tests faults $patch] "fault patch"]
    if {![string match "DELIBERATE TEST BUG*" [lindex [split [nabra::slurp $pf] \n] 0]]} { error "$patch does not say it is a deliberate test bug" }
    if {[catch {exec patch -p1 --batch --forward -d $c < $pf} msg]} { error "patch $patch did not apply: $msg" }
    return [file join $c bench mc.tcl]
}
# A seed list of the given seeds, in that order.
proc seedfile {name seeds} {
    set t "sample\tseed\n"
    set k 0
    foreach s $seeds { append t "[incr k]\t$s\n" }
    set f [file join $::W $name]
    nabra::spit $f $t
    return $f
}
# The seeds of the committed list, in order.
proc seeds {} {
    set out {}
    foreach l [split [nabra::slurp [file join $::R bench mc_seeds.tsv]] \n] {
        if {[regexp {^([0-9]+)\t([0-9]+)$} $l -> k s]} { lappend out $s }
    }
    return $out
}
# seed -> {vdd -> current} of a run folder (the seed of sample k from the run's log).
proc draws {dir} {
    set seedof {}
    foreach l [split [nabra::slurp [file join $dir ngspice.log]] \n] {
        if {[regexp {^MCSAMPLE (\S+) (\S+)$} $l -> k s]} { dict set seedof $k $s }
    }
    set out {}
    dict for {key d} [mc_read [file join $dir results.tsv]] {
        dict for {k x} [dict get $d samples] { dict set out [dict get $seedof $k] [lindex $key 1] $x }
    }
    return $out
}
# Determinism: every seed the two runs share gave the same current at every supply (the six
# digits printed), and they share at least two seeds. Errors otherwise, naming the first seed
# that differs.
proc same_draws {a b} {
    set da [draws $a]; set db [draws $b]
    set n 0
    dict for {s vs} $da {
        if {![dict exists $db $s]} { continue }
        incr n
        dict for {v x} $vs {
            set y [dict get $db $s $v]
            if {$x != $y} { error "seed $s at $v V: $x A in [file tail $a], $y A in [file tail $b]" }
        }
    }
    if {$n < 2} { error "the runs share $n seeds" }
    return $n
}

set S [lrange [seeds] 0 4]
test "bench run: 5 samples, 2 supplies -> 28 results, every sample in the intended state" {
    lassign [runmc [file join $R bench mc.tcl] [file join $W runA] -nsamples 5] st out
    assert {$st == 0} "exit $st: $out"
    set g [mc_read [file join $W runA results.tsv]]
    set n 0
    dict for {key d} $g {
        dict for {k s} [dict get $d states] { assert {$s == 1} "$key sample $k state $s" }
        assert {[dict get $d nbad_master] == 0} "$key nbad"
        incr n [expr {2 * [dict size [dict get $d samples]] + 4}]
    }
    assert {$n == 28} "$n results"
}
test "determinism: the same seeds in another order give the same samples" {
    lassign [runmc [file join $R bench mc.tcl] [file join $W runB] -nsamples 5 \
        -seeds [seedfile rotated.tsv [concat [lrange $::S 2 end] [lrange $::S 0 1]]]] st out
    assert {$st == 0} "exit $st: $out"
    set n [same_draws [file join $::W runA] [file join $::W runB]]
    assert {$n == 5} "$n seeds shared"
}
test "determinism: the CI run's first 5 samples are this run's 5 (same seeds, another run of 40)" {
    set ci [file join $::R build sim sch tt_kit_mc]
    set n [same_draws [file join $::W runA] $ci]
    assert {$n == 5} "$n seeds shared"
}
test "different seeds give different samples, and none equals the no-mismatch current" {
    set g [mc_read [file join $::W runA results.tsv]]
    dict for {key d} $g {
        set xs [dict values [dict get $d samples]]
        assert {[llength [lsort -unique -real $xs]] == 5} "$key: samples $xs"
        assert {[dict get $d inom] ni $xs} "$key: a sample equals inom"
    }
}
test "planted fault mc_no_setseed.patch: the determinism test fails on a run without setseed" {
    set runner [patched_copy noseed mc_no_setseed.patch]
    lassign [runmc $runner [file join $::W noseed out] -nsamples 5 \
        -seeds [seedfile rotated2.tsv [concat [lrange $::S 2 end] [lrange $::S 0 1]]]] st out
    assert {$st == 0} "the patched run itself failed: $out"
    set msg [expect_fail { same_draws [file join $::W runA] [file join $::W noseed out] } "seed *"]
    say "determinism: $msg"
}
test "planted fault mc_bad_state_samples.patch: an unpowered and an unsettled sample are flagged and fail the target" {
    set runner [patched_copy badstate mc_bad_state_samples.patch]
    set out [file join $::W badstate out]
    lassign [runmc $runner $out -nsamples 5] st msg
    assert {$st == 0} "the patched run itself failed: $msg"
    dict for {key d} [mc_read [file join $out results.tsv]] {
        dict for {k s} [dict get $d states] {
            assert {$s == ($k in {2 4} ? 0 : 1)} "$key sample $k state $s"
        }
        assert {[dict get $d nbad_master] == 2} "$key nbad [dict get $d nbad_master]"
        say "$key: sample 2 [dict get $d samples 2] A, sample 4 [dict get $d samples 4] A, nbad [dict get $d nbad_master]"
    }
    set recs [check::read_results [file join $out results.tsv] sch [dict get $::cond procs]]
    set p [check::judge_mc_master $::row $recs 5 [list [list tt 27]] {1.8 3.6}]
    assert {[dict get $p status] eq "FAIL" && [string match "*2 of 5 samples in a wrong state*" [dict get $p note]]} "judged [dict get $p status]: [dict get $p note]"
    say "master_mismatch on this run: [dict get $p figure] % [dict get $p status]; [dict get $p note]"
}
test "planted fault mc_sample_dropped.patch: the runner refuses a run with a sample's current missing" {
    set runner [patched_copy dropped mc_sample_dropped.patch]
    set out [file join $::W dropped out]
    lassign [runmc $runner $out -nsamples 5] st msg
    assert {$st != 0 && [string match "*expected 28 results*" $msg]} "exit $st: $msg"
    assert {![file exists [file join $out results.tsv]]} "a results file was left"
    say $msg
}
test "one temperature and one supply: 2 samples, both in the intended state" {
    set out [file join $::W one]
    lassign [run_cmd tclsh [file join $::R bench mc.tcl] -view sch -corner tt -resmodel kit -out $out \
        -tb $::tb -dut $::tb -iref $::iref -temps 27 -vdds 3.6 -nsamples 2] st msg
    assert {$st == 0} "exit $st: $msg"
    set d [dict get [mc_read [file join $out results.tsv]] {27 3.6}]
    assert {[dict get $d states] eq {1 1 2 1}} "states [dict get $d states]"
}
test "the runner refuses a no-mismatch current 5 % off the DC bench's" {
    set t {}
    foreach l [split [nabra::slurp $::iref] \n] {
        set x [split $l \t]
        if {[lindex $x 4] eq "imaster"} { lset x 7 [expr {[lindex $x 7] * 1.05}] }
        lappend t [join $x \t]
    }
    set f [file join $::W iref_off.tsv]
    nabra::spit $f [join $t \n]
    lassign [run_cmd tclsh [file join $::R bench mc.tcl] -view sch -corner tt -resmodel kit -out [file join $::W refoff] \
        -tb $::tb -dut $::tb -iref $f -temps 27 -vdds 1.8 -nsamples 2] st msg
    assert {$st != 0 && [string match "*more than 1.0 % apart*" $msg]} "exit $st: $msg"
    say $msg
}
foreach {name seeds n pattern} {
    "a seed given twice" {846422 846422 420878} 3 "*given twice*"
    "a seven-digit seed" {846422 1420878} 2 "*not a whole number of 1 to 6 digits*"
    "fewer seeds than samples" {846422 420878} 3 "*holds 2 seeds, 3 samples asked*"
    "one sample (no sigma over n - 1)" {846422 420878} 1 "*at least 2*"
} {
    test "the runner refuses $name" [string map [list @S@ $seeds @N@ $n @P@ $pattern @F@ [string map {" " _} $name]] {
        lassign [runmc [file join $::R bench mc.tcl] [file join $::W refuse] -nsamples @N@ -seeds [seedfile @F@.tsv {@S@}]] st msg
        assert {$st != 0 && [string match "@P@" $msg]} "exit $st: $msg"
    }]
}
test "the committed seed list: $NCI and [dict get $cond mc_full] samples' seeds, six digits, none twice" {
    set s [seeds]
    assert {[llength $s] >= [dict get $::cond mc_full] && [llength $s] >= $::NCI} "[llength $s] seeds"
    assert {[llength [lsort -unique $s]] == [llength $s]} "a seed twice"
    foreach x $s { assert {[regexp {^[1-9][0-9]{0,5}$} $x]} "seed $x" }
}

harness_done

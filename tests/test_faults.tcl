#!/usr/bin/env tclsh
# Planted faults caught by the specification check. Each fault is a patch in tests/faults/,
# applied to a copy of the design under build/tests/faults/, never to the design itself.
#  - pnp_ratio_1to1.patch: the PTAT pair at 1:1 must move the master current out of its row.
#  - startup_never_off.patch: MS2 deleted, the start-up injects for ever; the start-up design
#    target and the quiescent current at the end of the ramps must fail.
#  - layout_label_t_removed.patch: the layout's label of net T removed; the DC bench run on the
#    extracted netlist must refuse to run (its nodeset on T would be dropped).
#  - mirror_width_doubled.patch: one mirror output device doubled in width (the tree's source 2:
#    its series pair MP2A and MP2B at W 30 instead of 15); the Monte Carlo bench run on the copy
#    must fail the specification's mismatch row.
# (The layout faults, diffusion spacing cut and PTAT resistor short, are in test_layout_gates.tcl.)
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
source [file join $harness::root signoff check_lib.tcl]
source [file join $harness::root tests mc_helpers.tcl]
set R $harness::root
set W [file join $R build tests faults]
file delete -force $W
file mkdir $W

# A copy of the flow's sources, with one patch applied; returns the copy's root.
proc patched_copy {name patch} {
    set c [file join $::W $name]
    file mkdir $c
    foreach d {xschem lib bench spec signoff} { file copy [file join $::R $d] [file join $c $d] }
    set pf [nabra::need_file [file join $::R tests faults $patch] "fault patch"]
    set head [lindex [split [nabra::slurp $pf] \n] 0]
    if {![string match "DELIBERATE TEST BUG*" $head]} { error "$patch does not say in its first line that it is a deliberate test bug" }
    if {[catch {exec patch -p1 --batch --forward -d $c < $pf} msg]} { error "patch $patch did not apply: $msg" }
    return $c
}

# Replaces the records of one (corner resmodel bench quantity) in a results file by others.
proc merge_results {base fault corner rm bench qty out} {
    set keep {}
    foreach l [split [nabra::slurp $base] \n] {
        set c [split $l \t]
        if {[lrange $c 1 4] eq [list $corner $rm $bench $qty]} continue
        if {$l ne ""} { lappend keep $l }
    }
    set n 0
    foreach l [split [nabra::slurp $fault] \n] {
        set c [split $l \t]
        if {[lrange $c 1 4] eq [list $corner $rm $bench $qty]} { lappend keep $l; incr n }
    }
    if {$n == 0} { error "no $bench $qty records in $fault" }
    nabra::spit $out "[join $keep \n]\n"
}

proc run_check {resdir met out} {
    # the data reported, not judged, of the flow's own run (the check requires it; no fault here changes it)
    file copy -force [nabra::need_file [file join $::R build sim sch reported.tsv] "reported data"] [file join $resdir sch reported.tsv]
    return [run_cmd tclsh [file join $::R signoff check.tcl] -views sch -results $resdir \
        -signoff [file join $::R tests cases check pass signoff] -met $met -out $out]
}
proc table_status {out row view} {
    foreach l [split [nabra::slurp [file join $out table.tsv]] \n] {
        set c [split $l \t]
        if {[lindex $c 0] eq $row && [lindex $c 2] eq $view && [lindex $c 3] eq "all"} { return [lindex $c 9] }
    }
    error "no $row/$view line in the table"
}

# the flow's model slice of tt (make slices): a patched copy has no build/ of its own, so its
# bench runs are given the slice file
set SLICE [nabra::need_file [file join $R build models tt.lib.spice] "model slice of tt (make slices)"]

set met [file join $W met_master.txt]
nabra::spit $met "master_current\n"
set real [nabra::need_file [file join $R build sim sch results.tsv] "schematic bench results"]

test pnp_1to1_control_real_design_passes_the_row {
    set rd [file join $W control sim sch]
    file mkdir $rd
    file copy -force $real [file join $rd results.tsv]
    lassign [run_check [file join $W control sim] $met [file join $W control check]] st out
    assert {$st == 0} "the real design fails its master current row: $out"
    assert {[table_status [file join $W control check] master_current sch] eq "PASS"}
}

test pnp_1to1_fails_master_current_row {
    set c [patched_copy pnp pnp_ratio_1to1.patch]
    exec tclsh [file join $c xschem netlist.tcl] [file join $c xschem tb_nabra_ptat_dc.sch] [file join $c out] tb.spice
    set tb [file join $c out tb.spice]
    assert {[regexp {XQ2 \S+ \S+ \S+ sky130_fd_pr__pnp_05v5_W3p40L3p40 m=1 } [nabra::slurp $tb]]} "the patch did not reach the netlist"
    lassign [run_cmd tclsh [file join $c bench run.tcl] -view sch -corner tt -resmodel kit -bench dc \
        -out [file join $c run] -tb $tb -dut $tb -lib $::SLICE] st out
    assert {$st == 0} "the faulty design did not simulate: $out"
    set rd [file join $c sim sch]
    file mkdir $rd
    merge_results $real [file join $c run results.tsv] tt kit dc imaster [file join $rd results.tsv]
    lassign [run_check [file join $c sim] $met [file join $c check]] st out
    assert {$st == 1} "the check did not fail on the 1:1 pnp pair (exit $st): $out"
    assert {[table_status [file join $c check] master_current sch] eq "FAIL"} "master current row not FAIL"
    foreach l [split $out \n] { if {[string match "master_current *sch *all *" $l]} { say "check exit $st: [regsub -all { +} $l { }]" } }
    # and for the right reason: without the delta-VBE the PTAT third of the current is gone (the
    # CTAT branch, V(A) over the CTAT resistor, remains): at 27 C, 1.8 V the current falls below
    # three quarters of the real design's, and the least of the run is below the row
    set least Inf
    foreach l [split [nabra::slurp [file join $c run results.tsv]] \n] {
        set f [split $l \t]
        if {[lindex $f 4] ne "imaster"} { continue }
        set least [expr {min($least, [lindex $f 7])}]
        if {[lindex $f 5] == 27 && [lindex $f 6] == 1.8} { set i27 [lindex $f 7] }
    }
    foreach l [split [nabra::slurp [file join $R build sim sch tt_kit_dc results.tsv]] \n] {
        set f [split $l \t]
        if {[lindex $f 4] eq "imaster" && [lindex $f 5] == 27 && [lindex $f 6] == 1.8} { set r27 [lindex $f 7] }
    }
    assert {[info exists i27] && [info exists r27] && $i27 < 0.75 * $r27} "1:1 pair master current at 27 C not below 3/4 of the design's: [expr {[info exists i27] ? $i27 : {none}}] against [expr {[info exists r27] ? $r27 : {none}}]"
    assert {$least < 65e-9} "1:1 pair: least master current [format %.4g $least] A not below the row"
    say "1:1 pair: [format %.4g [expr {$i27*1e9}]] nA at 27 C, 1.8 V against [format %.4g [expr {$r27*1e9}]] nA; least [format %.4g [expr {$least*1e9}]] nA"
}

test fault_patch_refuses_to_apply_twice {
    # The patch machinery itself: applying a fault to an already patched copy must fail,
    # so a stale copy is never mistaken for a fresh fault.
    set c [file join $W pnp]
    set pf [file join $R tests faults pnp_ratio_1to1.patch]
    assert {[catch {exec patch -p1 --batch --forward -d $c < $pf}]} "a second application passed"
}

# --- the layout's label of net T removed: the extracted netlist renames the net, and the DC
# bench's nodeset on T would be dropped silently; the bench must refuse to run on it ----------
test layout_label_t_removed_fails_the_extracted_bench {
    set c [file join $::W label_t]
    file mkdir [file join $c layout]
    file copy [file join $::R layout nabra_ptat.tcl] [file join $c layout nabra_ptat.tcl]
    set pf [nabra::need_file [file join $::R tests faults layout_label_t_removed.patch] "fault patch"]
    if {![string match "DELIBERATE TEST BUG*" [lindex [split [nabra::slurp $pf] \n] 0]]} { error "the patch does not say it is a deliberate test bug" }
    exec patch -p1 --batch --forward -d $c < $pf
    set sch [nabra::need_file [file join $::R build xschem nabra_ptat.spice] "schematic netlist"]
    set ::env(NABRA_OUT) [file join $c out]
    set ::env(NABRA_NETLIST) $sch
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    lassign [run_cmd sh -c "exec magic -dnull -noconsole -rcfile '$rc' '[file join $c layout nabra_ptat.tcl]' </dev/null"] st out
    unset ::env(NABRA_OUT) ::env(NABRA_NETLIST)
    assert {$st == 0 && [file exists [file join $c out nabra_ptat.mag]]} "patched layout script failed: [lindex [split $out \n] end]"
    set pex [file join $c pex nabra_ptat.pex.spice]
    lassign [run_cmd tclsh [file join $::R signoff extract.tcl] -mag [file join $c out nabra_ptat.mag] -sch $sch \
                 -out $pex -ignore "VDD VSS Collector Base"] st out
    assert {$st == 0} "extraction of the patched layout failed: $out"
    assert {![regexp -line {(^|\s)T(\s|$)} [nabra::slurp $pex]]} "the extracted netlist still names a net T"
    set tb [file join $::R build xschem tb_nabra_ptat_dc.spice]
    lassign [run_cmd tclsh [file join $::R bench run.tcl] -view pex -corner tt -resmodel kit -bench dc -temps 27 \
                 -vcomp 1.8 -out [file join $c run] -tb $tb -dut $pex] st out
    assert {$st != 0} "the DC bench ran on an extracted netlist without net T"
    assert {[string match "*names node x1.T*does not have*" $out]} "failed for another reason: $out"
    say "bench exit $st: [lindex [lsearch -all -inline -not [split [string trim $out] \n] {child process*}] end]"
}

# --- a start-up that never switches off (MS2 deleted: CX is never charged, MS1 keeps injecting):
# the start-up design target and the quiescent current at the end of the ramps must fail -------
test startup_never_off_fails_the_startup_target_and_the_quiescent_row {
    set c [patched_copy startup_off startup_never_off.patch]
    exec tclsh [file join $c xschem netlist.tcl] [file join $c xschem tb_nabra_ptat_ramp.sch] [file join $c out] tb.spice
    set tb [file join $c out tb.spice]
    assert {![regexp -nocase {\nXMS2 } [nabra::slurp $tb]]} "the patch did not reach the netlist"
    lassign [run_cmd tclsh [file join $c bench run.tcl] -view sch -corner tt -resmodel kit -bench ramp1u -vfin 3.3 \
        -out [file join $c run] -tb $tb -dut $tb -iref [file join $::R build sim sch tt_kit_dc results.tsv] -lib $::SLICE] st out
    assert {$st == 0} "the faulty design did not simulate: $out"
    # the real results, with the tt/kit 1 us ramp to 3.3 V replaced by the faulty design's
    set keep {}
    foreach l [split [nabra::slurp $::real] \n] {
        set f [split $l \t]
        if {[lrange $f 1 3] eq {tt kit ramp1u} && [lindex $f 6] == 3.3} continue
        if {$l ne ""} { lappend keep $l }
    }
    set n 0
    foreach l [split [nabra::slurp [file join $c run results.tsv]] \n] { if {$l ne ""} { lappend keep $l; incr n } }
    # 3 temperatures of 13 results: ifinal, ipeak, iq, istartup and the nine outputs' tsettle
    assert {$n == 39} "$n fault records"
    set rd [file join $c sim sch]
    file mkdir $rd
    nabra::spit [file join $rd results.tsv] "[join $keep \n]\n"
    set metf [file join $c met.txt]
    nabra::spit $metf "startup_current\nquiescent_current\n"
    lassign [run_check [file join $c sim] $metf [file join $c check]] st out
    assert {$st == 1} "the check did not fail (exit $st)"
    assert {[table_status [file join $c check] startup_current sch] eq "FAIL"} "startup_current not FAIL"
    assert {[table_status [file join $c check] quiescent_current sch] eq "FAIL"} "quiescent_current not FAIL"
    foreach l [split $out \n] {
        if {[regexp {^(startup_current|quiescent_current) +sch +kit +ramp1u } $l]} { say "check exit $st: [regsub -all { +} $l { }]" }
    }
}

# --- one mirror output device doubled in width (the statement of work's acceptance faults): the
# PMOS mirror device of the tree's source 2 (the series pair MP2A, MP2B; the cascode MP2C kept)
# at twice its width. The Monte Carlo bench runs on the copy with the CI seed list at tt, 27 C,
# 1.8 V and 2 samples, the fewest the bench takes: source 2 then delivers about twice the others'
# current in every sample, so its deviation from the mean of the eight is about 2 / (9/8) - 1 =
# +78 % whatever the draw (the random part is near 1 %), and the row fails on any count of
# samples; 2 keep CI short (one ngspice run of three transients). The row is judged by the
# check's own procedure (check::mismatch_lines) over these 2 samples at 1.8 V. Control without a
# new run: the real design's CI run, its first 2 samples at 1.8 V (the same seeds), recomputed
# here, keeps every output within the row.
set NFAULT 2
test mirror_width_doubled_fails_the_mismatch_row {
    set c [patched_copy mirror mirror_width_doubled.patch]
    exec tclsh [file join $c xschem netlist.tcl] [file join $c xschem tb_nabra_ptat_dc.sch] [file join $c out] tb.spice
    set tb [file join $c out tb.spice]
    set net [nabra::slurp $tb]
    foreach {dev w} {MP2A 30 MP2B 30 MP2C 32 MP1A 15 MP1B 15 MP3A 15 MP4B 15} {
        assert {[regexp -line "^X$dev \[^\n\]* W=$w " $net]} "the copy's netlist does not have $dev at W $w"
    }
    lassign [run_cmd tclsh [file join $c bench mc.tcl] -view sch -corner tt -resmodel kit -out [file join $c mc] -tb $tb -dut $tb \
        -iref [nabra::need_file [file join $::R build sim sch tt_kit_dc results.tsv] "DC results of the schematic"] \
        -nsamples $::NFAULT -temps 27 -vdds 1.8 -lib [nabra::need_file [file join $::R build models tt_mm.lib.spice] "model slice of tt_mm"]] st out
    assert {$st == 0} "the faulty design's Monte Carlo run failed: $out"
    set res [file join $c mc results.tsv]
    set recs [check::read_results $res sch {tt ff ss}]
    set row [check::spec_row [check::read_spec [file join $::R spec specification.tsv]] mismatch_20n]
    set lines [check::mismatch_lines $row $recs sch $::NFAULT {{tt 27}} {1.8}]
    set p [lindex $lines 0]; set v [lindex $lines end]
    foreach l $lines {
        say "[dict get $l row] [dict get $l view] [dict get $l resmodel] [dict get $l bench]: [dict get $l figure] % (limit [dict get $l limit] %) [dict get $l status]; worst [dict get $l worst]; [dict get $l note]"
    }
    assert {[dict get $v status] eq "FAIL"} "mismatch_20n [dict get $v status] on the doubled width"
    assert {[string match "isrc2 *" [dict get $p worst]]} "worst output [dict get $p worst], not source 2"
    # for the right reason: every sample and figure there (no defect noted), source 2's figure
    # near the +78 % of a doubled current, the others near the -11 % it leaves them
    assert {![string match "*: sample *" [dict get $p note]] && ![string match "*missing*" [dict get $p note]] && ![string match "* but the samples give *" [dict get $p note]]} "a defect of the run: [dict get $p note]"
    set lines [split [string trim [nabra::slurp $res]] \n]
    set f [mch::figures $lines]
    assert {[dict get $f worst_at] eq "isrc2" && [dict get $f isrc2] > 55 && [dict get $f isrc2] < 100} "source 2 at [dict get $f isrc2] %, want 55..100 %"
    foreach o {isrc1 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4} {
        assert {[dict get $f $o] > 5 && [dict get $f $o] < 20} "$o at [dict get $f $o] %, want 5..20 %"
    }
    set cur {}
    foreach l $lines {
        set x [split $l \t]
        if {[regexp {^isrc([1-4])_s([0-9]+)$} [lindex $x 4] -> j k]} { dict lappend cur $j [lindex $x 7] }
    }
    set r21 [expr {[tcl::mathop::+ {*}[dict get $cur 2]] / [tcl::mathop::+ {*}[dict get $cur 1]]}]
    assert {$r21 > 1.7 && $r21 < 2.3} "source 2 over source 1: $r21, want about 2"
    say "doubled width: source 2 delivers [format %.3f $r21] times source 1; figures (recomputed here): [join [lmap o $mch::outputs {format "%s %.2f" $o [dict get $f $o]}] {, }] %"
    # control: the real design's first NFAULT samples at 1.8 V (the same seeds) of the CI run
    set ci {}
    foreach l [split [string trim [nabra::slurp [nabra::need_file [file join $::R build sim sch tt_kit_mc results.tsv] "the CI Monte Carlo run"]]] \n] {
        set x [split $l \t]
        if {[lindex $x 6] == 1.8 && [regexp {^(isrc[1-4]|isnk[1-4]|imaster)_s([0-9]+)$} [lindex $x 4] -> o k] && $k <= $::NFAULT} { lappend ci $l }
    }
    set g [mch::figures $ci]
    assert {[dict get $g n] == $::NFAULT && [dict get $g worst] < 3} "the real design's first $::NFAULT samples: worst [dict get $g worst] % at [dict get $g worst_at]"
    say "control, the real design's first $::NFAULT samples at 1.8 V: worst [format %.2f [dict get $g worst]] % at [dict get $g worst_at]"
}

harness_done

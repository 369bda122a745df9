#!/usr/bin/env tclsh
# Gates of the simulation flow fed missing, truncated or garbled inputs: each must fail,
# never pass or count zero. Runs on copies under build/tests/bench/.
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
set R $harness::root
set W [file join $R build tests bench]
file delete -force $W
file mkdir $W
set tb [file join $R build xschem tb_nabra_ptat_dc.spice]
set tbr [file join $R build xschem tb_nabra_ptat_ramp.spice]

proc runbench {args} {
    return [run_cmd tclsh [file join $::R bench run.tcl] {*}$args]
}

test bench_inputs_exist {
    nabra::need_file $::tb "bench netlist"
    nabra::need_file $::tbr "ramp bench netlist"
}

test bench_runs_on_real_netlist {
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vdds 1.8 -vcomp 1.8 \
                 -out [file join $::W ok] -tb $::tb -dut $::tb] st out
    assert {$st == 0} "the real bench failed: $out"
    set n [llength [split [string trim [nabra::slurp [file join $::W ok results.tsv]]] \n]]
    assert {$n == 3} "expected 3 results, got $n"
}

test bench_fails_on_missing_netlist {
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vdds 1.8 -vcomp 1.8 \
                 -out [file join $::W missing] -tb [file join $::W nonexistent.spice] -dut $::tb] st out
    assert {$st != 0} "missing bench netlist passed"
    assert {[string match *missing* $out]} "wrong reason: $out"
}

test bench_fails_on_truncated_netlist {
    set lines [split [nabra::slurp $::tb] \n]
    set half [join [lrange $lines 0 [expr {[llength $lines]/2}]] \n]
    nabra::spit [file join $::W trunc.spice] $half
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vdds 1.8 -vcomp 1.8 \
                 -out [file join $::W trunc] -tb [file join $::W trunc.spice] -dut [file join $::W trunc.spice]] st out
    assert {$st != 0} "truncated netlist passed: $out"
}

test bench_fails_on_wrong_dut_ports {
    set t [nabra::slurp $::tb]
    regsub {\.subckt nabra_ptat VDD VSS IOUT} $t {.subckt nabra_ptat VSS VDD IOUT} t
    nabra::spit [file join $::W swapped.spice] $t
    lassign [runbench -view pex -corner tt -resmodel kit -bench dc -temps 27 -vdds 1.8 -vcomp 1.8 \
                 -out [file join $::W swapped] -tb $::tb -dut [file join $::W swapped.spice]] st out
    assert {$st != 0} "a DUT with swapped ports passed"
}

test bench_fails_on_garbled_result_line {
    # A copy of the flow whose measurement file prints a result line with a field missing.
    set copy [file join $::W garbled]
    file mkdir $copy
    foreach d {bench lib spec} { file copy [file join $::R $d] [file join $copy $d] }
    set c [nabra::slurp [file join $copy bench dc.control]]
    set n [regsub {echo RESULT dc iq \$t \$v \$&iqv} $c {echo RESULT dc iq $t $\&iqv} c]
    assert {$n == 1} "the garbling edit did not apply to bench/dc.control"
    nabra::spit [file join $copy bench dc.control] $c
    lassign [run_cmd tclsh [file join $copy bench run.tcl] -view sch -corner tt -resmodel kit -bench dc \
                 -temps 27 -vdds 1.8 -vcomp 1.8 -out [file join $copy out] -tb $::tb -dut $::tb] st out
    assert {$st != 0} "a garbled result line passed: $out"
    assert {[string match *unparsed* $out] || [string match *expected* $out]} "wrong reason: $out"
}

test bench_fails_on_missing_results {
    # A measurement file that prints nothing: zero results is a failure, not a pass.
    set copy [file join $::W silent]
    file mkdir $copy
    foreach d {bench lib spec} { file copy [file join $::R $d] [file join $copy $d] }
    nabra::spit [file join $copy bench dc.control] "op\n"
    lassign [run_cmd tclsh [file join $copy bench run.tcl] -view sch -corner tt -resmodel kit -bench dc \
                 -temps 27 -vdds 1.8 -vcomp 1.8 -out [file join $copy out] -tb $::tb -dut $::tb] st out
    assert {$st != 0} "a run with no results passed"
}

test bench_fails_on_ngspice_error {
    set t [nabra::slurp $::tb]
    regsub {sky130_fd_pr__nfet_g5v0d10v5} $t {sky130_fd_pr__nfet_nokit} t
    nabra::spit [file join $::W badmodel.spice] $t
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vdds 1.8 -vcomp 1.8 \
                 -out [file join $::W badmodel] -tb [file join $::W badmodel.spice] -dut [file join $::W badmodel.spice]] st out
    assert {$st != 0} "an ngspice error passed"
}

test bench_fails_on_wrong_kit {
    lassign [runbench -kit nokit -view sch -corner tt -resmodel kit -bench dc -temps 27 -vdds 1.8 -vcomp 1.8 \
                 -out [file join $::W nokit] -tb $::tb -dut $::tb] st out
    assert {$st != 0 && [string match *nokit* $out]} "wrong kit passed: $out"
}

test bench_ramp_fails_without_dc_reference {
    lassign [runbench -view sch -corner tt -resmodel kit -bench ramp1m -temps 27 \
                 -out [file join $::W noref] -tb $::tbr -dut $::tbr -iref [file join $::W none.tsv]] st out
    assert {$st != 0} "a ramp without its DC reference passed"
}

test tc_model_fails_without_resistor {
    set t [nabra::slurp $::tb]
    regsub -all {sky130_fd_pr__res_xhigh_po_0p35} $t {sky130_fd_pr__res_high_po_0p35} t
    nabra::spit [file join $::W nores.spice] $t
    lassign [runbench -view sch -corner tt -resmodel tc -bench dc -temps 27 -vdds 1.8 -vcomp 1.8 \
                 -out [file join $::W nores] -tb [file join $::W nores.spice] -dut [file join $::W nores.spice]] st out
    assert {$st != 0 && [string match *res_xhigh_po* $out]} "tc model without a resistor passed: $out"
}

test tc_model_generator_rejects_nokit {
    lassign [run_cmd tclsh [file join $::R bench tcmodel.tcl] [file join $::W tc.spice] nokit] st out
    assert {$st != 0 && [string match *nokit* $out]} "nokit passed: $out"
}

test tc_model_restores_the_kit_coefficients {
    # Independent of the bench: the restored resistor in ngspice against the kit's declared
    # polynomial 1 + tc1 dT + tc2 dT^2 (tc1 = -1.47e-3 - 5e-7 * 2000, tc2 = 2.7e-6, tnom 25 C).
    set d [file join $::W tcr]
    file mkdir $d
    exec tclsh [file join $::R bench tcmodel.tcl] [file join $d tc.spice]
    set lib [file join [nabra::kit_dir] libs.tech combined sky130.lib.spice]
    nabra::spit [file join $d .spiceinit] "[nabra::slurp [file join [nabra::kit_dir] libs.tech combined spinit]]\nset num_threads=1\n"
    nabra::spit [file join $d r.spice] "* tc check\n.lib $lib tt\n.include tc.spice\nV1 a 0 0.1\nXR1 a 0 0 nabra_tc_res_xhigh_po_0p35 l=81\nV2 b 0 0.1\nXR2 b 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=81\n.control\nforeach t -20 25 85\noption temp=\$t\nop\nlet r1 = -0.1/i(V1)\nlet r2 = -0.1/i(V2)\necho RR \$t \$&r1 \$&r2\nend\nquit\n.endc\n.end\n"
    set here [pwd]; cd $d
    set out [exec ngspice -b r.spice 2>@1]
    cd $here
    array set r1 {}; array set r2 {}
    foreach l [split $out \n] { if {[regexp {^RR (\S+) (\S+) (\S+)} $l -> t a b]} { set r1($t) $a; set r2($t) $b } }
    assert {[array size r1] == 3} "no resistor results: $out"
    set tc1 [expr {-1.47e-3 - 5e-7*2000}]
    foreach t {-20 85} {
        set want [expr {1 + $tc1*($t-25) + 2.7e-6*($t-25)*($t-25)}]
        # The two heads (a few hundred ohm of 600 k) keep their own small coefficients.
        set got [expr {double($r1($t))/$r1(25)}]
        assert {abs($got-$want) < 0.003} "restored R($t)/R(25) = $got, kit polynomial $want"
        set flat [expr {double($r2($t))/$r2(25)}]
        assert {abs($flat-1) < 0.002} "the kit's model as shipped moved with temperature: $flat"
    }
}

test netlister_fails_on_missing_symbol {
    set d [file join $::W xs]
    file mkdir $d
    set s [nabra::slurp [file join $::R xschem tb_nabra_ptat_dc.sch]]
    regsub {nabra_ptat.sym} $s {nabra_nokit_cell.sym} s
    nabra::spit [file join $d tb_missing.sch] $s
    lassign [run_cmd tclsh [file join $::R xschem netlist.tcl] [file join $d tb_missing.sch] $d tb_missing.spice] st out
    assert {$st != 0} "a netlist with a missing symbol passed: $out"
}

test collect_fails_on_missing_part {
    lassign [run_cmd tclsh [file join $::R bench collect.tcl] [file join $::W all.tsv] [file join $::W ok results.tsv] [file join $::W nonexistent results.tsv]] st out
    assert {$st != 0} "a missing result part passed"
}

harness_done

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
# the flow's model slice of tt (make slices): a copy of the flow's bench folder has no build/
# of its own, so its runs are given the slice file
set SLICE [file join $R build models tt.lib.spice]

proc runbench {args} {
    return [run_cmd tclsh [file join $::R bench run.tcl] {*}$args]
}

test bench_inputs_exist {
    nabra::need_file $::tb "bench netlist"
    nabra::need_file $::tbr "ramp bench netlist"
}

test bench_runs_on_real_netlist {
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vcomp 1.8 \
                 -out [file join $::W ok] -tb $::tb -dut $::tb] st out
    assert {$st == 0} "the real bench failed: $out"
    set lines [split [string trim [nabra::slurp [file join $::W ok results.tsv]]] \n]
    # one temperature: the nine outputs' currents (imaster, isrc1..4, isnk1..4) and iq at each of
    # the 37 supply steps (1.8 to 3.6 V in 50 mV), and one compliance figure per output
    assert {[llength $lines] == 379} "expected 379 results, got [llength $lines]"
    set vs {}
    set per {}
    foreach l $lines {
        lassign [split $l \t] - - - b q t v val
        if {$q eq "imaster"} { lappend vs $v }
        dict lappend per $b/$q $val
    }
    # every output's current at every step, positive and of its size (100 nA, 20 nA), sources
    # and sinks alike (a sink's current read with the wrong sign would be negative here)
    foreach {q lo hi} {imaster 5e-8 2e-7 isrc1 1e-8 4e-8 isrc2 1e-8 4e-8 isrc3 1e-8 4e-8 isrc4 1e-8 4e-8
                       isnk1 1e-8 4e-8 isnk2 1e-8 4e-8 isnk3 1e-8 4e-8 isnk4 1e-8 4e-8} {
        assert {[dict exists $per dc/$q] && [llength [dict get $per dc/$q]] == 37} "dc/$q: [expr {[dict exists $per dc/$q] ? [llength [dict get $per dc/$q]] : 0}] steps"
        foreach x [dict get $per dc/$q] { assert {[string is double -strict $x] && $x > $lo && $x < $hi} "dc/$q = $x outside $lo..$hi A" }
        set cq [expr {$q eq "imaster" ? "compliance" : "compliance_$q"}]
        assert {[dict exists $per comp/$cq] && [llength [dict get $per comp/$cq]] == 1} "no single comp/$cq"
        set c [dict get $per comp/$cq]
        # stepped: a held output moves by at most about 3e-4 % (the decisions log, the coupling
        # of the outputs), each of these by some 0.07 to 0.3 % over the window at 1.8 V
        assert {[string is double -strict $c] && $c > 0.01 && $c < 2} "comp/$cq = $c (not stepped, or past the limit)"
    }
    say "27 C, 1.8 V: imaster [lindex [dict get $per dc/imaster] 0] A, isrc1 [lindex [dict get $per dc/isrc1] 0] A, isnk1 [lindex [dict get $per dc/isnk1] 0] A; compliance at 1.8 V: IOUT [dict get $per comp/compliance] %, ISRC1 [dict get $per comp/compliance_isrc1] %, ISNK1 [dict get $per comp/compliance_isnk1] %"
    assert {[llength $vs] == 37} "[llength $vs] supply steps"
    foreach v $vs k [lsort -real $vs] { assert {$v == $k} "supply steps out of order" }
    for {set i 1} {$i < 37} {incr i} {
        set d [expr {[lindex $vs $i] - [lindex $vs [expr {$i-1}]]}]
        assert {abs($d - 0.05) < 1e-6} "step $i is $d V"
    }
    assert {[lindex $vs 0] == 1.8 && [lindex $vs end] == 3.6} "range [lindex $vs 0]..[lindex $vs end]"
}

test bench_fails_on_missing_netlist {
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vcomp 1.8 \
                 -out [file join $::W missing] -tb [file join $::W nonexistent.spice] -dut $::tb] st out
    assert {$st != 0} "missing bench netlist passed"
    assert {[string match *missing* $out]} "wrong reason: $out"
}

test bench_fails_on_truncated_netlist {
    set lines [split [nabra::slurp $::tb] \n]
    set half [join [lrange $lines 0 [expr {[llength $lines]/2}]] \n]
    nabra::spit [file join $::W trunc.spice] $half
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vcomp 1.8 \
                 -out [file join $::W trunc] -tb [file join $::W trunc.spice] -dut [file join $::W trunc.spice]] st out
    assert {$st != 0} "truncated netlist passed: $out"
}

test bench_fails_on_wrong_dut_ports {
    set t [nabra::slurp $::tb]
    regsub {\.subckt nabra_ptat VDD VSS IOUT} $t {.subckt nabra_ptat VSS VDD IOUT} t
    nabra::spit [file join $::W swapped.spice] $t
    lassign [runbench -view pex -corner tt -resmodel kit -bench dc -temps 27 -vcomp 1.8 \
                 -out [file join $::W swapped] -tb $::tb -dut [file join $::W swapped.spice]] st out
    assert {$st != 0} "a DUT with swapped ports passed"
}

test bench_fails_on_garbled_result_line {
    # A copy of the flow whose measurement file prints a result line with a field missing.
    set copy [file join $::W garbled]
    file mkdir $copy
    foreach d {bench lib spec signoff} { file copy [file join $::R $d] [file join $copy $d] }
    set c [nabra::slurp [file join $copy bench dc.control]]
    set n [regsub {echo RESULT dc iq \$t \$&vk \$&qk} $c {echo RESULT dc iq $t $\&qk} c]
    assert {$n == 1} "the garbling edit did not apply to bench/dc.control"
    nabra::spit [file join $copy bench dc.control] $c
    lassign [run_cmd tclsh [file join $copy bench run.tcl] -view sch -corner tt -resmodel kit -bench dc \
                 -temps 27 -vcomp 1.8 -out [file join $copy out] -tb $::tb -dut $::tb -lib $::SLICE] st out
    assert {$st != 0} "a garbled result line passed: $out"
    assert {[string match *unparsed* $out] || [string match *expected* $out]} "wrong reason: $out"
}

test bench_fails_on_missing_results {
    # A measurement file that prints nothing: zero results is a failure, not a pass.
    set copy [file join $::W silent]
    file mkdir $copy
    foreach d {bench lib spec signoff} { file copy [file join $::R $d] [file join $copy $d] }
    nabra::spit [file join $copy bench dc.control] "op\n"
    lassign [run_cmd tclsh [file join $copy bench run.tcl] -view sch -corner tt -resmodel kit -bench dc \
                 -temps 27 -vcomp 1.8 -out [file join $copy out] -tb $::tb -dut $::tb -lib $::SLICE] st out
    assert {$st != 0} "a run with no results passed"
    assert {[string match "*expected*results*" $out]} "wrong reason: $out"
}

test bench_fails_on_ngspice_error {
    # with the full library, so that ngspice itself meets the unknown device (on a slice the
    # bench refuses the deck first: tests/test_slice.tcl)
    set t [nabra::slurp $::tb]
    regsub {sky130_fd_pr__nfet_g5v0d10v5} $t {sky130_fd_pr__nfet_nokit} t
    nabra::spit [file join $::W badmodel.spice] $t
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vcomp 1.8 -lib full \
                 -out [file join $::W badmodel] -tb [file join $::W badmodel.spice] -dut [file join $::W badmodel.spice]] st out
    assert {$st != 0 && [string match "*ngspice failed*" $out]} "an ngspice error passed: $out"
}

test bench_fails_on_wrong_kit {
    lassign [runbench -kit nokit -view sch -corner tt -resmodel kit -bench dc -temps 27 -vcomp 1.8 \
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
    lassign [runbench -view sch -corner tt -resmodel tc -bench dc -temps 27 -vcomp 1.8 \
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

# --- the ramp bench's settling measurement on waveforms whose answer is known ------------------
# A stand-in DUT (written here, never signed off) drives the output with a piecewise-linear
# current, so that the settling time bench/ramp.control reports can be held against the value
# computed from the waveform's own corners. It carries one MOS on node X so that the bench finds a
# start-up device, as it does in the real block. iref = 100 nA, band +/-10 %, ramp 1 us to 1.8 V.
set IREF 1e-07
# the DC references of the stand-in: 100 nA for IOUT, 20 nA for each tree output
set TREE {isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4}
set t "sch\ttt\tkit\tdc\timaster\t27\t1.8\t$IREF\n"
foreach q $TREE { append t "sch\ttt\tkit\tdc\t$q\t27\t1.8\t2e-08\n" }
nabra::spit [file join $W ramp_iref.tsv] $t
# The stand-in's outputs: IOUT a pwl current PWL out of the pin; each tree output a source of
# 20 nA from t = 0 (out of an ISRC pin, into an ISNK pin: a sink draws it), or the pwl given for
# it in TREEPWL (a dict output -> pwl points). Returns the dict quantity -> value of the run.
proc synthetic_ramp_all {name pwl {edit {}} {treepwl {}}} {
    set d [file join $::W synth $name]
    file mkdir $d
    set t [nabra::slurp $::tbr]
    regexp -nocase {\n(\.subckt nabra_ptat .*?\n\.ends)} $t -> block
    set fake ".subckt nabra_ptat VDD VSS IOUT ISRC1 ISRC2 ISRC3 ISRC4 ISNK1 ISNK2 ISNK3 ISNK4\n* stand-in for tests/test_bench.tcl: each output current is a pwl source\nIOUT1 VSS IOUT pwl($pwl)\n"
    foreach o $::TREE {
        set p [expr {[dict exists $treepwl $o] ? [dict get $treepwl $o] : "0 20n 1 20n"}]
        set pin [string toupper $o]
        # a source's current flows out of its pin, a sink's into it
        if {[string match isnk* $o]} { append fake "I$pin $pin VSS pwl($p)\n" } else { append fake "I$pin VSS $pin pwl($p)\n" }
    }
    append fake "XMS1 X VSS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 L=20 W=0.42 nf=1 m=1\nRX X VSS 1e9\n.ends"
    set t [string map [list $block $fake] $t]
    nabra::spit [file join $d tb.spice] $t
    set runner [file join $::R bench run.tcl]
    if {$edit ne ""} {
        # a copy of the flow's bench folder with ramp.control edited
        foreach x {bench lib spec signoff} { file copy -force [file join $::R $x] [file join $d $x] }
        set c [nabra::slurp [file join $d bench ramp.control]]
        lassign $edit from to
        set n [string first $from $c]
        if {$n < 0} { error "the edit '$from' did not apply to bench/ramp.control" }
        nabra::spit [file join $d bench ramp.control] [string map [list $from $to] $c]
        set runner [file join $d bench run.tcl]
    }
    lassign [run_cmd tclsh $runner -view sch -corner tt -resmodel kit -bench ramp1u -vfin 1.8 -temps 27 \
                 -out [file join $d run] -tb [file join $d tb.spice] -dut [file join $d tb.spice] \
                 -iref [file join $::W ramp_iref.tsv] -lib $::SLICE] st out
    if {$st} { error "bench failed: $out" }
    set got {}
    foreach l [split [nabra::slurp [file join $d run results.tsv]] \n] {
        lassign [split $l \t] - - - b q tt v val
        if {$q ne ""} { dict set got $q $val }
    }
    return $got
}
# IOUT's settling time of a stand-in run (every tree output steady at its reference: settled at 0)
proc synthetic_ramp {name pwl {edit {}}} {
    set got [synthetic_ramp_all $name $pwl $edit]
    if {![dict exists $got tsettle]} { error "no tsettle in the results of $name" }
    foreach o $::TREE {
        if {$edit eq "" && [dict get $got tsettle_$o] != 0} { error "$name: tsettle_$o [dict get $got tsettle_$o], want 0 (steady at its reference)" }
    }
    return [dict get $got tsettle]
}
# a rise through the band edge: 0 until 41 us, 100 nA at 61 us; 90 nA (the edge) at 59 us, that
# is 58 us after the 1 us ramp
test "ramp bench: a rise into the band gives the crossing time (58 us)" {
    set ts [synthetic_ramp rise "0 0 41u 0 61u 100n"]
    assert {[string is double -strict $ts] && abs($ts - 58e-6) < 0.5e-6} "tsettle $ts, want 58 us"
}
# an overshoot falling back through the upper edge: 200 nA until 31 us, 100 nA at 41 us; 110 nA
# at 40 us, 39 us after the ramp (the falling edge, not the rising one at the start)
test "ramp bench: an overshoot falling into the band gives the falling crossing (39 us)" {
    set ts [synthetic_ramp fall "0 200n 31u 200n 41u 100n"]
    assert {[string is double -strict $ts] && abs($ts - 39e-6) < 0.5e-6} "tsettle $ts, want 39 us"
}
test "ramp bench: inside the band from the end of the ramp on -> 0, decided from the waveform" {
    set ts [synthetic_ramp inside "0 100n 1 100n"]
    assert {$ts == 0} "tsettle $ts, want 0"
}
test "ramp bench: never entering the band (50 nA, a stuck state) -> inf" {
    set ts [synthetic_ramp never "0 0 10u 50n"]
    assert {$ts eq "inf"} "tsettle $ts, want inf"
}
test "ramp bench: a truncated waveform (the run cut to 20 us, before the 58 us crossing) -> inf" {
    set ts [synthetic_ramp truncated "0 0 41u 0 61u 100n" {{tran 0.2u $tstop 0 $tmax} {tran 0.2u 20u 0 $tmax}}]
    assert {$ts eq "inf"} "tsettle $ts, want inf"
}
test "ramp bench: a meas that finds no crossing -> nan (unmeasured), and the check fails it" {
    # the meas asks for a crossing of a quantity that never crosses (err + 1 stays positive)
    set ts [synthetic_ramp nomeas "0 0 41u 0 61u 100n" {{meas tran tl when err=0 cross=last} {meas tran tl when err=-1 cross=last}}]
    assert {$ts eq "nan"} "tsettle $ts, want nan"
    source [file join $::R signoff check_lib.tcl]
    assert {[check::is_nan [check::value $ts]]} "the check does not read it as unmeasured"
    say "results.tsv: tsettle nan (the check exits 2 on any nan: tests/test_check.tcl)"
}
test "ramp bench: the step limit of each ramp reaches the deck (ramp1u 0.5 us, ramp1m 2 us), a garbled -tmax is refused" {
    # the stand-in's deck (ramp1u) and the flow's decks of both ramps
    set deck [nabra::slurp [file join $::W synth rise run deck.spice]]
    assert {[regexp {\nset tmax = 5e-7\n} $deck] && [regexp {\n\s*tran 0.2u \$tstop 0 \$tmax uic\n} $deck]} "the ramp1u deck's step limit is not 0.5 us"
    foreach {b want} {ramp1u 5e-7 ramp1m 2e-6} {
        set f [file join $::R build sim sch tt_kit_${b}_1.8 deck.spice]
        set got ""
        regexp {\nset tmax = (\S+)\n} [nabra::slurp [nabra::need_file $f "the flow's $b deck"]] -> got
        say "$b: tmax $got s in $f"
        assert {$got ne "" && $got == $want} "$b: tmax '$got', want $want"
    }
    lassign [run_cmd tclsh [file join $::R bench run.tcl] -view sch -corner tt -resmodel kit -bench ramp1m -vfin 1.8 -temps 27 \
                 -out [file join $::W badtmax] -tb [file join $::W synth rise tb.spice] -dut [file join $::W synth rise tb.spice] \
                 -iref [file join $::W ramp_iref.tsv] -lib $::SLICE -tmax 2us] st out
    assert {$st != 0 && [string match "*time-step limit '2us' is not a positive number*" $out]} "exit $st: $out"
}
test "ramp bench: ifinal, iq and istartup of a known waveform" {
    set d [file join $::W synth rise run results.tsv]
    set got [dict create]
    foreach l [split [nabra::slurp $d] \n] { lassign [split $l \t] - - - b q tt v val; if {$q ne ""} { dict set got $q $val } }
    assert {abs([dict get $got ifinal] / 100e-9 - 1) < 1e-3} "ifinal [dict get $got ifinal], want 100 nA (sense of the output current)"
    # the stand-in's MOS (gate on VSS, fully on) feeds RX from VDD: X sits at the rail, so its
    # drain current is 1.8 V / 1 Gohm = 1.8 nA; the outputs' currents come from VSS, not from the
    # supply, so the supply current (1.8 nA) less the five outputs fed from the supply (IOUT's
    # 100 nA and the four sources' 20 nA each) is 1.8 - 180 nA; the sinks' 80 nA is never taken
    # out (a formula that took them out as well would read 1.8 - 260 nA, one that left the
    # sources in 1.8 - 100 nA)
    set ist [dict get $got istartup]
    assert {abs($ist / 1.8e-9 - 1) < 0.01} "istartup $ist, want 1.8 nA"
    assert {abs([dict get $got iq] / (1.8e-9 - 180e-9) - 1) < 0.01} "iq [dict get $got iq], want -178.2 nA"
}

# --- the ramp bench's settling of each tree output against its own DC reference ----------------
# ISNK2 rises into its band late: 0 until 21 us, 20 nA at 41 us; 18 nA (the edge of its 20 nA
# reference) at 39 us, 38 us after the ramp; ISRC3 overshoots: 40 nA until 31 us, 20 nA at 41
# us, 22 nA at 40 us, 39 us after the ramp; IOUT steady at 100 nA (0). A sink read with the
# wrong sign (-20 nA) never enters its band (inf); a source or sink held to IOUT's 100 nA
# reference, or to another output's waveform, gives another time.
test "ramp bench: each tree output settles on its own waveform and its own DC reference (ISNK2 38 us, ISRC3 39 us)" {
    set got [synthetic_ramp_all tree "0 100n 1 100n" {} {isnk2 {0 0 21u 0 41u 20n} isrc3 {0 40n 31u 40n 41u 20n}}]
    foreach {q want} {tsettle 0 tsettle_isnk2 38e-6 tsettle_isrc3 39e-6 tsettle_isrc1 0 tsettle_isrc2 0 tsettle_isrc4 0
                      tsettle_isnk1 0 tsettle_isnk3 0 tsettle_isnk4 0} {
        assert {[dict exists $got $q]} "no $q"
        set v [dict get $got $q]
        assert {[string is double -strict $v] && abs($v - $want) < 0.5e-6} "$q $v, want $want s"
    }
    say "tsettle_isnk2 [dict get $got tsettle_isnk2] s, tsettle_isrc3 [dict get $got tsettle_isrc3] s, IOUT [dict get $got tsettle] s"
}
test "ramp bench: a sink that never draws its current (a stuck sink, 2 nA) -> inf for that sink alone" {
    set got [synthetic_ramp_all stucksink "0 100n 1 100n" {} {isnk4 {0 2n 1 2n}}]
    assert {[dict get $got tsettle_isnk4] eq "inf"} "tsettle_isnk4 [dict get $got tsettle_isnk4], want inf"
    foreach q {tsettle tsettle_isnk1 tsettle_isrc1} { assert {[dict get $got $q] == 0} "$q [dict get $got $q], want 0" }
}
test "ramp bench: a tree output's DC reference missing from the DC results -> the bench fails naming it" {
    set f [file join $::W ramp_iref_noisnk3.tsv]
    nabra::spit $f [regsub -line {^.*\tisnk3\t.*\n} [nabra::slurp [file join $::W ramp_iref.tsv]] ""]
    set tbf [file join $::W synth tree tb.spice]
    lassign [run_cmd tclsh [file join $::R bench run.tcl] -view sch -corner tt -resmodel kit -bench ramp1u -vfin 1.8 -temps 27 \
                 -out [file join $::W noisnk3] -tb $tbf -dut $tbf -iref $f -lib $::SLICE] st out
    assert {$st != 0 && [string match "*no usable DC reference current (dc/isnk3)*" $out]} "exit $st: $out"
}
test "bench fails when the bench netlist lacks an output's ammeter (VSNK3 removed)" {
    set t [nabra::slurp $::tb]
    set n [regsub -line {^VSNK3 .*$} $t {* VSNK3 removed} t]
    assert {$n == 1} "no VSNK3 card in the bench netlist"
    nabra::spit [file join $::W noammeter.spice] $t
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vcomp 1.8 \
                 -out [file join $::W noammeter] -tb [file join $::W noammeter.spice] -dut $::tb] st out
    assert {$st != 0 && [string match "*no ammeter VSNK3 for output ISNK3*" $out]} "exit $st: $out"
}

# --- nodes the bench names must exist in the DUT, and ngspice must not drop a nodeset -----------
test "bench fails when the DUT netlist lacks a node its nodesets name (T renamed)" {
    set t [nabra::slurp $::tb]
    regexp -nocase {\n(\.subckt nabra_ptat .*?\n\.ends)} $t -> block
    set b2 [regsub -all {\mT\M} $block {T_renamed}]
    assert {$b2 ne $block} "node T not found in the DUT"
    nabra::spit [file join $::W renamed.spice] $b2
    lassign [runbench -view pex -corner tt -resmodel kit -bench dc -temps 27 -vcomp 1.8 \
                 -out [file join $::W renamed] -tb $::tb -dut [file join $::W renamed.spice]] st out
    assert {$st != 0 && [string match "*names node x1.T*does not have*" $out]} "exit $st: $out"
    say "bench exit $st: [lindex [lsearch -all -inline -not [split [string trim $out] \n] {child process*}] end]"
}
test "bench fails when ngspice ignores a nodeset (a nodeset on a node of no device)" {
    set t [nabra::slurp $::tb]
    set t [regsub {\.nodeset } $t {.nodeset v(nokit_node)=0.5 }]
    nabra::spit [file join $::W nodeset_gone.spice] $t
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vcomp 1.8 \
                 -out [file join $::W nodeset_gone] -tb [file join $::W nodeset_gone.spice] -dut $::tb] st out
    assert {$st != 0 && [string match "*dropped a start-up condition*" $out]} "exit $st: $out"
    say "bench exit $st: [lindex [lsearch -all -inline -not [split [string trim $out] \n] {child process*}] end]"
}

# --- power-ups start at 0 V: every node a nodeset names gets an .ic of 0 V (bench::zero_ics) ----
test "the DC bench's deck holds every node its nodesets name at 0 V for the uic power-up" {
    set deck [nabra::slurp [file join $::W ok deck.spice]]
    set nodes {}
    foreach l [split $deck \n] {
        if {[regexp -nocase {^\.nodeset\s} $l]} {
            foreach {a n} [regexp -all -inline -nocase {v\(([^)\s]+)\)} $l] { lappend nodes $n }
        }
    }
    assert {[llength $nodes] > 0} "the deck has no nodeset"
    assert {[regexp -line {^\.ic (.*)$} $deck -> ics]} "no .ic line in the deck"
    foreach n $nodes { assert {[string first "v($n)=0" $ics] >= 0} "nodeset node $n has no .ic at 0 V: $ics" }
    assert {[regexp -all -line {^\s*tran .* uic$} $deck] > 0} "no uic transient in the deck"
    say "nodesets on [llength $nodes] nodes, .ic [string trim $ics]"
}
test "zero_ics: none without a nodeset; one entry a node, case kept, nodes given twice once" {
    source [file join $::R bench bench_lib.tcl]
    assert {[bench::zero_ics "R1 a b 1k\n.param x=1"] eq ""} "an .ic without any nodeset"
    set z [bench::zero_ics ".nodeset v(x1.E)=0.6 v(x1.a)=0.5\n.NODESET v(x1.E)=0.7"]
    assert {[regexp -line {^\.ic v\(x1.E\)=0 v\(x1.a\)=0$} $z]} "got: $z"
}

# --- the DC bench's reference current (bench::dc_refs): one value a point, or an error --------
test "dc_refs: a point missing, given twice, not positive, or of another view -> error" {
    source [file join $::R bench bench_lib.tcl]
    set f [file join $::W dcref.tsv]
    set good "sch\ttt\tkit\tdc\timaster\t27\t1.8\t1e-07\nsch\ttt\tkit\tdc\timaster\t85\t1.8\t9e-08\n"
    nabra::spit $f $good
    assert {[bench::dc_refs $f {27 85} 1.8] eq {1e-07 9e-08}} "the good file: [bench::dc_refs $f {27 85} 1.8]"
    assert {[bench::dc_refs $f {85 27} 1.8 {sch tt kit}] eq {9e-08 1e-07}} "the other order, with its view named"
    # a tree output's own current (dc/isnk2), not the master current
    nabra::spit $f "${good}sch\ttt\tkit\tdc\tisnk2\t27\t1.8\t2.1e-08\n"
    assert {[bench::dc_refs $f 27 1.8 {} isnk2] eq {2.1e-08}} "isnk2: [bench::dc_refs $f 27 1.8 {} isnk2]"
    set bad [catch {bench::dc_refs $f 27 1.8 {} isnk3} msg]
    assert {$bad && [string match "*(dc/isnk3)*" $msg]} "isnk3 missing: $msg"
    foreach {name text args} [list \
        missing_temperature $good {{27 -20} 1.8} \
        missing_supply $good {27 3.6} \
        given_twice "${good}sch\ttt\tkit\tdc\timaster\t27\t1.8\t1.1e-07\n" {27 1.8} \
        zero [string map {1e-07 0} $good] {27 1.8} \
        garbled [string map {1e-07 1e-O7} $good] {27 1.8} \
        other_view $good {27 1.8 {pex tt kit}}] {
        nabra::spit $f $text
        assert {[catch {bench::dc_refs $f {*}$args} msg]} "$name: no error"
        say "$name: $msg"
    }
    file delete $f
    assert {[catch {bench::dc_refs $f 27 1.8} msg]} "a missing file: no error"
}

harness_done

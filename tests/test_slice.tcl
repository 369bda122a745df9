#!/usr/bin/env tclsh
# The slice of the kit's model library (bench/slice.tcl) against the full combined library:
#  - the real DC bench (one temperature, 27 C) and the 1 us ramp at tt (kit and tc resistor
#    models), ff and ss on the schematic, run with both libraries: every result equal to 1e-6
#    relative (the comparison proc has its own planted cases just past that limit);
#  - a Monte Carlo of the block's DC point in tt_mm (setseed 1..3, mc_source per sample): the
#    same samples with both libraries, and samples that differ from each other (mismatch live);
#  - a slice that lacks one device (a planted fault in a copy of the generator, a subcircuit
#    deleted from a copy of the slice) or one parameter fails the bench run, and says why;
#  - the generator fails on a garbled kit (a fake PDK_ROOT holding a copy of just the files the
#    section reads: truncated, a parameter renamed, a model renamed, a section missing), on the
#    wrong kit name nokit, and the bench on a missing slice or on a file that is not a slice;
#  - every bench rule of the Makefile depends on the slice of its section.
# Slices are written here under build/tests/slice/ (not the flow's build/models/).
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
set R $harness::root
set W [file join $R build tests slice]
file delete -force $W
file mkdir $W
set tb [file join $R build xschem tb_nabra_ptat_dc.spice]
set tbr [file join $R build xschem tb_nabra_ptat_ramp.spice]
set FULL [file join [nabra::kit_dir] libs.tech combined sky130.lib.spice]
set TOL 1e-6

proc slice_gen {out section args} {
    return [run_cmd tclsh [file join $::R bench slice.tcl] -section $section -out $out {*}$args]
}
proc runbench {args} {
    set t0 [clock milliseconds]
    set r [run_cmd tclsh [file join $::R bench run.tcl] {*}$args]
    return [concat $r [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
# the last line of a failed command's output (the gate's own verdict)
proc verdict {out} {
    return [lindex [lsearch -all -inline -not [split [string trim $out] \n] {child process*}] end]
}

# Results files A and B (view corner resmodel bench quantity temp vdd value): the same rows, and
# every value equal to TOL relative (a value that is not a number must be the same word, and
# nan never agrees). Returns the list of differences ("" when they agree).
proc same_results {a b tol} {
    set ra {}; set rb {}
    foreach {f var} [list $a ra $b rb] {
        foreach l [split [nabra::slurp [nabra::need_file $f results]] \n] {
            if {[string trim $l] eq "" || [string index $l 0] eq "#"} { continue }
            set c [split $l \t]
            if {[llength $c] != 8} { error "$f: not a results line: $l" }
            set key [join [lrange $c 0 6] " "]
            if {[dict exists [set $var] $key]} { error "$f: row $key twice" }
            dict set $var $key [lindex $c 7]
        }
    }
    if {![dict size $ra]} { error "$a holds no result" }
    set out {}
    dict for {k v} $ra {
        if {![dict exists $rb $k]} { lappend out "$k: only in [file tail [file dirname $a]]"; continue }
        set w [dict get $rb $k]
        set finite [expr {[string is double -strict $v] && [string is double -strict $w]}]
        foreach x [list $v $w] { if {[regexp -nocase {^[-+]?(inf|nan)} $x]} { set finite 0 } }
        if {$finite} {
            if {!(abs($v - $w) <= $tol * max(abs($v), abs($w)))} { lappend out "$k: $v against $w" }
        } elseif {$v ne $w || [string match -nocase *nan* $v]} {
            lappend out "$k: $v against $w"
        }
    }
    dict for {k w} $rb { if {![dict exists $ra $k]} { lappend out "$k: only in [file tail [file dirname $b]]" } }
    return $out
}

# ---- the slices of this test
set SL [file join $W models]
test "slices of tt ff ss tt_mm ff_mm ss_mm hh ll are written from the kit" {
    foreach s {tt ff ss tt_mm ff_mm ss_mm hh ll} {
        lassign [slice_gen [file join $::SL $s.lib.spice] $s] st out
        assert {$st == 0} "slice $s: $out"
        set t [nabra::slurp [file join $::SL $s.lib.spice]]
        assert {[regexp -line "^\\.lib $s\$" $t] && [regexp -line "^\\.endl $s\$" $t]} "slice $s is not wrapped in .lib $s"
    }
    say [lindex [split [string trim $out] \n] end]
    set full 0
    foreach l [split [nabra::slurp [file join $::SL tt.lib.spice]] \n] { if {[regexp {^\* read: (\S+)} $l -> f]} { incr full [file size [file join [nabra::kit_dir] $f]] } }
    say "slice tt: [file size [file join $::SL tt.lib.spice]] bytes; the kit files its section reads: $full bytes"
}

# ---- the comparison proc, on planted copies (no simulation): just past 1e-6 each side fails,
# just inside passes, a missing row and a nan fail
test "comparison: planted results just past 1e-6 relative (each side), a missing row and nan are rejected" {
    set a [file join $::W planted a results.tsv]
    set rows "sch\ttt\tkit\tdc\timaster\t27\t1.8\t9.0e-08\nsch\ttt\tkit\tdc\tiq\t27\t1.8\t1.2e-07\nsch\ttt\tkit\tramp1u\ttsettle\t27\t1.8\tinf\n"
    nabra::spit $a $rows
    foreach {name v want} {up_past 9.0000099e-08 1 down_past 8.9999901e-08 1 up_inside 9.0000081e-08 0 down_inside 8.9999919e-08 0} {
        set b [file join $::W planted $name results.tsv]
        nabra::spit $b [string map [list 9.0e-08 $v] $rows]
        set d [same_results $a $b $::TOL]
        assert {[llength $d] == $want} "$name: [llength $d] differences, want $want: $d"
        if {$want} { say "$name: [lindex $d 0]" }
    }
    set b [file join $::W planted missing results.tsv]
    nabra::spit $b [join [lrange [split $rows \n] 0 1] \n]
    set d [same_results $a $b $::TOL]
    assert {[llength $d] == 1} "a missing row: $d"
    say "missing: [lindex $d 0]"
    set b [file join $::W planted nan results.tsv]
    nabra::spit $b [string map {inf nan} $rows]
    set d [same_results $b $b $::TOL]
    assert {[llength $d] == 1} "nan against nan: $d"
    say "nan: [lindex $d 0]"
    expect_fail { same_results [file join $::W planted none results.tsv] $a $::TOL } *missing*
}

# ---- the real benches with both libraries
set TIMES {}
foreach {corner rm} {tt kit tt tc ff kit ss kit} {
    test "dc bench at $corner ($rm), 27 C: the slice gives the full library's results" {
        set d [file join $::W bench ${corner}_${rm}]
        foreach lib {full slice} {
            set l [expr {$lib eq "full" ? "full" : [file join $::SL $corner.lib.spice]}]
            # the supply in 0.6 V steps (1.8, 2.4, 3.0, 3.6 V): the comparison needs points of
            # the running block, not the bench's 50 mV staircase (CI time)
            lassign [runbench -view sch -corner $corner -resmodel $rm -bench dc -temps 27 -vcomp 1.8 -vstep 0.6 -lib $l \
                         -out [file join $d dc_$lib] -tb $::tb -dut $::tb] st out secs
            assert {$st == 0} "dc with the $lib library failed: $out"
            dict set ::TIMES "dc $corner $rm $lib" $secs
            set want ".lib [file normalize [expr {$lib eq "full" ? $::FULL : $l}]] $corner\n"
            assert {[string first $want [nabra::slurp [file join $d dc_$lib deck.spice]]] >= 0} "the deck does not load the $lib library"
        }
        set diff [same_results [file join $d dc_full results.tsv] [file join $d dc_slice results.tsv] $::TOL]
        assert {![llength $diff]} "[llength $diff] differences: [lrange $diff 0 2]"
        set nres [llength [split [string trim [nabra::slurp [file join $d dc_slice results.tsv]]] \n]]
        say "$nres results equal; run time full [dict get $::TIMES "dc $corner $rm full"] s, slice [dict get $::TIMES "dc $corner $rm slice"] s"
    }
    test "ramp1u at $corner ($rm), 27 C, to 1.8 V: the slice gives the full library's results" {
        set d [file join $::W bench ${corner}_${rm}]
        foreach lib {full slice} {
            set l [expr {$lib eq "full" ? "full" : [file join $::SL $corner.lib.spice]}]
            lassign [runbench -view sch -corner $corner -resmodel $rm -bench ramp1u -vfin 1.8 -temps 27 -lib $l \
                         -out [file join $d ramp_$lib] -tb $::tbr -dut $::tbr -iref [file join $d dc_full results.tsv]] st out secs
            assert {$st == 0} "ramp with the $lib library failed: $out"
            dict set ::TIMES "ramp $corner $rm $lib" $secs
        }
        set diff [same_results [file join $d ramp_full results.tsv] [file join $d ramp_slice results.tsv] $::TOL]
        assert {![llength $diff]} "[llength $diff] differences: [lrange $diff 0 2]"
        set ts ""
        foreach l [split [nabra::slurp [file join $d ramp_slice results.tsv]] \n] { if {[lindex [split $l \t] 4] eq "tsettle"} { set ts [lindex [split $l \t] 7] } }
        say "5 results equal (tsettle $ts s); run time full [dict get $::TIMES "ramp $corner $rm full"] s, slice [dict get $::TIMES "ramp $corner $rm slice"] s"
    }
}

# ---- Monte Carlo: the block's DC point in tt_mm, three samples, with both libraries
# The deck is written here: the xschem DC bench netlist (the DUT, its supply, load and nodesets)
# and an op per sample. Returns the output current of each sample (i(VOUT): the current the
# block sources into the load, as the DC bench reads it).
proc mc_run {dir lib} {
    file mkdir $dir
    set t [nabra::slurp $::tb]
    regsub -all -line {^\.end\s*$} $t {} t
    set d "* Monte Carlo of the DC point (tests/test_slice.tcl)\n.lib $lib tt_mm\n$t\n"
    append d ".control\noption temp=27\nlet k = 1\nwhile k <= 3\nsetseed \$&k\nmc_source\nop\necho MC \$&k \$&i(VOUT)\nlet k = k + 1\nend\nquit\n.endc\n.end\n"
    nabra::spit [file join $dir deck.spice] $d
    nabra::spit [file join $dir .spiceinit] "[nabra::slurp [file join [nabra::kit_dir] libs.tech combined spinit]]\nset num_threads=1\n"
    set ::env(OMP_NUM_THREADS) 1
    set here [pwd]; cd $dir
    set st [catch {exec timeout 600 ngspice -b deck.spice > ngspice.log 2> ngspice.err} msg]
    cd $here
    if {$st} { error "ngspice failed in $dir: $msg" }
    set out {}
    foreach l [split [nabra::slurp [file join $dir ngspice.log]] \n] {
        if {[regexp {^MC (\d+) (\S+)\s*$} $l -> k i]} {
            if {![string is double -strict $i]} { error "sample $k: '$i' is not a number" }
            lappend out $i
        }
    }
    if {[llength $out] != 3} { error "[llength $out] samples in [file join $dir ngspice.log], want 3" }
    return $out
}
test "Monte Carlo tt_mm, setseed 1..3 + mc_source: the slice draws the full library's samples" {
    set a [mc_run [file join $::W mc full] $::FULL]
    set b [mc_run [file join $::W mc slice] [file join $::SL tt_mm.lib.spice]]
    foreach x $a y $b k {1 2 3} {
        assert {abs($x - $y) <= $::TOL * abs($x)} "sample $k: full [format %.6e $x] A, slice [format %.6e $y] A"
    }
    # the mismatch is live: the samples differ from each other by more than the tolerance, and
    # the block runs (tens of nA, not its zero-current state)
    foreach x $a { assert {$x > 30e-9} "a sample at [format %.3e $x] A: not the running state" }
    assert {abs([lindex $a 0] - [lindex $a 1]) > 1e-4 * [lindex $a 0] && abs([lindex $a 1] - [lindex $a 2]) > 1e-4 * [lindex $a 1]} \
        "the samples do not differ: $a"
    set f {}; foreach x $a { lappend f [format %.6f [expr {$x * 1e9}]] }
    say "master current of seeds 1..3: [join $f {, }] nA with both libraries"
    set ::MC_FULL $a
}
test "Monte Carlo: a slice without one parameter that draws through another (sw_func_rdn) gives other samples" {
    # sw_func_rdn = sw_rdn/120 is used by no device of the block; sw_rdn draws a gauss number.
    # A slice that drops it still runs, but its samples are not the full library's: the
    # comparison above must see that.
    set t [nabra::slurp [file join $::SL tt_mm.lib.spice]]
    set n [regsub -line {^\.param sw_func_rdn = .*$} $t {} t]
    assert {$n == 1} "sw_func_rdn not found in the slice"
    nabra::spit [file join $::W mc planted.lib.spice] $t
    set b [mc_run [file join $::W mc planted] [file join $::W mc planted.lib.spice]]
    set differ 0
    foreach x $::MC_FULL y $b k {1 2 3} {
        if {!(abs($x - $y) <= $::TOL * abs($x))} { incr differ; set msg "sample $k: full [format %.6e $x] A, planted slice [format %.6e $y] A" }
    }
    assert {$differ > 0} "the planted slice drew the same samples"
    say "$differ of 3 samples differ; $msg"
}

# ---- slices that lack one device or one parameter fail the bench run
proc bench_with_slice {name slice} {
    lassign [runbench -view sch -corner tt -resmodel kit -bench dc -temps 27 -vcomp 1.8 -vstep 0.6 -lib $slice \
                 -out [file join $::W broken $name] -tb $::tb -dut $::tb] st out secs
    assert {$st != 0} "the bench passed with the broken slice $name"
    assert {![file exists [file join $::W broken $name results.tsv]]} "the failed run left results.tsv"
    return $out
}
test "planted fault: a generator that leaves out the MiM capacitor -> the bench fails, naming it" {
    set c [file join $::W gen_fault]
    file mkdir [file join $c bench] [file join $c lib]
    file copy [file join $::R bench slice.tcl] [file join $c bench slice.tcl]
    file copy [file join $::R lib nabra.tcl] [file join $c lib nabra.tcl]
    set pf [nabra::need_file [file join $::R tests faults slice_drops_mim_cap.patch] "fault patch"]
    assert {[string match "DELIBERATE TEST BUG*" [lindex [split [nabra::slurp $pf] \n] 0]]} "the patch does not say it is a test bug"
    exec patch -p1 --batch --forward -d $c < $pf
    set s [file join $c tt.lib.spice]
    lassign [run_cmd tclsh [file join $c bench slice.tcl] -section tt -out $s] st out
    assert {$st == 0} "the patched generator failed: $out"
    set out [bench_with_slice gen_fault $s]
    assert {[string match "*lacks sky130_fd_pr__cap_mim_m3_1*" $out]} "wrong reason: $out"
    say "bench: [verdict $out]"
}
test "a subcircuit deleted from a copy of the slice (the pnp) -> the bench fails, naming it" {
    set t [nabra::slurp [file join $::SL tt.lib.spice]]
    set n [regsub {\n\.subckt\s+sky130_fd_pr__pnp_05v5_W3p40L3p40 .*?\n\.ends sky130_fd_pr__pnp_05v5_W3p40L3p40\n} $t "\n" t]
    assert {$n == 1} "the pnp subcircuit was not found in the slice"
    nabra::spit [file join $::W broken nopnp.lib.spice] $t
    set out [bench_with_slice nopnp [file join $::W broken nopnp.lib.spice]]
    assert {[string match "*lacks sky130_fd_pr__pnp_05v5_w3p40l3p40*" $out]} "wrong reason: $out"
    say "bench: [verdict $out]"
}
test "a parameter deleted from a copy of the slice (the pfet's mismatch constant) -> ngspice fails the run" {
    set t [nabra::slurp [file join $::SL tt.lib.spice]]
    set n [regsub -line {^\.param sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = .*$} $t {} t]
    assert {$n == 1} "the parameter was not found in the slice"
    nabra::spit [file join $::W broken noparam.lib.spice] $t
    set out [bench_with_slice noparam [file join $::W broken noparam.lib.spice]]
    assert {[string match "*ngspice failed*" $out]} "wrong reason: $out"
    set err [nabra::slurp [file join $::W broken noparam ngspice.log]][nabra::slurp [file join $::W broken noparam ngspice.err]]
    assert {[regexp -nocase -line {^.*undefined parameter.*sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5.*$} $err line]} "ngspice does not name the parameter"
    say "bench: [verdict $out]"
    say "ngspice: [string trim $line]"
}
test "bench fails on a missing slice and on a file that is not a slice (the kit's library given as one)" {
    set out [bench_with_slice none [file join $::W broken none.lib.spice]]
    assert {[string match "*missing model slice*" $out]} "wrong reason: $out"
    say "bench: [verdict $out]"
    set out [bench_with_slice notaslice $::FULL]
    assert {[string match "*is not a model slice*" $out]} "wrong reason: $out"
    say "bench: [verdict $out]"
}

# ---- the generator on a garbled kit and on the wrong kit name
# A fake PDK_ROOT holding a copy of just the kit files that section tt_mm reads (listed in the
# slice's header), with one edit applied (none: the control case, which must give the same slice).
proc fake_kit {name {file ""} {from ""} {to ""}} {
    set root [file join $::W fakepdk $name]
    set kd [nabra::kit_dir]
    foreach l [split [nabra::slurp [file join $::SL tt_mm.lib.spice]] \n] {
        if {[regexp {^\* read: (\S+)} $l -> f]} {
            file mkdir [file dirname [file join $root sky130A $f]]
            file copy [file join $kd $f] [file join $root sky130A $f]
        }
    }
    if {$file ne ""} {
        set p [file join $root sky130A $file]
        set t [nabra::slurp $p]
        if {$from eq "TRUNCATE"} {
            set cut [string first "\n.ends sky130_fd_pr__pfet_g5v0d10v5" $t]
            if {$cut < 0} { error "no pfet subcircuit in $file" }
            set t [string range $t 0 [expr {$cut - 1000}]]
        } else {
            set n [regsub -all $from $t $to t]
            if {$n == 0} { error "the edit '$from' did not apply to $file" }
        }
        nabra::spit $p $t
    }
    return $root
}
proc gen_in {root out} {
    set old $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $root
    set r [slice_gen $out tt_mm]
    set ::env(PDK_ROOT) $old
    return $r
}
test "generator on a fake kit with the files unchanged: the same slice (control case)" {
    set root [fake_kit same]
    lassign [gen_in $root [file join $::W fakepdk same.lib.spice]] st out
    assert {$st == 0} "the unchanged copy failed: $out"
    assert {[nabra::slurp [file join $::W fakepdk same.lib.spice]] eq [nabra::slurp [file join $::SL tt_mm.lib.spice]]} "the slices differ"
}
foreach {name file from to pattern} {
    truncated libs.tech/combined/continuous/models_fet.spice TRUNCATE "" "*has no .ends*"
    param_renamed libs.tech/combined/continuous/models_global.spice {sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 =} {sw_mm_vth0_nokit_pfet =} "*lacks*parameter sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5*"
    model_renamed libs.tech/combined/continuous/models_bjt.spice {\.model sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model} {.model nokit_pnp_model} "*lacks*model sky130_fd_pr__pnp_05v5_w0p68l0p68par5x_model*"
    subckt_renamed libs.tech/combined/continuous/models_capacitors.spice {(\.subckt|\.ends)(\s+)sky130_fd_pr__model__parasitic__cap_p2ps} {\1\2nokit_cap_p2ps} "*lacks*subcircuit sky130_fd_pr__model__parasitic__cap_p2ps*"
    root_renamed libs.tech/combined/continuous/models_bjt.spice {sky130_fd_pr__pnp_05v5_W3p40L3p40} {nokit_pnp_W3p40L3p40} "*has no subcircuit sky130_fd_pr__pnp_05v5_w3p40l3p40*"
    section_missing libs.tech/combined/sky130.lib.spice {\n\.lib tt_mm\n} "\n.lib nokit_mm\n" "*section 'tt_mm' found 0 times*"
} {
    test "generator fails on a garbled kit file: $name ([file tail $file])" {
        set root [fake_kit $name $file $from $to]
        set o [file join $::W fakepdk $name.lib.spice]
        lassign [gen_in $root $o] st out
        assert {$st != 0} "the generator passed a garbled kit ($name)"
        assert {[string match $pattern $out]} "wrong reason: $out"
        assert {![file exists $o]} "the failed generator left its output"
        say "generator: [string range [verdict $out] 0 300]"
    }
}
test "generator fails on the wrong kit name nokit" {
    set o [file join $::W nokit.lib.spice]
    lassign [slice_gen $o tt -kit nokit] st out
    assert {$st != 0 && [string match *nokit* $out]} "nokit passed: $out"
    assert {![file exists $o]} "output left behind"
    say "generator: [verdict $out]"
}
test "generator fails on a section the library does not have" {
    lassign [slice_gen [file join $::W nosec.lib.spice] nokit_mm] st out
    assert {$st != 0 && [string match "*nokit_mm*found 0 times*" $out]} "unknown section passed: $out"
    say "generator: [verdict $out]"
}

# ---- the Makefile: every bench rule depends on the slice of its section (a dry run that takes
# the slice as just changed must remake the bench results of that section)
test "make: a changed slice remakes its section's bench results" {
    set here [pwd]; cd $::R
    foreach c {tt ss} {
        set s [file join build models $c.lib.spice]
        set st [catch {exec make -n -W $s build/sim/sch/${c}_kit_dc/results.tsv build/sim/sch/${c}_tc_ramp1u_1.8/results.tsv 2>@1} out]
        assert {!$st} "make -n failed: $out"
        foreach b {dc ramp1u} {
            assert {[regexp "bench/run.tcl -view sch -corner $c -resmodel \\S+ -bench $b" $out]} "the $c $b rule does not depend on $s: $out"
        }
    }
    set st [catch {exec make -n slices 2>@1} out]
    assert {!$st} "make -n slices failed: $out"
    cd $here
}

set total {}
foreach k {full slice} {
    set s 0.0
    dict for {key v} $TIMES { if {[lindex $key end] eq $k} { set s [expr {$s + $v}] } }
    lappend total "$k [format %.1f $s] s"
}
say "bench runs of this test (dc and ramp at 27 C, 4 cases): [join $total {, }]"
harness_done

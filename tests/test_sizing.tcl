#!/usr/bin/env tclsh
# Tests of the sizing script (sizing/size.tcl), the Tcl model (sizing/model.tcl) and the
# model-to-ngspice comparison (sizing/compare.tcl).
# Kit failures use a fake PDK root under build/tests/sizing/ holding copies of exactly the kit
# files the model reads, with one removed or garbled. Planted results files are in
# tests/cases/sizing/ (written by the project, not measured, except results_good.tsv and
# pair_ngspice.tsv, copied from ngspice runs as their headers say).

set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root $::harness::root
set work [file join $root build tests sizing]
set cases [file join $root tests cases sizing]
set sizetcl [file join $root sizing size.tcl]
set comparetcl [file join $root sizing compare.tcl]
set schnet [file join $root build xschem nabra_ptat.spice]
set simres [file join $root build sim sch results.tsv]
file delete -force $work
file mkdir $work

proc slurp {f} { set h [open $f r]; set t [read $h]; close $h; return $t }
proc spit {f t} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $t; close $h }

# run size.tcl; returns {status output}
proc size_run {args} {
    return [run_cmd tclsh $::sizetcl -out [file join $::work sizes_[incr ::nrun].tsv] {*}$args]
}
set nrun 0

# instances of the schematic netlist: dict name -> {model params}
proc netlist_instances {path} {
    if {![file exists $path]} { error "schematic netlist missing: $path (make the xschem netlist first)" }
    set d {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* . +}} continue
        set w [regexp -inline -all {\S+} $line]
        set name [lindex $w 0]
        set params {}; set model ""
        foreach t [lrange $w 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $t -> k v]} { dict set params $k $v } else { set model $t }
        }
        dict set d $name [list $model $params]
    }
    if {[dict size $d] == 0} { error "no instance found in $path" }
    return $d
}

# ------------------------------------------------------------------ sizing on the real kit
set sizesfile [file join $work sizes.tsv]
set sizeout ""
test sizing_runs_on_the_kit {
    lassign [run_cmd tclsh $sizetcl -out $sizesfile] st out
    set ::sizeout $out
    assert {$st == 0} "size.tcl failed ($st): [lindex [split $out \n] end]"
    assert {[file exists $sizesfile]} "no sizes file written"
    foreach pat {{*sheet rs = 2000.0 ohm/sq*} {*NF = 1.0009*} {*target master current*} {*Device sizes*}} {
        assert {[string match $pat $out]} "output lacks $pat"
    }
}

# printed device lines: dict instance -> {model params}
proc printed_devices {out} {
    set d {}
    foreach line [split $out \n] {
        if {[regexp {^\s+(X\S+)\s+(sky130_\S+)\s+((?:\S+=\S+\s*)+)} $line -> inst model ps]} {
            set p {}
            foreach t [regexp -inline -all {\S+=\S+} $ps] { regexp {^([^=]+)=(.*)$} $t -> k v; dict set p $k $v }
            dict set d $inst [list $model $p]
        }
    }
    return $d
}

test nokit_fails_clearly {
    lassign [size_run -kit nokit] st out
    assert {$st != 0} "size.tcl accepted -kit nokit"
    assert {[string match "*kit 'nokit' not found*" $out]} "unclear message: $out"
}

test nokit_fails_in_compare_too {
    lassign [run_cmd tclsh $comparetcl -kit nokit -results [file join $cases results_good.tsv] -lseg 81 \
        -out [file join $work cmp_nokit.tsv]] st out
    assert {$st != 0} "compare.tcl accepted -kit nokit"
    assert {[string match "*kit 'nokit' not found*" $out]} "unclear message: $out"
}

test missing_pdk_root_fails {
    lassign [size_run -pdk_root [file join $work no_such_root]] st out
    assert {$st != 0 && [string match "*not a directory*" $out]} "status $st: $out"
}

test unknown_corner_fails {
    lassign [size_run -corner xx] st out
    assert {$st != 0 && [string match "*corner 'xx' is not a section*" $out]} "status $st: $out"
}

# ------------------------------------------------------------------ fake PDK root
# copies of exactly the files the model reads (the model reports them)
source [file join $root sizing model.tcl]
set fake [file join $work fakepdk]
set realroot $::env(PDK_ROOT)
set needed {}
test fake_pdk_root_is_complete {
    # size.tcl reads the tt section (sizing), ss (headroom), ll and hh (resistor corners)
    set src [file join $::realroot sky130A libs.tech combined]
    set ::needed [list [file join $src sky130.lib.spice]]
    foreach c {tt ss ll hh} {
        ::nabra::kit_open -kit sky130A -corner $c
        set ::needed [lsort -unique [concat $::needed $::nabra::files]]
    }
    foreach f $::needed {
        set rel [string range [file normalize $f] [string length [file normalize $src]]+1 end]
        set dst [file join $::fake sky130A libs.tech combined $rel]
        file mkdir [file dirname $dst]
        file copy -force $f $dst
    }
    # control: the complete copy sizes like the kit itself
    lassign [size_run -pdk_root $::fake] st out
    assert {$st == 0} "size.tcl failed on the complete fake root: [lindex [split $out \n] end]"
    assert {[llength $::needed] >= 8} "only [llength $::needed] files read"
}

proc fakefile {rel} { return [file join $::fake sky130A libs.tech combined $rel] }

foreach rel {continuous/models_bjt.spice continuous/parameters_res_nom.spice continuous/parameters_res_high.spice
             rescap/sky130_fd_pr__model__res.model.spice continuous/models_resistors.spice} {
    test "missing_model_file [file tail $rel]" {
        set f [fakefile $rel]
        assert {[file exists $f]} "fake root lacks $rel"
        file rename $f $f.away
        lassign [size_run -pdk_root $::fake] st out
        file rename $f.away $f
        assert {$st != 0} "size.tcl passed without $rel"
        assert {[string match "*model file missing*[file tail $rel]*" $out]} "unclear message: $out"
    }
}

# garble one line of a copied kit file (EDIT: {old new}), run, restore
proc garbled_run {rel old new} {
    set f [fakefile $rel]
    set orig [slurp $f]
    set n [string first $old $orig]
    if {$n < 0} { error "text '$old' not in $rel" }
    spit $f [string replace $orig $n [expr {$n+[string length $old]-1}] $new]
    set r [size_run -pdk_root $::fake]
    spit $f $orig
    return $r
}

test garbled_sheet_resistance {
    lassign [garbled_run continuous/parameters_res_nom.spice \
        "sw_sky130_fd_pr__res_xhigh_po_rs = \{2000.0" "sw_sky130_fd_pr__res_xhigh_po_rs = \{2O00.0"] st out
    assert {$st != 0} "size.tcl passed with a garbled rs"
    assert {[string match "*o00*not found*" $out] || [string match "*cannot*" $out]} "unclear message: $out"
}

test garbled_unbalanced_brace {
    lassign [garbled_run continuous/parameters_res_nom.spice \
        "sw_sky130_fd_pr__res_xhigh_po_rs = \{2000.0+corner_factor*0.0\}" "sw_sky130_fd_pr__res_xhigh_po_rs = \{2000.0+corner_factor*0.0"] st out
    assert {$st != 0} "size.tcl passed with an unbalanced brace"
    assert {[string match "*unbalanced*" $out]} "unclear message: $out"
}

test garbled_pnp_nf {
    lassign [garbled_run continuous/models_bjt.spice "+ nf = '1.000*dknfpp5x'" "+ nf = '1.000*dknfpp5x"] st out
    assert {$st != 0} "size.tcl passed with a garbled NF"
    assert {[string match "*unbalanced*" $out] || [string match "*cannot*" $out]} "unclear message: $out"
}

test missing_parameter_tc1 {
    lassign [garbled_run continuous/models_resistors.spice \
        ".model resbody r tc1 = \{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2" ".model resbody r tc2"] st out
    assert {$st != 0} "size.tcl passed without the body tc1"
    assert {[string match "*tc1*not found*" $out]} "unclear message: $out"
}

# ------------------------------------------------------------------ sizes against the schematic
test sizes_include_every_instance {
    set net [netlist_instances $schnet]
    set pr [printed_devices $::sizeout]
    set tsv {}
    foreach line [split [slurp $::sizesfile] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set tsv [lindex [split $line \t] 0] 1
    }
    set miss {}
    foreach inst [dict keys $net] {
        if {![dict exists $pr $inst] || ![dict exists $tsv $inst]} { lappend miss $inst }
    }
    assert {[llength $miss] == 0} "instances of the netlist not printed/written: $miss"
    set extra {}
    foreach inst [dict keys $pr] { if {![dict exists $net $inst]} { lappend extra $inst } }
    assert {[llength $extra] == 0} "printed instances not in the netlist: $extra"
}

test fixed_sizes_agree_with_schematic {
    set net [netlist_instances $schnet]
    set pr [printed_devices $::sizeout]
    set bad {}
    dict for {inst mp} $net {
        if {![dict exists $pr $inst]} { lappend bad "$inst not printed"; continue }
        lassign $mp model params
        lassign [dict get $pr $inst] pmodel pparams
        if {$pmodel ne $model} { lappend bad "$inst model $pmodel vs $model" }
        dict for {k v} $pparams {
            if {[string match XR* $inst] && $k in {L W}} continue
            if {![dict exists $params $k]} {
                if {$k eq "m" && $v == 1} continue
                lappend bad "$inst $k missing in the netlist"; continue
            }
            if {abs([dict get $params $k]-$v) > 1e-9} { lappend bad "$inst $k=$v vs [dict get $params $k]" }
        }
    }
    assert {[llength $bad] == 0} [join $bad "; "]
}

test segment_length_equals_schematic {
    set net [netlist_instances $schnet]
    set pr [printed_devices $::sizeout]
    set segs [lsort [lsearch -all -inline -glob [dict keys $pr] XR*]]
    assert {[llength $segs] >= 1} "no resistor segment printed"
    set bad {}
    foreach s $segs {
        set lp [dict get [lindex [dict get $pr $s] 1] L]
        if {![dict exists $net $s]} { lappend bad "$s not in the netlist"; continue }
        set ln [dict get [lindex [dict get $net $s] 1] L]
        if {abs($lp-$ln) > 1e-9} { lappend bad "$s L=$lp printed, L=$ln in the schematic" }
    }
    assert {[llength $bad] == 0} [join $bad "; "]
}

# ------------------------------------------------------------------ the model: hand checks
# Independent hand calculation, numbers written out here from the kit's text:
#   res_xhigh_po_0p35: w = 0.35, rs = 2000 ohm/sq, weff = w - 0.056 = 0.294,
#   body = rs*(l-0.0592)/(weff - 0.0672*(0.69-0.35)), heads 2 x 188.2/(weff - 0.0672*0.34 + 1.41)
#   heads tc -4.3e-4, -1.3e-5; body tc1 = -1.47e-3 - 5e-7*2000, tc2 = 2.7e-6, tnom 25
#   pnp NF = 1.000 * 1.0009, tnom 30: NF(27) = 1.0009*(1 + 5.972e-6*(-3) - 3e-8*9)
proc hand_imaster {T rm l} {
    set k 1.380649e-23; set q 1.602176634e-19
    set wc [expr {0.35-0.056-0.0672*0.34}]
    set body [expr {2000.0*($l-0.0592)/$wc}]
    set head [expr {188.2/($wc+1.41)}]
    set dt [expr {$T-25.0}]
    set head [expr {$head*(1-4.3e-4*$dt-1.3e-5*$dt*$dt)}]
    if {$rm eq "tc"} { set body [expr {$body*(1+(-1.47e-3-5e-7*2000)*$dt+2.7e-6*$dt*$dt)}] }
    set R [expr {4*($body+2*$head)}]
    set d30 [expr {$T-30.0}]
    set nf [expr {1.0009*(1+5.972e-6*$d30-3e-8*$d30*$d30)}]
    return [expr {4*$nf*$k*($T+273.15)/$q*log(8)/$R}]
}

test hand_check_ideal_27C {
    ::nabra::kit_open -kit sky130A -corner tt
    ::nabra::set_design lsegs {81 81 81 81}
    set ::nabra::ideal_bjt 1
    set bad {}
    foreach rm {kit tc} {
        set m [imaster 27 $rm]
        set h [hand_imaster 27 $rm 81]
        if {abs($m/$h-1) > 0.001} { lappend bad [format "%s: model %.4f nA, hand %.4f nA" $rm [expr {$m*1e9}] [expr {$h*1e9}]] }
    }
    set ::nabra::ideal_bjt 0
    assert {[llength $bad] == 0} [join $bad "; "]
}

test hand_check_full_model_27C {
    # the full pnp model (reverse Early effect, base current) lies 0.5..3 % above the ideal
    ::nabra::set_design lsegs {81 81 81 81}
    foreach rm {kit tc} {
        set r [expr {[imaster 27 $rm]/[hand_imaster 27 $rm 81]}]
        assert {$r > 1.005 && $r < 1.03} "$rm: full model / hand ideal = $r"
    }
}

test model_slope_and_scale {
    ::nabra::set_design lsegs {81 81 81 81}
    # PTAT: rises with T; tc model rises faster (R falls); halving R doubles the current
    assert {[imaster 85 kit] > [imaster 27 kit] && [imaster 27 kit] > [imaster -20 kit]} "kit model not PTAT"
    set rk [expr {[imaster 85 kit]/[imaster -20 kit]}]
    set rt [expr {[imaster 85 tc]/[imaster -20 tc]}]
    assert {$rk > 1.3 && $rk < 1.5 && $rt > 1.7 && $rt < 1.95} "ratios kit $rk tc $rt"
    set i1 [imaster 27 kit]
    ::nabra::set_design lsegs {40.5 40.5 40.5 40.5}
    set i2 [imaster 27 kit]
    ::nabra::set_design lsegs {81 81 81 81}
    assert {abs($i2/$i1-2) < 0.01} "half the length gave [expr {$i2/$i1}] x the current"
}

test pnp_model_against_ngspice_pair {
    # the Tcl pnp against a forced 1:8 pair run in ngspice (tests/cases/sizing/pair_ngspice.tsv)
    set n 0
    foreach line [split [slurp [file join $::cases pair_ngspice.tsv]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] T ie v1 v2
        set bt [::nabra::bjt_at $T]
        set m1 [::nabra::vbe_of $bt $ie 1]
        set m2 [::nabra::vbe_of $bt $ie 8]
        assert {abs($m1-$v1) < 20e-6 && abs($m2-$v2) < 20e-6} "at $T C: VBE model $m1 / $m2, ngspice $v1 / $v2"
        assert {abs(($m1-$m2)/($v1-$v2)-1) < 0.002} "dVBE at $T C: model [expr {$m1-$m2}], ngspice [expr {$v1-$v2}]"
        incr n
    }
    assert {$n == 3} "expected 3 reference rows, got $n"
}

# ------------------------------------------------------------------ compare.tcl
proc compare_run {results args} {
    return [run_cmd tclsh $::comparetcl -results $results -out [file join $::work cmp_[incr ::nrun].tsv] {*}$args]
}

test compare_passes_on_the_real_results {
    assert {[file exists $::simres]} "results file missing: $::simres (make sim)"
    lassign [compare_run $::simres -sizes $::sizesfile] st out
    assert {$st == 0} "compare.tcl failed ($st): $out"
    assert {[regexp {compare: pass \(8 checks\)} $out]} "unexpected output: $out"
}

test compare_passes_on_the_real_temperature_sweep {
    # what make model-compare runs: the sweep bench's 22 temperatures, both resistor models
    assert {[file exists $::simres]} "results file missing: $::simres (make sim)"
    set temps [exec tclsh [file join $::root lib corners.tcl] temperature_sweep]
    lassign [compare_run $::simres -sizes $::sizesfile -bench tsweep -temps $temps] st out
    assert {$st == 0} "compare.tcl failed ($st): $out"
    set n [expr {2 * [llength $temps] + 2}]
    assert {[regexp "compare: pass \\($n checks\\)" $out]} "unexpected output: $out"
    say [lindex [split $out \n] 0]
}

test compare_fails_on_a_sweep_temperature_missing {
    set f [file join $::work sweep_missing.tsv]
    set keep {}
    foreach l [split [slurp $::simres] \n] {
        set c [split $l \t]
        if {[lindex $c 3] eq "tsweep" && [lindex $c 5] == 45} continue
        lappend keep $l
    }
    spit $f [join $keep \n]
    set temps [exec tclsh [file join $::root lib corners.tcl] temperature_sweep]
    lassign [compare_run $f -sizes $::sizesfile -bench tsweep -temps $temps] st out
    assert {$st == 2 && [string match "*has no row 'sch tt kit tsweep imaster 45 1.8'*" $out]} "status $st: $out"
    say $out
}

test compare_passes_on_the_planted_control {
    lassign [compare_run [file join $cases results_good.tsv] -lseg 81] st out
    assert {$st == 0} "control failed ($st): $out"
}

# each planted fault must fail for its own reason (a line of compare's output that says FAIL)
foreach {case what pattern} {
    results_doubled.tsv "the current doubled" {^\s+kit\s+27 C .*\+9\d\.\d\d %\s+FAIL$}
    results_halved.tsv "the current halved" {^\s+kit\s+27 C .*-5\d\.\d\d %\s+FAIL$}
    results_reversed.tsv "the slope reversed" {^\s+kit\s+I\(85\)/I\(-20\) .*FAIL$}
    results_tc_dropped.tsv "the tc model not restored" {^\s+tc\s+I\(85\)/I\(-20\) .*FAIL$}
} {
    test "compare_fails_on [file rootname $case]" [string map [list @C@ $case @P@ $pattern @W@ $what] {
        lassign [compare_run [file join $::cases @C@] -lseg 81] st out
        assert {$st == 1} "status $st on @W@: $out"
        assert {[regexp -line {@P@} $out]} "failed for another reason: $out"
    }]
}

foreach {case pattern} {
    results_garbled_value.tsv {*is not a number*}
    results_garbled_fields.tsv {*expected 8 fields*}
    results_missing_row.tsv {*has no row 'sch tt tc dc imaster 85 1.8'*}
    results_nan.tsv {*could not measure*}
    no_such_results.tsv {*results file missing*}
} {
    test "compare_rejects [file rootname $case]" [string map [list @C@ $case @P@ $pattern] {
        set out [file join $::work cmp_reject.tsv]
        spit $out "stale\n"
        lassign [run_cmd tclsh $::comparetcl -results [file join $::cases @C@] -lseg 81 -out $out] st msg
        assert {$st != 0} "compare.tcl passed: $msg"
        assert {[string match {@P@} $msg]} "unclear message: $msg"
        assert {![file exists $out]} "a stale comparison file survived"
    }]
}

# just past each tolerance of the comparison, one point or one ratio at a time (generated from
# the planted control, which sits 0.6 to 0.9 % below the model): a point at 27 C scaled to about
# 10.7 % above the model fails and to 8.2 % above passes
# (27 C does not enter the ratio); the ratio off by 5.8 % fails and by 4.5 % passes
# with every point inside 10 %.
proc scaled_results {name scales} {
    set out {}
    foreach l [split [slurp [file join $::cases results_good.tsv]] \n] {
        set c [split $l \t]
        if {[llength $c] == 8 && [lindex $c 3] eq "dc" && [lindex $c 4] eq "imaster"} {
            set key [lindex $c 2]/[lindex $c 5]
            if {[dict exists $scales $key]} { lset c 7 [expr {[lindex $c 7] * [dict get $scales $key]}] }
            set l [join $c \t]
        }
        lappend out $l
    }
    set f [file join $::work $name.tsv]
    spit $f "[join $out \n]\n"
    return $f
}
foreach {name scales want} {
    point_past   {kit/27 1.115}               1
    point_inside {kit/27 1.09}                0
    point_low_past {tc/27 0.895}              1
    ratio_past   {tc/85 1.029 tc/-20 0.971}   1
    ratio_inside {tc/85 1.022 tc/-20 0.978}   0
    ratio_low_past {kit/85 0.971 kit/-20 1.029} 1
} {
    test "compare_tolerance_$name" [string map [list @N@ $name @S@ $scales @W@ $want] {
        lassign [compare_run [scaled_results @N@ {@S@}] -lseg 81] st out
        assert {$st == @W@} "status $st, expected @W@: $out"
    }]
}

test compare_rejects_missing_sizes {
    lassign [compare_run [file join $cases results_good.tsv] -sizes [file join $work no_sizes.tsv]] st out
    assert {$st != 0 && [string match "*sizes file missing*" $out]} "status $st: $out"
}

harness_done

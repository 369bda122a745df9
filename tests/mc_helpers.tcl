# Helpers of the tests of the distribution tree's Monte Carlo figures (tests/test_mc.tcl,
# tests/test_check.tcl), sourced after tests/harness.tcl; it holds no case. They write planted
# results of bench mc (written by the project, not measured) whose figures are known exactly.

namespace eval mch {
    variable outputs {isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4}
}

# Side vectors {x y} of a closed polygon with the side lengths LENS (in order), inscribed in a
# circle: the central angles 2 asin(len / 2R) add up to 2 pi (R found by bisection). Needs the
# circle's centre inside the polygon: the longest side's half-circle plus the others' angles
# must reach 2 pi; an error otherwise.
proc mch::closed_polygon {lens} {
    set pi [expr {acos(-1)}]
    set lmax [tcl::mathfunc::max {*}$lens]
    set f {apply {{lens r} {
        set s 0.0
        foreach l $lens { set s [expr {$s + 2 * asin(min(1.0, $l / (2.0 * $r)))}] }
        return $s
    }}}
    if {[{*}$f $lens [expr {$lmax / 2.0}]] < 2 * $pi} { error "closed_polygon: the sides {$lens} do not close around the circle's centre" }
    set lo [expr {$lmax / 2.0}]; set hi [expr {100.0 * [tcl::mathop::+ {*}$lens]}]
    for {set i 0} {$i < 200} {incr i} {
        set mid [expr {($lo + $hi) / 2.0}]
        if {[{*}$f $lens $mid] > 2 * $pi} { set lo $mid } else { set hi $mid }
    }
    set r [expr {($lo + $hi) / 2.0}]
    set th 0.0; set out {}
    foreach l $lens {
        set a [expr {2 * asin(min(1.0, $l / (2.0 * $r)))}]
        set x0 [expr {$r * cos($th)}]; set y0 [expr {$r * sin($th)}]
        set th [expr {$th + $a}]
        lappend out [list [expr {$r * cos($th) - $x0}] [expr {$r * sin($th) - $y0}]]
    }
    return $out
}

# The planted tree lines of one Monte Carlo group (view, corner, resistor model kit, bench mc,
# temperature, supply VDD), n = [llength IMASTERS] samples (a multiple of 4):
#   <output>_s<k> for the eight outputs and every sample, mismatch_<output>, mismatch_worst and
#   dev_iout_5m.
# IMASTERS: the group's master currents imaster_s1..n (A; not written here). FIGS: the eight
# outputs' figures (%), in the order of mch::outputs. Sample k's eight currents are
# m_k (1 + x_o e_k + y_o g_k), {x_o y_o} the sides of a closed polygon of lengths FIGS/100
# (so that the eight deviations add up to zero and m_k is exactly the mean of the eight), e and g
# orthogonal patterns of +-1 (e: + - + -, g: + + - -); so output o's figure, 100 times the root
# mean square of (I - m_k) / m_k over the samples, is exactly its FIGS entry. m_k is
# imaster_k / (5 (1 + D/100 g'_k)), g' the pattern - + + -, so that dev_iout_5m is exactly D
# (option -dev, default 1.5 %), and m_k follows the master current from sample to sample (a
# figure computed over the mean of every sample instead of each sample's own mean differs).
# Options: -corner tt -temp 27; -printed {quantity value ...}: print these figures instead of
# the true ones (a bench computing wrong); -worst V: the mismatch_worst printed (default the
# greatest of FIGS, as given).
proc mch::tree_lines {view vdd imasters figs args} {
    variable outputs
    set o [dict merge [dict create -corner tt -temp 27 -dev 1.5 -printed {} -worst ""] $args]
    set n [llength $imasters]
    if {$n % 4} { error "tree_lines: $n samples is not a multiple of 4" }
    if {[llength $figs] != 8} { error "tree_lines: [llength $figs] figures, want 8" }
    set sides [closed_polygon [lmap f $figs {expr {$f / 100.0}}]]
    set pre [list $view [dict get $o -corner] kit mc]
    set t [dict get $o -temp]
    set lines {}
    for {set k 1} {$k <= $n} {incr k} {
        set e [expr {$k % 2 ? 1.0 : -1.0}]
        set g [expr {($k - 1) % 4 < 2 ? 1.0 : -1.0}]
        set gp [expr {($k - 1) % 4 in {1 2} ? 1.0 : -1.0}]
        set m [expr {[lindex $imasters [expr {$k - 1}]] / (5.0 * (1.0 + [dict get $o -dev] / 100.0 * $gp))}]
        foreach out $outputs s $sides {
            lassign $s x y
            lappend lines [join [concat $pre [list ${out}_s$k $t $vdd [format %.10g [expr {$m * (1.0 + $x * $e + $y * $g)}]]]] \t]
        }
    }
    set pr [dict get $o -printed]
    foreach out $outputs f $figs {
        set v [expr {[dict exists $pr mismatch_$out] ? [dict get $pr mismatch_$out] : $f}]
        lappend lines [join [concat $pre [list mismatch_$out $t $vdd $v]] \t]
    }
    set w [dict get $o -worst]
    if {$w eq ""} {
        set w [lindex $figs 0]
        foreach f $figs { if {$f > $w} { set w $f } }
    }
    lappend lines [join [concat $pre [list mismatch_worst $t $vdd $w]] \t]
    set d [expr {[dict exists $pr dev_iout_5m] ? [dict get $pr dev_iout_5m] : [dict get $o -dev]}]
    lappend lines [join [concat $pre [list dev_iout_5m $t $vdd $d]] \t]
    return $lines
}

# The master currents imaster_s1..n of LINES (results lines of one group), in sample order.
proc mch::imasters {lines} {
    set d {}
    foreach l $lines {
        set x [split $l \t]
        if {[regexp {^imaster_s([0-9]+)$} [lindex $x 4] -> k]} { dict set d $k [lindex $x 7] }
    }
    set out {}
    for {set k 1} {$k <= [dict size $d]} {incr k} { lappend out [dict get $d $k] }
    return $out
}

# Independent recomputation of the tree's figures from the per-sample currents of results lines
# (any order; one group of one view): returns a dict: <output> -> %, worst, worst_at, dev, n.
# Written apart from the bench (bench/mc.tcl) and the check (check::tree_recompute).
proc mch::figures {lines} {
    variable outputs
    set cur {}
    foreach l $lines {
        set x [split $l \t]
        if {[regexp {^(isrc[1-4]|isnk[1-4]|imaster)_s([0-9]+)$} [lindex $x 4] -> out k]} {
            dict set cur $k $out [lindex $x 7]
        }
    }
    set n [dict size $cur]
    set acc [dict create dev 0.0]
    foreach out $outputs { dict set acc $out 0.0 }
    dict for {k c} $cur {
        set vals [lmap out $outputs {dict get $c $out}]
        set mean [expr {[tcl::mathop::+ {*}$vals] / 8.0}]
        foreach out $outputs v $vals { dict set acc $out [expr {[dict get $acc $out] + ($v - $mean) ** 2 / $mean ** 2}] }
        dict set acc dev [expr {[dict get $acc dev] + ([dict get $c imaster] - 5 * $mean) ** 2 / (5 * $mean) ** 2}]
    }
    set res [dict create n $n worst -1 worst_at -]
    dict for {q s} $acc {
        set f [expr {100.0 * sqrt($s / $n)}]
        dict set res $q $f
        if {$q ne "dev" && $f > [dict get $res worst]} { dict set res worst $f; dict set res worst_at $q }
    }
    return $res
}

# The figures of the tree lines of the check's planted passing set (tests/cases/check/pass/,
# bench mc, resistor model kit, tt, 27 C): view -> supply -> {eight figures (%) dev_iout_5m (%)}.
# Those lines were written by mch::tree_lines from the set's own imaster_s<k> lines with these
# figures (tests/test_mc.tcl writes them again and holds the committed lines equal to them).
# Every figure is within the specification's 3 % and above its stretch 1 %.
set mch::pass_figs {
    sch {1.8 {{1.2 1.5 0.9 1.1 1.3 1.8 1.0 1.4} 1.5} 3.6 {{1.1 1.4 0.8 1.0 1.2 1.6 0.9 1.3} 1.2}}
    pex {1.8 {{1.4 1.6 1.1 1.3 1.5 2.1 1.2 1.7} 2.5} 3.6 {{1.3 1.5 1.0 1.2 1.4 1.9 1.1 1.6} 2.2}}
}

# The tree lines of the passing set for VIEW at supply VDD, from the set's results lines LINES
# (its imaster_s<k> of that view and supply).
proc mch::pass_tree_lines {view vdd lines} {
    variable pass_figs
    set grp {}
    foreach l $lines {
        set x [split $l \t]
        if {[lindex $x 0] eq $view && [lindex $x 3] eq "mc" && [lindex $x 6] == $vdd} { lappend grp $l }
    }
    lassign [dict get $pass_figs $view $vdd] figs dev
    return [tree_lines $view $vdd [imasters $grp] $figs -dev $dev]
}

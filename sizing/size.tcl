# sizing/size.tcl -- sizing of the nabra_ptat cell (Banba core) from the kit's own model parameters.
#
#   tclsh sizing/size.tcl ?-kit sky130A? ?-pdk_root DIR? ?-corner tt? ?-out FILE?
#                         ?-spec spec/specification.tsv? ?-corners spec/corners.tsv?
#                         ?-target A? ?-nseg 6? ?-ncmin 12? ?-ncmax 48? ?-tmin C? ?-tmax C?
#                         ?-tstep 5? ?-lstep 0.05? ?-ical 1.0? ?-tree_margin 3? ?-wstep 0.5?
#
# Reads res_xhigh_po and pnp_05v5_W3p40L3p40 parameters from the kit (sizing/model.tcl) and
# derives the two free sizes of the core:
#   - nc, the number of segments of each CTAT resistor (A to VSS and B to VSS, equal), which sets
#     the CTAT-to-PTAT ratio: for every nc from -ncmin to -ncmax the segment length is re-centred
#     and the master current's spread, (max - min) / I(27 C), is taken over the temperature sweep
#     (-tmin..-tmax in -tstep, by default the range of spec/corners.tsv in 5 C steps) and the
#     process corners of spec/corners.tsv, for each resistor model (`kit`: as ngspice runs the
#     kit, `tc`: the kit's declared tc1/tc2); the nc whose worse model has the least spread wins;
#   - Lseg, the one segment length of every resistor (the PTAT resistor is -nseg segments, the CTAT
#     resistors nc each: one length, so that a later layout can interdigitate them), that puts the
#     master current at -target (default: the typical of the row master_current of
#     spec/specification.tsv, 100 nA) at the given corner, 27 C, as the geometric mean of the two
#     resistor models (they differ by about 0.5 % at 27 C), rounded to -lstep um.
# and the units of the distribution tree (four 20 nA sources, the 40 nA feed, the NMOS diode, four
# 20 nA sinks; see ::size::tree_design for the formulas): each unit's gate area for the mismatch
# row (the row's limit over -tree_margin, by default 3 % / 3 = 1 % for each output's figure) from
# the Monte Carlo mismatch coefficient of self-cascoded copies, the source unit's W from the
# current ratio on the gate line O with a measured stack correction k (rounded to -wstep um), the
# cascode width from the ratio that puts the long devices well into saturation, and the predicted
# 1 sigma of each output's figure; and what the stretch row's 1 % would take in gate area.
# It prints every device of the cell with a reason, the OTA's designed offset, a first-order
# mismatch budget and headroom estimates, and writes `instance model param value` lines
# (tab-separated) to FILE (default build/sizing/sizes.tsv under the repository): for every
# instance of the schematic its W, L, nf and m as the netlist names them, for each resistor
# segment a `role` line (ptat, ctat_a, ctat_b) that tells the model which chain it belongs to,
# and for each tree device a `role` line naming its unit (src1..src4, feed, diode, snk1..snk4).
# Exit status 1 on any error.
# -ical scales the model's current before centring (e.g. the ngspice/model ratio of
# build/sizing/compare.tsv, for effects the model leaves out); default 1 (pure model).
#
# MOS figures (VGS, gm/Id, mismatch coefficients) are the measured ones in the team's notes
# (SKY130 device facts for a nanopower reference), not read from the kit, and the OTA pair's slope
# factor is the one of sizing/model.tcl (design value nota, measured in ngspice, see there): the
# core's headroom and matching lines are first-order estimates, which report and do not change
# the core's fixed MOS sizes. The tree's sizes are derived (above); its two measured inputs, the
# stack correction k and the copies' mismatch coefficients, are measured again in ngspice by
# tests/test_sizing.tcl, which also holds the predicted figure against the Monte Carlo bench's.

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval ::size {
    variable ical 1.0
    variable root [file normalize [file join $::here ..]]
    # device facts (tt, W=2 L=4, |VDS| = 1 V, 20 nA): |VGS| and gm/Id at -20 / 27 / 85 C; ss/ff
    # threshold shifts; mismatch of a 1:1 mirror (sigma of Iout/Iin, %*um/sqrt(W*L))
    variable facts {
        pfet {vgs {-20 1.049 27 0.966 85 0.862} gmid {-20 20.9 27 18.3 85 15.8} ss 0.039 ff -0.039 amm 31.5}
        nfet {vgs {-20 0.799 27 0.723 85 0.628} gmid {-20 21.5 27 18.1 85 15.2} ss 0.024 ff -0.024 amm 21.5}
    }
    # res_xhigh_po body mismatch (%*um/sqrt(W*L)) and sigma(dVBE) of a 1:8 pair of 0p68 units at
    # 25 nA (mV), from the same notes
    variable res_amm 4.64
    variable pnp_sigma_0p68 0.46
    variable mim_ff_per_um2 2.0
    variable snap    ;# corner -> {res bjt}: the kit's parameters of each corner
}

proc ::size::fact {dev what T} {
    variable facts
    return [dict get $facts $dev $what $T]
}

# weak-inversion estimate of |VGS| of a W/L device at current I (A), temperature T, corner
proc ::size::vgs {dev W L I T corner} {
    set v [fact $dev vgs $T]
    set g [fact $dev gmid $T]
    set shift 0.0
    if {$corner in {ss ff}} { set shift [dict get $::size::facts $dev $corner] }
    return [expr {$v + $shift + log(($I/20e-9)*(2.0/4.0)/(double($W)/$L))/$g}]
}

# a tab-separated table with a header line -> list of dicts
proc ::size::read_tsv {path} {
    if {![file exists $path]} { ::nabra::fail "specification file missing: $path" }
    set fh [open $path r]; set lines [split [read $fh] \n]; close $fh
    set head {}; set rows {}
    foreach line $lines {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set f [split [string trimright $line \r] \t]
        if {$head eq ""} { set head $f; continue }
        set d {}
        foreach h $head v $f { dict set d $h $v }
        lappend rows $d
    }
    return $rows
}

proc ::size::spec_value {rows keycol key col path} {
    foreach r $rows {
        if {[dict exists $r $keycol] && [dict get $r $keycol] eq $key} {
            if {![dict exists $r $col]} { ::nabra::fail "$path: row '$key' has no column '$col'" }
            return [dict get $r $col]
        }
    }
    ::nabra::fail "$path has no row '$key'"
}

proc ::size::usage {} {
    return "usage: tclsh sizing/size.tcl ?-kit sky130A? ?-pdk_root DIR? ?-corner tt? ?-out FILE? ?-spec FILE? ?-corners FILE? ?-target A? ?-nseg 6? ?-ncmin 12? ?-ncmax 48? ?-tmin C? ?-tmax C? ?-tstep 5? ?-lstep um? ?-ical factor? ?-tree_margin 3? ?-wstep um?"
}

# the kit's parameters of one corner, read once
proc ::size::use_corner {c} {
    variable snap
    if {![info exists snap($c)]} {
        ::nabra::kit_open -kit $::size::kit -pdk_root $::size::pdk_root -corner $c
        set snap($c) [list $::nabra::res $::nabra::bjt]
    }
    lassign $snap($c) ::nabra::res ::nabra::bjt
}

proc ::size::design {lseg nseg nc} {
    ::nabra::set_design lsegs [lrepeat $nseg $lseg] csega [lrepeat $nc $lseg] csegb [lrepeat $nc $lseg]
}

# the master current at 27 C that is centred: geometric mean of the two resistor models
proc ::size::i27 {} {
    return [expr {sqrt([imaster 27 kit]*[imaster 27 tc])*$::size::ical}]
}

# the segment length that puts i27 at target (the current goes nearly as 1/length)
proc ::size::centre {nseg nc target corner} {
    use_corner $corner
    # start from the length of the last call scaled to this nc (the CTAT resistor carries most)
    variable lastlen
    set L 80.0
    if {[info exists lastlen]} { lassign $lastlen L0 nc0; set L [expr {$L0*$nc0/double($nc)}] }
    for {set it 0} {$it < 30} {incr it} {
        design $L $nseg $nc
        set new [expr {$L*[i27]/$target}]
        if {abs($new-$L) < 1e-7*$L} { set lastlen [list $new $nc]; return $new }
        set L $new
    }
    ::nabra::fail "segment length for nc = $nc did not converge"
}

# spread of each resistor model over the corners and temperatures for the current design:
# dict kit/tc -> {spread lo hi i27 lo_at hi_at}; spread = (hi - lo) / I(27 C, first corner)
proc ::size::spreads {corners temps} {
    set out {}
    foreach rm {kit tc} {
        set lo Inf; set hi -Inf; set ref ""; set loat ""; set hiat ""
        foreach c $corners {
            use_corner $c
            foreach T $temps {
                set i [expr {[imaster $T $rm]*$::size::ical}]
                if {$i < $lo} { set lo $i; set loat "$c $T C" }
                if {$i > $hi} { set hi $i; set hiat "$c $T C" }
            }
            if {$ref eq ""} { set ref [expr {[imaster 27 $rm]*$::size::ical}] }
        }
        dict set out $rm [list [expr {($hi-$lo)/$ref}] $lo $hi $ref $loat $hiat]
    }
    use_corner [lindex $corners 0]
    return $out
}

# ---------------------------------------------------------------- the distribution tree
# Four 20 nA sources (pfet units on the gate line O), a 40 nA feed (2 source units) into the
# NMOS diode G (2 sink units), four 20 nA sinks (nfet units on G). Every unit is a stack: ns long
# devices (L 20) in series under one short cascode (L 1), all on the same gate (a self-cascode).
#
# Unit sigma. In weak inversion a stack on one gate carries I ~ 1 / sum_i (1/G_i), G_i ~
# (W/L)_i exp(-VT_i/(n kT/q)) (the series-conductance form of the EKV model), so a device's own
# relative error reaches the unit's current with the weight w_i = (1/G_i) / sum_j (1/G_j): each
# of the ns long devices m/((1+m) ns), the cascode 1/(1+m), where m = (Wc/Lc)/(W/(ns L)) is the
# cascode's W/L over the long devices' together. With a per-device coefficient a (a device of
# gate area A has sigma a/sqrt(A); a = copy_amm/sqrt(2), the difference of two copies having
# twice one copy's variance):
#     sigma_unit^2 = (m/(1+m))^2 a^2/(ns W L) + (1/(1+m))^2 a^2/(Wc Lc)
#
# The figure of an output (the mismatch row's measure: its rms deviation, over the samples, from
# the mean of the eight 20 nA outputs of the same sample). Relative to the common current of a
# sample (the gate line's own error moves every source and the feed alike and cancels), with p_i
# the own error of source unit i (sigma sp), n_j that of sink unit j (sigma sn), f the feed's
# (2 pfet units: sp^2/2) and g the diode's (2 nfet units: sn^2/2); source i is p_i and sink j is
# f - g + n_j (the diode takes the feed's current and each sink copies half of it); the mean of
# the eight is (sum p + 4 (f - g) + sum n)/8. Then
#     source i - mean = 7/8 p_i - 1/8 sum_{k!=i} p_k - 1/2 (f - g) - 1/8 sum n
#         var = (49 + 3)/64 sp^2 + 1/4 (sp^2 + sn^2)/2 + 4/64 sn^2 = 15/16 sp^2 + 3/16 sn^2
#     sink j - mean   = 1/2 (f - g) + 7/8 n_j - 1/8 sum_{k!=j} n_k - 1/8 sum p
#         var = 1/8 (sp^2 + sn^2) + 52/64 sn^2 + 4/64 sp^2 = 3/16 sp^2 + 15/16 sn^2
# (first order; a systematic difference between the outputs adds to the rms, and is 0.02 % in
# ngspice without mismatch: left out).
#
# Sizing for a target figure s_t (the mismatch row's limit over a margin):
#   - the unit budget: with sp = sn = s_u both figures are sqrt(18/16) s_u, so s_u = s_t/sqrt(18/16);
#   - source (pfet) unit: its W/(ns L) is fixed by the current ratio on the gate line O (20 nA
#     against the 25 nA output unit W 10 / L 20 over W 4 / L 1): W = ns x 0.8 x 10 x k at L 20,
#     k the correction of the stack (tree_k, measured); its gate area ns W L then grows as ns^2,
#     and ns is the least count whose area gives s_u; W is rounded to the nearest -wstep (it
#     sets the current);
#   - sink (nfet) unit: its W/L is free (20 nA per unit at any W/L in weak inversion; the sinks
#     copy the diode 1:2); it gets the source unit's sigma (so that no sink is worse than the
#     sources, which the current ratio fixes, and no more area than that): gate area ns_p W_p L x
#     (a_n/a_p)^2, at least the budget's, W rounded up to -wstep, and the count ns (1..4) of least
#     total gate area (long devices and cascode);
#   - cascode: Wc = the long devices' W/(ns L) x casc_min, rounded up to whole casc_unit (the width
#     of the core's W 4 / L 1 cascode unit): m >= casc_min = 80 puts the long devices at least
#     kT/q ln 81 = 4.4 kT/q into saturation in the weak-inversion model (their current within
#     1/81 = 1.2 % of the saturated value), and a cascode's own error reaches the unit with weight
#     1/(1+m) <= 1.2 %.
namespace eval ::size {
    # Monte Carlo of two self-cascoded copies near 20 nA (tt_mm, 27 C, 200 samples): sigma of
    # their difference = copy_amm / sqrt(gate area of one copy's long devices), in %*um. The
    # review's figures in the team's notes (SKY130 device facts for a nanopower reference, section
    # "Mismatch of self-cascoded copies near 20 nA"): 29.6 thick pfet, 19.3 thick nfet (Pelgrom
    # slopes -0.52 and -0.51). tests/test_sizing.tcl measures them again on the tree's own units.
    variable copy_amm {pfet 29.6 nfet 19.3}
    # k of the source stack (two W / L 20 in series under W 32 / L 1) against the output unit
    # (W 10 / L 20 under W 4 / L 1), measured in ngspice: tt, 27 C, 1.8 V, the gate line set for
    # 25.00 nA in one output unit, both drains at 0.9 V: the stack carries 19.931 nA at W 15 and
    # 21.223 nA at W 16, so 20 nA at W = 15.054 = 2 x 0.8 x 10 x k (the same at ss and ff within
    # 0.1 %; 0.948 at -20 C and 0.930 at 85 C: the sources move about +/-1 % against the master
    # output over temperature). tests/test_sizing.tcl measures it again.
    variable tree_k 0.9409
    variable casc_min 80
    variable casc_unit 4.0
    # the output unit on O (XMOT/XMOC: 4 units carry the master current)
    variable out_unit {W 10 L 20 Wc 4 Lc 1 units 4}
    # the long devices' length (the core's long devices: L 20, the kit's bins end at 20.2 um)
    variable tree_L 20.0
}

# the figures of a source and of a sink (%) from the unit sigmas sp (source unit) and sn (sink unit)
proc ::size::tree_figures {sp sn} {
    return [list [expr {sqrt(15.0/16*$sp*$sp + 3.0/16*$sn*$sn)}] [expr {sqrt(3.0/16*$sp*$sp + 15.0/16*$sn*$sn)}]]
}

# sigma (%) of a unit: ns long devices W x L under a cascode Wc x Lc, per-device coefficient a
proc ::size::unit_sigma {a ns W L Wc Lc} {
    set m [expr {($Wc/double($Lc))/($W/double($ns*$L))}]
    return [expr {sqrt(($m/(1+$m))**2*$a*$a/($ns*$W*$L) + (1/(1+$m))**2*$a*$a/($Wc*$Lc))}]
}

# cascode width for long devices W x L, ns in series (rounded up to whole casc_unit)
proc ::size::cascode_w {ns W L} {
    variable casc_min; variable casc_unit
    set need [expr {$casc_min*$W/double($ns*$L)}]
    return [expr {$casc_unit*ceil($need/$casc_unit - 1e-9)}]
}

proc ::size::round_to {x step mode} {
    switch -- $mode {
        nearest { set v [expr {round($x/$step)*$step}] }
        up      { set v [expr {ceil($x/$step - 1e-9)*$step}] }
    }
    return [expr {double([format %.4f $v])}]
}

# The tree's units for a target figure st (%): a dict with, per polarity p (pfet) and n (nfet):
# ns, W, L, Wc, Lc, m, sigma, area (ns W L), and the exact W of the source unit (wexact), the
# budget su and the figures fsrc, fsnk.
proc ::size::tree_design {st q wstep} {
    variable copy_amm; variable tree_k; variable out_unit; variable tree_L
    set ap [expr {[dict get $copy_amm pfet]/sqrt(2.0)}]
    set an [expr {[dict get $copy_amm nfet]/sqrt(2.0)}]
    set su [expr {$st/sqrt(18.0/16)}]
    set L $tree_L
    set Lo [dict get $out_unit L]; set Wo [dict get $out_unit W]
    # pfet: the least count of long devices whose gate area gives the budget
    set amin_p [expr {($ap/$su)**2}]
    set rows {}
    for {set ns 1} {$ns <= 12} {incr ns} {
        set k [expr {$ns == 1 ? 1.0 : $tree_k}]
        set wex [expr {$ns*$q*$Wo*$L/$Lo*$k}]
        lappend rows [list $ns $wex [expr {$ns*$wex*$L}]]
        if {$ns*$wex*$L >= $amin_p} break
    }
    lassign [lindex $rows end] nsp wexp areap
    if {$areap < $amin_p} { ::nabra::fail "no count of L $L devices up to 12 in series gives the source unit's area [format %.0f $amin_p] um2" }
    set Wp [round_to $wexp $wstep nearest]
    set Wcp [cascode_w $nsp $Wp $L]
    set sp [unit_sigma $ap $nsp $Wp $L $Wcp 1.0]
    # nfet: the source unit's sigma (a_n/a_p)^2 x its area, at least the budget's; the count of
    # least total gate area
    set amin_n [expr {max($nsp*$Wp*$L*($an/$ap)**2, ($an/$su)**2)}]
    set best ""
    for {set ns 1} {$ns <= 4} {incr ns} {
        set W [round_to [expr {$amin_n/($ns*$L)}] $wstep up]
        set Wc [cascode_w $ns $W $L]
        set tot [expr {$ns*$W*$L + $Wc*1.0}]
        lappend nrows [list $ns $W $Wc $tot]
        if {$best eq "" || $tot < [lindex $best 3] - 1e-9} { set best [list $ns $W $Wc $tot] }
    }
    lassign $best nsn Wn Wcn
    set sn [unit_sigma $an $nsn $Wn $L $Wcn 1.0]
    lassign [tree_figures $sp $sn] fs fk
    return [dict create st $st su $su ap $ap an $an amin_p $amin_p amin_n $amin_n prows $rows nrows $nrows wexact $wexp \
        p [dict create ns $nsp W $Wp L $L Wc $Wcp Lc 1.0 m [expr {$Wcp/($Wp/($nsp*$L))}] sigma $sp area [expr {$nsp*$Wp*$L}]] \
        n [dict create ns $nsn W $Wn L $L Wc $Wcn Lc 1.0 m [expr {$Wcn/($Wn/($nsn*$L))}] sigma $sn area [expr {$nsn*$Wn*$L}]] \
        fsrc $fs fsnk $fk]
}

# gate area (um2) of the tree: 6 pfet units (4 sources, the feed's 2) and 6 nfet units (4 sinks,
# the diode's 2), long devices and cascodes
proc ::size::tree_area {d} {
    set a 0.0
    foreach p {p n} {
        set u [dict get $d $p]
        set a [expr {$a + 6*([dict get $u area] + [dict get $u Wc]*[dict get $u Lc])}]
    }
    return $a
}

proc ::size::main {argv} {
    variable root
    set opt [dict create -kit sky130A -pdk_root "" -corner tt -out [file join $root build sizing sizes.tsv] \
        -spec [file join $root spec specification.tsv] -corners [file join $root spec corners.tsv] \
        -target "" -nseg 6 -ncmin 12 -ncmax 48 -tmin "" -tmax "" -tstep 5 -lstep 0.05 -ical 1.0 \
        -tree_margin 3 -wstep 0.5]
    if {[llength $argv] % 2} { ::nabra::fail [usage] }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { ::nabra::fail "unknown option '$k'; [usage]" }
        dict set opt $k $v
    }
    dict with opt {}
    set ::size::kit ${-kit}
    set ::size::pdk_root ${-pdk_root}
    # the window, the target, the corners and the temperatures from the project's specification
    set spec [read_tsv ${-spec}]
    set corn [read_tsv ${-corners}]
    set unit [spec_value $spec id master_current unit ${-spec}]
    if {![dict exists {nA 1e-9 uA 1e-6 pA 1e-12 A 1.0} $unit]} { ::nabra::fail "${-spec}: unit '$unit' of master_current is not nA, uA, pA or A" }
    set scale [dict get {nA 1e-9 uA 1e-6 pA 1e-12 A 1.0} $unit]
    set win {}
    foreach {row col} {master_current min master_current max master_current typ stretch_spread min stretch_spread max} {
        set v [spec_value $spec id $row $col ${-spec}]
        if {![string is double -strict $v]} { ::nabra::fail "${-spec}: $row $col is not a number: '$v'" }
        dict set win $row.$col [expr {$v*$scale}]
    }
    foreach {row col} {mismatch_20n max stretch_mismatch max} {
        set v [spec_value $spec id $row $col ${-spec}]
        if {![string is double -strict $v] || $v <= 0} { ::nabra::fail "${-spec}: $row $col is not a positive number: '$v'" }
        if {[spec_value $spec id $row unit ${-spec}] ne "%"} { ::nabra::fail "${-spec}: the unit of $row is not %" }
        dict set win $row.$col $v
    }
    if {${-target} eq ""} { set -target [dict get $win master_current.typ] }
    set temps [spec_value $corn item temperature values ${-corners}]
    set corners [spec_value $corn item process values ${-corners}]
    if {${-tmin} eq ""} { set -tmin [tcl::mathfunc::min {*}$temps] }
    if {${-tmax} eq ""} { set -tmax [tcl::mathfunc::max {*}$temps] }
    set vdd [spec_value $corn item supply_min values ${-corners}]
    set i_mm [spec_value $corn item mismatch_current values ${-corners}]
    foreach {n v} [list supply_min $vdd mismatch_current $i_mm] {
        if {![string is double -strict $v]} { ::nabra::fail "specification value $n is not a number: '$v'" }
    }
    foreach {n v} [list -target ${-target} -tmin ${-tmin} -tmax ${-tmax} -tstep ${-tstep} -lstep ${-lstep} \
                       -nseg ${-nseg} -ncmin ${-ncmin} -ncmax ${-ncmax}] {
        if {![string is double -strict $v]} { ::nabra::fail "option $n needs a number, got '$v'" }
    }
    foreach {n v} [list -nseg ${-nseg} -ncmin ${-ncmin} -ncmax ${-ncmax}] {
        if {![string is integer -strict $v] || $v < 1} { ::nabra::fail "option $n needs a whole number of segments, got '$v'" }
    }
    if {${-ncmax} < ${-ncmin}} { ::nabra::fail "need -ncmin <= -ncmax" }
    if {${-target} <= 0 || ${-tstep} <= 0 || ${-tmax} <= ${-tmin} || ${-lstep} <= 0} { ::nabra::fail "need target > 0, tstep > 0, tmin < tmax, lstep > 0" }
    if {27 < ${-tmin} || 27 > ${-tmax}} { ::nabra::fail "27 C is outside the sweep ${-tmin}..${-tmax} C" }
    foreach {n v} [list -tree_margin ${-tree_margin} -wstep ${-wstep}] {
        if {![string is double -strict $v] || $v <= 0} { ::nabra::fail "option $n needs a positive number, got '$v'" }
    }
    if {![string is double -strict ${-ical}] || ${-ical} <= 0.5 || ${-ical} >= 2} { ::nabra::fail "-ical needs a factor between 0.5 and 2, got '${-ical}'" }
    set ::size::ical ${-ical}
    set nseg ${-nseg}
    set sweep {}
    for {set k 0} {${-tmin}+$k*${-tstep} < ${-tmax}-1e-9} {incr k} { lappend sweep [expr {${-tmin}+$k*${-tstep}}] }
    lappend sweep ${-tmax}
    # the requested corner first (its 27 C value is the reference of the spread)
    set corners [concat [list ${-corner}] [lsearch -all -inline -not -exact $corners ${-corner}]]

    # ---- the kit
    set info [::nabra::kit_open -kit ${-kit} -pdk_root ${-pdk_root} -corner ${-corner}]
    set r $::nabra::res
    set b $::nabra::bjt
    puts "nabra_ptat sizing: kit [dict get $info kit] ([dict get $info libfile]), corner ${-corner}"
    puts "Kit parameters read:"
    puts [format "  res_xhigh_po: sheet rs = %.1f ohm/sq, fixed variant %s -> w = %.3f um, weff = %.4f um" \
        [dict get $r rs] [dict get $r fixed] [dict get $r w] [dict get $r weff]]
    puts [format "    body %.2f ohm/um of (l - %.4f um), heads 2 x %.2f ohm; body tc1 = %.4e /K, tc2 = %.3e /K2, tnom %g C; heads tc1 = %.2e, tc2 = %.2e" \
        [dict get $r rbody_per_um] [dict get $r dl] [dict get $r rhead] [dict get $r tc1] [dict get $r tc2] [dict get $r tnom] [dict get $r htc1] [dict get $r htc2]]
    puts [format "  pnp_05v5_W3p40L3p40 (%s): IS = %.4e A, NF = %.4f, BF = %.3f, ISE = %.4e A, NE = %.3f, VAR = %.3g V, IKF = %.3e A, XTI = %g, XTB = %g, EG = %g, tnom %g C" \
        [dict get $b model] [dict get $b is] [dict get $b nf] [dict get $b bf] [dict get $b ise] [dict get $b ne] [dict get $b var] [dict get $b ikf] [dict get $b xti] [dict get $b xtb] [dict get $b eg] [dict get $b tnom]]
    # every corner's parameters read now (a missing or garbled file fails here, before the
    # derivation); the resistor corners ll and hh are reported, and may be absent from a kit
    foreach c $corners { use_corner $c }
    set rescorners {}
    foreach c {ll hh} {
        if {[catch {use_corner $c} err]} {
            if {![string match "*is not a section*" $err]} { ::nabra::fail $err }
            lappend rescorners $c $err
        } else {
            lappend rescorners $c ""
        }
    }
    use_corner ${-corner}
    set same {}
    foreach c [lrange $corners 1 end] {
        use_corner $c
        if {$::size::snap($c) eq $::size::snap(${-corner})} { lappend same $c }
    }
    if {[llength $same]} {
        puts "  corners [join $same {, }]: the same resistor and pnp parameters as ${-corner} in this kit (they move the MOS only), so the same model currents"
        set corners [concat [list ${-corner}] [lsearch -all -inline -not -regexp [lrange $corners 1 end] "^([join $same |])\$"]]
    }
    use_corner ${-corner}

    # ---- the OTA's designed offset
    ::nabra::set_design
    set d0 $::nabra::design
    set nota [dict get $d0 nota]; set orat [dict get $d0 ota_ratio]
    set vos_line ""
    foreach T [list ${-tmin} 27 ${-tmax}] {
        append vos_line [format "  %g C %.2f mV" $T [expr {$nota*$::nabra::K_BOLTZ*($T+$::nabra::T0)/$::nabra::Q_E*log($orat)*1e3}]]
    }
    puts "OTA offset (designed): loads MC m=5 / MD m=4 split the pair's tail 5:4, so at balance V(B) - V(A) = n kT/q ln(5/4), n = $nota (the pair's slope factor, sizing/model.tcl):$vos_line"
    puts "  it adds to dVBE in the PTAT resistor: I_ptat = (dVBE + Vos)/R_ptat, and lifts E wherever V(A) = V(B) with the pnps off (no intermediate state)"

    # ---- nc: the CTAT-to-PTAT ratio of least spread
    puts [format "Derivation of nc (segments of each CTAT resistor) and Lseg; PTAT resistor %d segments; spread = (max - min)/I(27 C) over %g..%g C in %g C steps and the corners %s:" \
        $nseg ${-tmin} ${-tmax} ${-tstep} [join $corners {, }]]
    puts [format "  %4s %9s %11s %24s %24s %8s" nc Lseg_um CTAT:PTAT "kit min..max (spread)" "tc min..max (spread)" worse]
    # every second nc over the range, then the neighbours of the least (the worse spread falls
    # and then rises with nc: the kit model's spread falls, the tc model's rises)
    set best ""; set rows {}
    set todo {}
    for {set nc ${-ncmin}} {$nc <= ${-ncmax}} {incr nc 2} { lappend todo $nc }
    if {[lindex $todo end] != ${-ncmax}} { lappend todo ${-ncmax} }
    for {set pass 0} {$pass < 2} {incr pass} {
        foreach nc $todo {
            if {[dict exists $rows $nc]} continue
            set L [centre $nseg $nc ${-target} ${-corner}]
            set sp [spreads $corners $sweep]
            set s27 [::nabra::solve 27 kit]
            set ratio [expr {[dict get $s27 ictat]/[dict get $s27 iptat]}]
            set worse [expr {max([lindex [dict get $sp kit] 0],[lindex [dict get $sp tc] 0])}]
            dict set rows $nc [list $L $ratio $sp $worse]
            if {$best eq "" || $worse < [lindex [dict get $rows $best] 3]} { set best $nc }
        }
        set todo {}
        foreach nc [list [expr {$best-1}] [expr {$best+1}]] {
            if {$nc >= ${-ncmin} && $nc <= ${-ncmax}} { lappend todo $nc }
        }
    }
    set rows [lsort -integer -stride 2 -index 0 $rows]
    set fmtrow {apply {{nc row} {
        lassign $row L ratio sp worse
        set out [format "  %4d %9.3f %11.3f" $nc $L $ratio]
        foreach rm {kit tc} {
            lassign [dict get $sp $rm] s lo hi
            append out [format " %24s" [format "%.2f..%.2f nA (%.2f %%)" [expr {$lo*1e9}] [expr {$hi*1e9}] [expr {$s*100}]]]
        }
        return "$out[format { %7.2f %%} [expr {$worse*100}]]"
    }}}
    dict for {nc row} $rows {
        puts "[{*}$fmtrow $nc $row][expr {$nc == $best ? "  <- least" : ""}]"
    }
    if {$best == ${-ncmin} || $best == ${-ncmax}} {
        ::nabra::fail "the least spread is at the end of the range -ncmin ${-ncmin} .. -ncmax ${-ncmax}: widen it"
    }
    lassign [dict get $rows $best] Lexact ratio sp worse
    set nc $best
    puts [format "  chosen: nc = %d, CTAT:PTAT = %.3f at 27 C (I_ctat = V(A)/R_CA over I_ptat = I(Q2)); worse spread %.2f %% (kit %.2f %%, tc %.2f %%)" \
        $nc $ratio [expr {$worse*100}] [expr {[lindex [dict get $sp kit] 0]*100}] [expr {[lindex [dict get $sp tc] 0]*100}]]
    puts "  (fewer CTAT segments tilt the kit model down with temperature, more tilt the tc model up: the least worse spread is where the two meet)"

    # ---- Lseg, rounded
    set step ${-lstep}
    set Lseg [format %.3f [expr {round($Lexact/$step)*$step}]]; set Lseg [expr {$Lseg+0.0}]
    use_corner ${-corner}
    design $Lseg $nseg $nc
    set f27 [::nabra::solve 27 kit]
    set t27 [::nabra::solve 27 tc]
    puts [format "  Lseg for %.1f nA at %s, 27 C (geometric mean of the two resistor models): %.3f um, rounded to %g um: Lseg = %s um" \
        [expr {${-target}*1e9}] ${-corner} $Lexact $step $Lseg]
    puts [format "  R_ptat(27 C) = %.4f Mohm (%d segments), R_CA = R_CB = %.4f Mohm (%d segments each); I_master(27 C) = %.2f nA (kit), %.2f nA (tc)" \
        [expr {[dict get $f27 r]/1e6}] $nseg [expr {[dict get $f27 rca]/1e6}] $nc \
        [expr {[dict get $f27 imaster]*${-ical}*1e9}] [expr {[dict get $t27 imaster]*${-ical}*1e9}]]
    puts [format "  at 27 C (kit): V(A) = %.1f mV, dVBE = %.2f mV (ideal NF kT/q ln 8 = %.2f mV at equal currents; Q1 carries %.2f nA, Q2 %.2f nA), Vos = %.2f mV; leg = I_ptat %.2f nA + I_ctat %.2f nA = %.2f nA; I_master = 2 legs (MO m=4 over M1 m=2)" \
        [expr {[dict get $f27 va]*1e3}] [expr {[dict get $f27 dvbe]*1e3}] [expr {[dict get $f27 dvbe_ideal]*1e3}] \
        [expr {[dict get $f27 i1]*1e9}] [expr {[dict get $f27 i2]*1e9}] [expr {[dict get $f27 vos]*1e3}] \
        [expr {[dict get $f27 iptat]*1e9}] [expr {[dict get $f27 ictat]*1e9}] [expr {[dict get $f27 ileg]*1e9}]]
    set spf [spreads $corners $sweep]
    design $Lseg $nseg $nc
    foreach rm {kit tc} {
        set line "  model $rm:"
        foreach T [list ${-tmin} 27 ${-tmax}] {
            append line [format "  %g C %.2f nA" $T [expr {[imaster $T $rm]*${-ical}*1e9}]]
        }
        lassign [dict get $spf $rm] s lo hi ref loat hiat
        append line [format ";  over the sweep and corners %.2f (%s) .. %.2f nA (%s), spread %.2f %%" \
            [expr {$lo*1e9}] $loat [expr {$hi*1e9}] $hiat [expr {$s*100}]]
        puts $line
    }
    set glo [expr {min([lindex [dict get $spf kit] 1],[lindex [dict get $spf tc] 1])}]
    set ghi [expr {max([lindex [dict get $spf kit] 2],[lindex [dict get $spf tc] 2])}]
    foreach {row what} {master_current "the master current row" stretch_spread "the stretch row"} {
        set mn [dict get $win $row.min]; set mx [dict get $win $row.max]
        puts [format "  %s %.0f..%.0f nA: model %.2f..%.2f nA -> %s (the model leaves out mismatch, supply and mirror errors)" \
            $what [expr {$mn*1e9}] [expr {$mx*1e9}] [expr {$glo*1e9}] [expr {$ghi*1e9}] \
            [expr {$glo >= $mn && $ghi <= $mx ? "inside" : "OUTSIDE"}]]
    }
    # resistor process corners: outside the specification's corners, reported for information
    foreach {c err} $rescorners {
        if {$err ne ""} {
            puts "  resistor corner $c: not in this kit ($err)"
            continue
        }
        use_corner $c
        design $Lseg $nseg $nc
        set cs [spreads [list $c] $sweep]
        puts [format "  resistor corner %s (rs %g ohm/sq; not a corner of the specification): kit %.2f..%.2f nA, tc %.2f..%.2f nA over %g..%g C" \
            $c [dict get $::nabra::res rs] [expr {[lindex [dict get $cs kit] 1]*1e9}] [expr {[lindex [dict get $cs kit] 2]*1e9}] \
            [expr {[lindex [dict get $cs tc] 1]*1e9}] [expr {[lindex [dict get $cs tc] 2]*1e9}] ${-tmin} ${-tmax}]
    }
    use_corner ${-corner}
    design $Lseg $nseg $nc
    if {${-ical} != 1.0} {
        puts [format "  currents above are the model's times -ical %g (a measured ngspice/model ratio)" ${-ical}]
    } else {
        puts "  not modelled: MOS mirror errors (the output at 0.9 V against the legs at V(A), V(B)) and leakage"
    }

    # ---- headroom (ss, the low supply, the low temperature)
    use_corner ss
    design $Lseg $nseg $nc
    set Tl ${-tmin}
    set hs [::nabra::solve $Tl kit]
    use_corner ${-corner}
    design $Lseg $nseg $nc
    set ileg_l [dict get $hs ileg]
    set vb_l [dict get $hs vb]
    set vsg_unit [vgs pfet 10 20 [expr {$ileg_l/2}] $Tl ss]
    set vsg_in [vgs pfet 60 3 [expr {$ileg_l/2*4.0/9}] $Tl ss]
    set v_t [expr {$vb_l+$vsg_in}]
    puts [format "Headroom at %.1f V, %g C, ss (estimates from the notes' VGS and gm/Id in weak inversion): leg %.2f nA, V(B) = %.3f V" \
        $vdd $Tl [expr {$ileg_l*1e9}] $vb_l]
    puts [format "  legs: VSD = VDD - V(B) = %.3f V over the self-cascode; OTA: V(T) = V(B) + VSG(MB, W=60 L=3 at %.1f nA) = %.3f + %.3f = %.3f V -> tail VSD = %.3f V; V(O) = VDD - VSG(leg unit W=10 L=20) = %.3f V" \
        [expr {$vdd-$vb_l}] [expr {$ileg_l/2*4.0/9*1e9}] $vb_l $vsg_in $v_t [expr {$vdd-$v_t}] [expr {$vdd-$vsg_unit}]]
    puts "  the OTA tail is the tightest node of the cell (an operating point of the schematic of commit 15bfa61 at tt, -20 C, 1.8 V gave VDD - V(T) = 0.214 V)"

    # ---- matching: first-order estimates, sensitivities from the model at the corner, 27 C, kit
    set base [dict get $f27 imaster]
    set sens {apply {{key v0 dv} {
        ::nabra::set_design $key [expr {$v0+$dv}]
        set ip [imaster 27 kit]
        ::nabra::set_design $key [expr {$v0-$dv}]
        set im [imaster 27 kit]
        ::nabra::set_design $key $v0
        return [expr {log($ip/$im)/(2*$dv)}]
    }}}
    set S_leg [{*}$sens dleg 0.0 0.01]
    set S_os [{*}$sens dvos 0.0 1e-4]
    set S_r {}
    foreach ch {ptat ca cb} {
        set rf [dict get $::nabra::design rfac]
        dict set rf $ch 1.01; ::nabra::set_design rfac $rf; set ip [imaster 27 kit]
        dict set rf $ch 0.99; ::nabra::set_design rfac $rf; set im [imaster 27 kit]
        dict set rf $ch 1.0; ::nabra::set_design rfac $rf
        dict set S_r $ch [expr {log($ip/$im)/0.02}]
    }
    set amp [dict get $::size::facts pfet amm]
    set amn [dict get $::size::facts nfet amm]
    # per-device sigma of the current (%) of an area A (um2): a 1:1 pair of area A has amm/sqrt(A)
    set dev_s {apply {{a A} { expr {$a/sqrt(2.0*$A)} }}}
    set s1 [{*}$dev_s $amp [expr {2*10*20}]]
    set sO [{*}$dev_s $amp [expr {4*10*20}]]
    set s_delta [expr {sqrt(2)*$s1}]
    set s_out [expr {hypot($sO,$s1)}]
    set e_leg [expr {abs($S_leg)*$s_delta}]
    set var_mos [expr {($S_leg*$s1)**2+(($S_leg+1)*$s1)**2+$sO**2}]
    set gmid_pair [expr {1.0/([dict get $f27 vt]*$nota)}]
    set avt [expr {$amp/100.0/[fact pfet gmid 27]}]
    set svos_pair [expr {$avt/sqrt(60*3)}]
    set s_ld [expr {$amn*sqrt((1.0/(5*6*20)+1.0/(4*6*20))/2)}]
    set svos_ld [expr {$s_ld/100/$gmid_pair}]
    set svos [expr {hypot($svos_pair,$svos_ld)}]
    set e_os [expr {abs($S_os)*$svos*100}]
    set spnp [expr {$::size::pnp_sigma_0p68/5*1e-3}]
    set e_q [expr {abs($S_os)*$spnp*100}]
    set seg_area [expr {[dict get $r w]*$Lseg}]
    set e_r 0.0; set rparts {}
    foreach {ch n} [list ptat $nseg ca $nc cb $nc] {
        set sr [expr {$::size::res_amm/sqrt($seg_area)/sqrt($n)}]
        set e [expr {abs([dict get $S_r $ch])*$sr}]
        set e_r [expr {hypot($e_r,$e)}]
        lappend rparts [format "%s %.2f %% x %.2f" $ch $sr [dict get $S_r $ch]]
    }
    set e_tot [expr {sqrt($var_mos+$e_os**2+$e_q**2+$e_r**2)}]
    puts [format "Mismatch of the master current, 1 sigma at %s, 27 C (first-order estimates: the notes' Pelgrom figures, pfet %g %%*um and nfet %g %%*um for a 1:1 mirror, about 20 %% worse at -20 C; sensitivities from the model):" \
        ${-corner} $amp $amn]
    puts [format "  legs M1/M2 (top W=10 L=20, m=2 each, 400 um2): sigma(I_M2/I_M1) = %.2f %%, d ln I_master / d(ratio) = %+.3f -> %.2f %%" \
        $s_delta $S_leg $e_leg]
    puts [format "  output MO (m=4, 800 um2) against leg M1: sigma(I_MO/I_M1) = %.2f %% -> %.2f %% (1:1 into I_master)" $s_out $s_out]
    puts [format "  OTA offset: pair MA/MB W=60 L=3 %.2f mV (A_VT = %.1f mV*um from the pfet figure at gm/Id %.1f /V), loads MC/MD (m=5/m=4 of W=6 L=20) %.2f %% -> %.2f mV at the input (gm/Id of the pair %.1f /V); together %.2f mV, d ln I_master / dVos = %+.1f /V -> %.2f %%" \
        [expr {$svos_pair*1e3}] [expr {$avt*1e3}] [fact pfet gmid 27] $s_ld [expr {$svos_ld*1e3}] $gmid_pair [expr {$svos*1e3}] $S_os $e_os]
    puts [format "  pnp pair: sigma(dVBE) about %.2f mV (the notes' 0p68 pair, %.2f mV, over 5 for 25x the area) -> %.2f %%; resistor chains (body %g %%*um, one segment %.1f um2): %s -> %.2f %%" \
        [expr {$spnp*1e3}] $::size::pnp_sigma_0p68 $e_q $::size::res_amm $seg_area [join $rparts {, }] $e_r]
    puts [format "  total %.2f %% (M1 enters both the leg ratio and the output copy: counted once, with its sign) against the 3 %% design target of the master current's 1 sigma from mismatch -> %s" \
        $e_tot [expr {$e_tot <= 3.0 ? "meets it (estimate; the Monte Carlo bench decides)" : "does NOT meet it (estimate)"}]]

    # ---- the distribution tree: each cascoded unit sized for the mismatch row (see the comment
    # above ::size::tree_design for the formulas)
    set t_unit [spec_value $corn item mismatch_current unit ${-corners}]
    if {![dict exists {nA 1e-9 uA 1e-6 pA 1e-12 A 1.0} $t_unit]} { ::nabra::fail "${-corners}: unit '$t_unit' of mismatch_current is not nA, uA, pA or A" }
    set t_iu [expr {$i_mm*[dict get {nA 1e-9 uA 1e-6 pA 1e-12 A 1.0} $t_unit]}]
    set t_ou $::size::out_unit
    set t_iou [expr {${-target}/[dict get $t_ou units]}]
    set t_q [expr {$t_iu/$t_iou}]
    set t_row [dict get $win mismatch_20n.max]
    set t_srow [dict get $win stretch_mismatch.max]
    set t_M ${-tree_margin}
    set td [tree_design [expr {double($t_row)/$t_M}] $t_q ${-wstep}]
    set tp [dict get $td p]; set tn [dict get $td n]
    set t_ap [dict get $td ap]; set t_an [dict get $td an]
    puts [format "Distribution tree (the mismatch row: each %g nA output's rms deviation, over the samples, from the mean of the eight outputs of a sample, 1 sigma):" [expr {$t_iu*1e9}]]
    puts [format "  target: the specification's %g %% over a margin of %g = %.3f %% for each output; unit budget %.3f %% (equal unit sigmas give both figures sqrt(18/16) x the unit's)" \
        $t_row $t_M [dict get $td st] [dict get $td su]]
    puts [format "  coefficients: two self-cascoded copies differ by %g %%*um (pfet) and %g %%*um (nfet) over sqrt(gate area of one copy's long devices) (the team's notes, Monte Carlo tt_mm, 27 C): one device %.2f and %.2f %%*um" \
        [dict get $::size::copy_amm pfet] [dict get $::size::copy_amm nfet] $t_ap $t_an]
    # the ideal weak-inversion stack's k, for comparison with the measured one
    set t_sunit [expr {1.0/([dict get $t_ou L]/double([dict get $t_ou W]) + [dict get $t_ou Lc]/double([dict get $t_ou Wc]))}]
    set t_nsp [dict get $tp ns]; set t_L [dict get $tp L]
    set w_ideal [expr {$t_nsp*$t_L/(1.0/($t_q*$t_sunit) - 1.0/[dict get $tp Wc])}]
    set k_ideal [expr {$w_ideal/($t_nsp*$t_q*[dict get $t_ou W]*$t_L/[dict get $t_ou L])}]
    set t_line ""
    foreach prow [dict get $td prows] {
        lassign $prow t_ns t_wex t_ar
        append t_line [format "; %d in series: W %.3f, %.0f um2" $t_ns $t_wex $t_ar]
    }
    puts [format "  source unit (pfet, %g nA on the gate line O: %.3f of the %g nA output unit W %g / L %g under W %g / L %g): long devices' gate area at least (%.2f/%.3f)^2 = %.0f um2%s" \
        [expr {$t_iu*1e9}] $t_q [expr {$t_iou*1e9}] [dict get $t_ou W] [dict get $t_ou L] [dict get $t_ou Wc] [dict get $t_ou Lc] $t_ap [dict get $td su] [dict get $td amin_p] $t_line]
    puts [format "    W = %d x %.3f x %g x k at L %g, k = %.4f measured in ngspice (the ideal weak-inversion stack, 1/I ~ sum L/W with equal thresholds, gives %.3f: the kit's model departs from it), W = %.3f -> %g (nearest %g um); %d x W %g / L %g = %.0f um2" \
        $t_nsp $t_q [dict get $t_ou W] $t_L $::size::tree_k $k_ideal [dict get $td wexact] [dict get $tp W] ${-wstep} $t_nsp [dict get $tp W] $t_L [dict get $tp area]]
    puts [format "    cascode: W/L of the long devices %g/%g x %g = %.2f -> W %g / L %g (whole %g um), m = %.1f: the long devices kT/q ln(1+m) = %.2f kT/q = %.0f mV into saturation at 27 C in the weak-inversion model" \
        [dict get $tp W] [expr {$t_nsp*$t_L}] $::size::casc_min [expr {$::size::casc_min*[dict get $tp W]/($t_nsp*$t_L)}] [dict get $tp Wc] [dict get $tp Lc] $::size::casc_unit \
        [dict get $tp m] [expr {log(1+[dict get $tp m])}] [expr {log(1+[dict get $tp m])*$::nabra::K_BOLTZ*300.15/$::nabra::Q_E*1e3}]]
    set t_line ""
    foreach nrow [dict get $td nrows] {
        lassign $nrow t_ns t_W t_Wc t_tot
        append t_line [format "; %d x W %g / L %g under W %g: %.0f um2" $t_ns $t_W $t_L $t_Wc $t_tot]
    }
    puts [format "  sink unit (nfet, %g nA; W/L free in weak inversion, the sinks copy the diode 1:2): the source unit's sigma, gate area %.0f x (%.2f/%.2f)^2 = %.0f um2 (budget alone %.0f), W rounded up to %g um; the count of least total gate area%s" \
        [expr {$t_iu*1e9}] [dict get $tp area] $t_an $t_ap [dict get $td amin_n] [expr {($t_an/[dict get $td su])**2}] ${-wstep} $t_line]
    puts [format "    -> %d x W %g / L %g under W %g / L %g, m = %.1f (%.2f kT/q)" \
        [dict get $tn ns] [dict get $tn W] [dict get $tn L] [dict get $tn Wc] [dict get $tn Lc] [dict get $tn m] [expr {log(1+[dict get $tn m])}]]
    puts [format "  unit sigma: source %.3f %%, sink %.3f %%; feed (2 source units) %.3f %%, diode (2 sink units) %.3f %%" \
        [dict get $tp sigma] [dict get $tn sigma] [expr {[dict get $tp sigma]/sqrt(2)}] [expr {[dict get $tn sigma]/sqrt(2)}]]
    puts [format "Tree prediction (tt, 27 C, 1 sigma, rms deviation from the mean of the eight): source %.3f %%, sink %.3f %%; target %.3f %% (the specification's %g %% over a margin of %g)" \
        [dict get $td fsrc] [dict get $td fsnk] [dict get $td st] $t_row $t_M]
    # at -20 C: mismatch in weak inversion scales with gm/Id
    set t_cp [expr {[fact pfet gmid -20]/[fact pfet gmid 27]}]
    set t_cn [expr {[fact nfet gmid -20]/[fact nfet gmid 27]}]
    lassign [tree_figures [expr {$t_cp*[dict get $tp sigma]}] [expr {$t_cn*[dict get $tn sigma]}]] fs20 fk20
    puts [format "  at -20 C about source %.2f %%, sink %.2f %% (mismatch in weak inversion scales with gm/Id: the notes' %g/%g pfet, %g/%g nfet): a margin of %.1f to the specification's %g %%" \
        $fs20 $fk20 [fact pfet gmid -20] [fact pfet gmid 27] [fact nfet gmid -20] [fact nfet gmid 27] [expr {$t_row/max($fs20,$fk20)}] $t_row]
    set tratio [expr {[dict get $tp W]/[dict get $td wexact]}]
    puts [format "Tree current: source unit / (master / %d) = %.4f (W %g against the exact %.3f, the current goes as W); the feed is 2 source units into the diode's 2 sink units, each sink copies one" \
        [expr {round(${-target}/$t_iu)}] $tratio [dict get $tp W] [dict get $td wexact]]
    # the stretch row: the same rule at its limit
    set ts [tree_design [expr {double($t_srow)/$t_M}] $t_q ${-wstep}]
    set t_ga [tree_area $td]; set t_gas [tree_area $ts]
    puts [format "Stretch row (the specification's %g %%): with the same margin (%.3f %% per output) the source unit becomes %d x W %g / L %g under W %g (%.0f um2, today %.0f) and the sink unit %d x W %g / L %g under W %g (%.0f um2, today %.0f): the tree's gate area %.4f mm2 against %.4f mm2 (x %.1f; the pair's k taken for any count of 2 or more in series, an estimate beyond 2)" \
        $t_srow [dict get $ts st] [dict get $ts p ns] [dict get $ts p W] [dict get $ts p L] [dict get $ts p Wc] [dict get $ts p area] [dict get $tp area] \
        [dict get $ts n ns] [dict get $ts n W] [dict get $ts n L] [dict get $ts n Wc] [dict get $ts n area] [dict get $tn area] [expr {$t_gas*1e-6}] [expr {$t_ga*1e-6}] [expr {$t_gas/$t_ga}]]
    puts [format "  without a margin the stretch row's %g %% is the target above: predicted %.2f %% at 27 C and about %.2f %% at -20 C" \
        $t_srow [expr {max([dict get $td fsrc],[dict get $td fsnk])}] [expr {max($fs20,$fk20)}]]

    # ---- every device of the cell
    set devs {}
    set pf sky130_fd_pr__pfet_g5v0d10v5
    set nf sky130_fd_pr__nfet_g5v0d10v5
    set pnp sky130_fd_pr__pnp_05v5_W3p40L3p40
    set rx [dict get $r fixed]
    set mim sky130_fd_pr__cap_mim_m3_1
    set ileg [dict get $f27 ileg]
    set Lf [format %g $Lseg]
    lappend devs [list XM1T $pf {W 10 L 20 nf 1 m 2} [format "leg A (to Q1 and R_CA): 2 units of W/L 10/20 in weak inversion at %.1f nA each; 400 um2 for the leg ratio (%.2f %% of I_master)" [expr {$ileg/2*1e9}] $e_leg]]
    lappend devs [list XM1C $pf {W 4 L 1 nf 1 m 2} "leg A cascode (self-cascode under the L=20 top): output conductance; L=1, not in \[2, 4) um (the ss pfet model's substrate-current artefact)"]
    lappend devs [list XM2T $pf {W 10 L 20 nf 1 m 2} "leg B (to R_ptat, Q2 and R_CB): matched to leg A"]
    lappend devs [list XM2C $pf {W 4 L 1 nf 1 m 2} "leg B cascode, as leg A's"]
    lappend devs [list XMTT $pf {W 10 L 20 nf 1 m 1} [format "OTA tail: one unit, half a leg (%.1f nA at 27 C)" [expr {$ileg/2*1e9}]]]
    lappend devs [list XMTC $pf {W 4 L 1 nf 1 m 1} "OTA tail cascode"]
    lappend devs [list XMDT $pf {W 10 L 20 nf 1 m 4} "diode leg that sets the gate line O (the current of ME): 4 units, two legs of current (its gm sets the pole on O, which the tree loads)"]
    lappend devs [list XMDC $pf {W 4 L 1 nf 1 m 4} "diode leg cascode, diode-connected with the top on O"]
    lappend devs [list XMOT $pf {W 10 L 20 nf 1 m 4} [format "master output: 4 units = 2 legs, I_master = %.2f nA at 27 C; sigma against leg A %.2f %%" [expr {[dict get $f27 imaster]*${-ical}*1e9}] $s_out]]
    lappend devs [list XMOC $pf {W 4 L 1 nf 1 m 4} "output cascode, 4 units; IOUT held at 0.9 V by the bench"]
    lappend devs [list XQ1 $pnp {m 1} [format "unit emitter of the 1:8 pair on A; 3p40 layout: about 5x less VBE mismatch than 0p68; V(A) = %.1f mV at 27 C is the CTAT voltage" [expr {[dict get $f27 va]*1e3}]]]
    lappend devs [list XQ2 $pnp {m 8} [format "8 units on C: dVBE = %.2f mV at 27 C (the kit's Gummel-Poon model, Q1 and Q2 at their own currents)" [expr {[dict get $f27 dvbe]*1e3}]]]
    for {set k 1} {$k <= $nseg} {incr k} {
        lappend devs [list XR$k $rx [list L $Lf m 1 role ptat] \
            [format "segment %d of %d of R_ptat (B to C) = %.4f Mohm: I_ptat = (dVBE + Vos)/R_ptat = %.2f nA at 27 C" $k $nseg [expr {[dict get $f27 r]/1e6}] [expr {[dict get $f27 iptat]*1e9}]]]
    }
    foreach {chain side node} {A ctat_a A B ctat_b B} {
        for {set k 1} {$k <= $nc} {incr k} {
            lappend devs [list XR$chain$k $rx [list L $Lf m 1 role $side] \
                [format "segment %d of %d of R_C%s (%s to VSS) = %.4f Mohm: CTAT:PTAT %.3f, the least worse spread" $k $nc $chain $node [expr {[dict get $f27 rca]/1e6}] $ratio]]
        }
    }
    lappend devs [list XMA $pf {W 60 L 3 nf 1 m 1} [format "OTA input on A: 180 um2 for %.2f mV offset (Vth); weak inversion (gm/Id %.1f /V); body on T (own n-well), VSD about 0.7 V, clear of the L in \[2, 4) artefact seen at 2.3 V and more" [expr {$svos_pair*1e3}] $gmid_pair]]
    lappend devs [list XMB $pf {W 60 L 3 nf 1 m 1} "OTA input on B: matched to MA"]
    lappend devs [list XMC $nf {W 6 L 20 nf 1 m 5} [format "OTA load diode, 5 units: with MD's 4 the designed offset Vos = n kT/q ln(5/4) = %.2f mV at 27 C" [expr {[dict get $f27 vos]*1e3}]]]
    lappend devs [list XMD $nf {W 6 L 20 nf 1 m 4} [format "OTA load mirror, 4 units (5:4); 600/480 um2: %.2f %% -> %.2f mV at the input" $s_ld [expr {$svos_ld*1e3}]]]
    lappend devs [list XME $nf {W 10 L 1 nf 1 m 1} "gain stage from E into the diode leg (two legs of current); drives the gate line O through MDT/MDC"]
    set cef [expr {7*30*30*$::size::mim_ff_per_um2/1000.0}]
    for {set k 1} {$k <= 7} {incr k} {
        lappend devs [list XCE$k $mim {W 30 L 30 m 1} [format "compensation, unit %d of 7 (30x30 MiM, at most the kit's 30 um a side; the layout draws one per card): together about %.1f pF from E to VSS, the dominant pole (O has no capacitor to ground, so the gate line follows the rail)" $k $cef]]
    }
    set ims2 [expr {$ileg/2*(2.0/20)/(10.0/20)}]
    set cxf [expr {20*20*$::size::mim_ff_per_um2}]
    lappend devs [list XMS2 $pf {W 2 L 20 nf 1 m 1} [format "start-up: a copy of the core current (W/L 1/5 of a leg unit, about %.1f nA) charges CX, about %.0f us per volt, which turns MS1 off; in a dip of the rail the junction of its drain in the VDD n-well pulls X down (re-arms)" [expr {$ims2*1e9}] [expr {$cxf*1e-15/$ims2*1e6}]]]
    lappend devs [list XMS1 $pf {W 0.42 L 20 nf 1 m 1} "start-up injector into E while X is low: minimum W, L=20, weak against the loop; no static current once CX is charged"]
    lappend devs [list XCX $mim {W 20 L 20 m 1} [format "start-up timing capacitor, about %.0f fF" $cxf]]
    # the distribution tree (derived above); role: the unit a device belongs to
    foreach {v p key} {Wp tp W Wcp tp Wc Wn tn W Wcn tn Wc} { set $v [format %g [dict get [set $p] $key]] }
    set t_L [format %g $t_L]
    if {[dict get $tp ns] != 2 || [dict get $tn ns] != 2} {
        ::nabra::fail "the derivation gives [dict get $tp ns] (source) and [dict get $tn ns] (sink) long devices in series; the schematic's units have 2 (A, B): redraw the units"
    }
    set why_p [format "%.3f %% alone" [dict get $tp sigma]]
    for {set k 1} {$k <= 4} {incr k} {
        lappend devs [list XMP${k}A $pf [list W $Wp L $t_L nf 1 m 1 role src$k] [format "source %d (ISRC%d, %g nA): upper long device (from VDD) of the pair, gate on O; the pair's W from the current ratio (k %.4f), its area from the mismatch target: unit %s, output figure %.2f %%" $k $k [expr {$t_iu*1e9}] $::size::tree_k $why_p [dict get $td fsrc]]]
        lappend devs [list XMP${k}B $pf [list W $Wp L $t_L nf 1 m 1 role src$k] [format "source %d: lower long device of the pair" $k]]
        lappend devs [list XMP${k}C $pf [list W $Wcp L 1 nf 1 m 1 role src$k] [format "source %d: cascode (drain on ISRC%d), m = %.1f" $k $k [dict get $tp m]]]
    }
    lappend devs [list XMFA $pf [list W $Wp L $t_L nf 1 m 2 role feed] [format "feed: 2 source units (%g nA) into the NMOS diode G; upper long devices" [expr {2*$t_iu*1e9}]]]
    lappend devs [list XMFB $pf [list W $Wp L $t_L nf 1 m 2 role feed] "feed: lower long devices"]
    lappend devs [list XMFC $pf [list W $Wcp L 1 nf 1 m 2 role feed] "feed: cascodes (drain on G)"]
    lappend devs [list XMGC $nf [list W $Wcn L 1 nf 1 m 2 role diode] [format "NMOS diode: 2 sink units (gate and drain on G), cascodes, m = %.1f" [dict get $tn m]]]
    lappend devs [list XMGB $nf [list W $Wn L $t_L nf 1 m 2 role diode] [format "NMOS diode: upper long devices; W for the source unit's sigma (%.3f %%)" [dict get $tn sigma]]]
    lappend devs [list XMGA $nf [list W $Wn L $t_L nf 1 m 2 role diode] "NMOS diode: lower long devices (to VSS)"]
    for {set k 1} {$k <= 4} {incr k} {
        lappend devs [list XMK${k}C $nf [list W $Wcn L 1 nf 1 m 1 role snk$k] [format "sink %d (ISNK%d, %g nA): cascode, gate on G; output figure %.2f %%" $k $k [expr {$t_iu*1e9}] [dict get $td fsnk]]]
        lappend devs [list XMK${k}B $nf [list W $Wn L $t_L nf 1 m 1 role snk$k] [format "sink %d: upper long device" $k]]
        lappend devs [list XMK${k}A $nf [list W $Wn L $t_L nf 1 m 1 role snk$k] [format "sink %d: lower long device (to VSS)" $k]]
    }

    puts "Device sizes (every instance of nabra_ptat; the core's MOS, MiM and pnp sizes are fixed design choices with their reasons; the resistor length and count and the tree's MOS are derived above):"
    foreach d $devs {
        lassign $d inst model params why
        set ps {}
        foreach {p v} $params { if {$p ne "role"} { lappend ps "$p=$v" } }
        puts [format "  %-5s %-34s %-22s %s" $inst $model [join $ps " "] $why]
    }

    # ---- sizes file
    set out ${-out}
    file mkdir [file dirname $out]
    set tmp $out.tmp
    set fh [open $tmp w]
    puts $fh "# nabra_ptat sizes from sizing/size.tcl (kit [dict get $info kit], corner ${-corner}); instance model param value; role: the resistor chain of a segment"
    foreach d $devs {
        lassign $d inst model params
        foreach {p v} $params { puts $fh [join [list $inst $model $p $v] \t] }
    }
    close $fh
    file rename -force $tmp $out
    puts "Wrote $out"
}

# run as a script (sourced, e.g. by a test in its own interpreter, it only defines the procs)
if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {::size::main $::argv} msg]} {
        puts stderr "size.tcl: error: $msg"
        exit 1
    }
}

# sizing/size.tcl -- sizing of the nabra_ptat cell from the kit's own model parameters.
#
#   tclsh sizing/size.tcl ?-kit sky130A? ?-pdk_root DIR? ?-corner tt? ?-out FILE?
#                         ?-spec spec/specification.tsv? ?-corners spec/corners.tsv?
#                         ?-imin A? ?-imax A? ?-tmin C? ?-tmax C? ?-lstep 0.05? ?-nseg 4? ?-ical 1.0?
#
# Reads res_xhigh_po and pnp_05v5_W3p40L3p40 parameters from the kit (sizing/model.tcl),
# centres the master current in the specification's window (row master_current of
# spec/specification.tsv, 65..135 nA, over the temperatures of spec/corners.tsv, -20..85 C)
# for both resistor models (`kit`: as ngspice runs the kit, `tc`: the kit's declared tc1/tc2),
# derives R_ptat and the length of its 4 segments, and prints every device of the cell with a
# reason. Writes `instance model param value` lines (tab-separated) to FILE
# (default build/sizing/sizes.tsv under the repository). Exit status 1 on any error.
# -ical scales the model's current before centring (e.g. the ngspice/model ratio of
# build/sizing/compare.tsv, for effects the model leaves out); default 1 (pure model).
#
# MOS figures (VGS, gm/Id, mismatch coefficients) are the measured ones in the team's notes
# (sky130-device-facts.md), not read from the kit: they are first-order estimates for the
# headroom and matching lines, which report and do not change the fixed MOS sizes.

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval ::size {
    variable ical 1.0
    variable root [file normalize [file join $::here ..]]
    # device facts (tt, W=2 L=4, |VDS| = 1 V, 20 nA): |VGS| and gm/Id at -20 / 27 / 85 C
    variable facts {
        pfet {vgs {-20 1.049 27 0.966 85 0.862} gmid {-20 20.9 27 18.3 85 15.8} ss 0.039 ff -0.039 amm 31.5}
        nfet {vgs {-20 0.799 27 0.723 85 0.628} gmid {-20 21.5 27 18.1 85 15.2} ss 0.024 ff -0.024 amm 21.5}
    }
    variable mim_ff_per_um2 2.0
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

# sigma (%) of the current ratio of a 1:1 pair of W x L devices (notes' coefficient)
proc ::size::sigma_pair {dev W L} {
    return [expr {[dict get $::size::facts $dev amm]/sqrt($W*$L)}]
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
    return "usage: tclsh sizing/size.tcl ?-kit sky130A? ?-pdk_root DIR? ?-corner tt? ?-out FILE? ?-spec FILE? ?-corners FILE? ?-imin A? ?-imax A? ?-tmin C? ?-tmax C? ?-lstep um? ?-nseg N? ?-ical factor?"
}

# window check of both resistor models over tmin..tmax for the current design:
# returns {low_ratio high_ratio detail} with low_ratio = min(I)/imin, high_ratio = imax/max(I)
proc ::size::window {imin imax tmin tmax} {
    set lo Inf; set hi -Inf; set detail {}
    set temps {}
    for {set T $tmin} {$T < $tmax} {set T [expr {$T+5}]} { lappend temps $T }
    lappend temps $tmax
    foreach rm {kit tc} {
        foreach T $temps {
            set i [expr {[imaster $T $rm]*$::size::ical}]
            if {$i < $lo} { set lo $i; dict set detail low [list $rm $T $i] }
            if {$i > $hi} { set hi $i; dict set detail high [list $rm $T $i] }
        }
    }
    return [list [expr {$lo/$imin}] [expr {$imax/$hi}] $detail]
}

proc ::size::main {argv} {
    variable root
    set opt [dict create -kit sky130A -pdk_root "" -corner tt -out [file join $root build sizing sizes.tsv] \
        -spec [file join $root spec specification.tsv] -corners [file join $root spec corners.tsv] \
        -imin "" -imax "" -tmin "" -tmax "" -lstep 0.05 -nseg 4 -ical 1.0]
    if {[llength $argv] % 2} { ::nabra::fail [usage] }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { ::nabra::fail "unknown option '$k'; [usage]" }
        dict set opt $k $v
    }
    dict with opt {}
    # the window and the temperatures from the project's specification, unless given
    set spec [read_tsv ${-spec}]
    set corn [read_tsv ${-corners}]
    set unit [spec_value $spec id master_current unit ${-spec}]
    set scale [dict get {nA 1e-9 uA 1e-6 pA 1e-12 A 1.0} $unit]
    if {${-imin} eq ""} { set -imin [expr {[spec_value $spec id master_current min ${-spec}]*$scale}] }
    if {${-imax} eq ""} { set -imax [expr {[spec_value $spec id master_current max ${-spec}]*$scale}] }
    set temps [spec_value $corn item temperature values ${-corners}]
    if {${-tmin} eq ""} { set -tmin [tcl::mathfunc::min {*}$temps] }
    if {${-tmax} eq ""} { set -tmax [tcl::mathfunc::max {*}$temps] }
    set vdd [spec_value $corn item supply_min values ${-corners}]
    set i_mm [expr {[spec_value $corn item mismatch_current values ${-corners}]*1e-9}]
    set mm_max [spec_value $spec id mismatch_20n max ${-spec}]
    foreach {n v} [list supply_min $vdd mismatch_20n $mm_max] {
        if {![string is double -strict $v]} { ::nabra::fail "specification value $n is not a number: '$v'" }
    }
    foreach {n v} [list -imin ${-imin} -imax ${-imax} -tmin ${-tmin} -tmax ${-tmax} -lstep ${-lstep} -nseg ${-nseg}] {
        if {![string is double -strict $v]} { ::nabra::fail "option $n needs a number, got '$v'" }
    }
    if {${-imin} <= 0 || ${-imax} <= ${-imin}} { ::nabra::fail "need 0 < imin < imax" }
    set nseg [expr {int(${-nseg})}]
    if {![string is double -strict ${-ical}] || ${-ical} <= 0.5 || ${-ical} >= 2} { ::nabra::fail "-ical needs a factor between 0.5 and 2, got '${-ical}'" }
    set ::size::ical ${-ical}

    # ---- the requested corner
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

    # ---- centre: equal relative margin at both ends under the worse model
    # low_ratio falls and high_ratio rises with the segment length: bisection on L
    set lo 20.0; set hi 400.0
    for {set it 0} {$it < 60} {incr it} {
        set L [expr {($lo+$hi)/2}]
        ::nabra::set_design lsegs [lrepeat $nseg $L]
        lassign [window ${-imin} ${-imax} ${-tmin} ${-tmax}] lr hr
        if {$lr > $hr} { set lo $L } else { set hi $L }
        if {$hi-$lo < 1e-6} break
    }
    set Lexact [expr {($lo+$hi)/2}]
    ::nabra::set_design lsegs [lrepeat $nseg $Lexact]
    lassign [window ${-imin} ${-imax} ${-tmin} ${-tmax}] lr hr
    set s27 [::nabra::solve 27 kit]
    set t27 [::nabra::solve 27 tc]
    set target [expr {[dict get $s27 imaster]*${-ical}}]
    set rptat27 [dict get $s27 r]
    set step ${-lstep}
    set Lseg [expr {round($Lexact/$step)*$step}]
    set Lseg [format %.3f $Lseg]; set Lseg [expr {$Lseg+0.0}]

    puts "Derivation:"
    puts [format "  ideal dVBE(27 C) = NF*kT/q*ln 8 = %.3f mV; with the kit's Gummel-Poon terms (reverse Early VAR, base current) %.3f mV (x%.4f)" \
        [expr {[dict get $s27 dvbe_ideal]*1e3}] [expr {[dict get $s27 dvbe]*1e3}] [expr {[dict get $s27 dvbe]/[dict get $s27 dvbe_ideal]}]]
    puts [format "  window %.0f..%.0f nA over %g..%g C, both resistor models: centred for equal ratio margin min(I)/%.0f nA = %.0f nA/max(I)" \
        [expr {${-imin}*1e9}] [expr {${-imax}*1e9}] ${-tmin} ${-tmax} [expr {${-imin}*1e9}] [expr {${-imax}*1e9}]]
    puts [format "  target master current at %s, 27 C: %.2f nA (kit model; tc model %.2f nA), ratio margin %.2f %% at both ends" \
        ${-corner} [expr {$target*1e9}] [expr {[dict get $t27 imaster]*${-ical}*1e9}] [expr {($lr-1)*100}]]
    puts [format "  unit current I_u = %.3f nA -> R_ptat = dVBE/I_u = %.4f Mohm (27 C) in %d segments of %.3f um (exact)" \
        [expr {[dict get $s27 iu]*1e9}] [expr {$rptat27/1e6}] $nseg $Lexact]

    # ---- final design with the rounded length
    ::nabra::set_design lsegs [lrepeat $nseg $Lseg]
    lassign [window ${-imin} ${-imax} ${-tmin} ${-tmax}] lr hr det
    set f27 [::nabra::solve 27 kit]
    puts [format "  segment length rounded to %g um: L = %s um, R_ptat(27 C) = %.4f Mohm, I_master(27 C) = %.2f nA" \
        $step $Lseg [expr {[dict get $f27 r]/1e6}] [expr {[dict get $f27 imaster]*${-ical}*1e9}]]
    foreach rm {kit tc} {
        set line "  model $rm:"
        foreach T [list ${-tmin} 27 ${-tmax}] {
            append line [format "  %g C %.2f nA" $T [expr {[imaster $T $rm]*${-ical}*1e9}]]
        }
        puts $line
    }
    lassign [dict get $det low] lrm lT li
    lassign [dict get $det high] hrm hT hi_
    puts [format "  window: lowest %.2f nA (%s, %g C): %.2f nA/%.0f nA = %.4f; highest %.2f nA (%s, %g C): %.0f nA/%.2f nA = %.4f" \
        [expr {$li*1e9}] $lrm $lT [expr {$li*1e9}] [expr {${-imin}*1e9}] [expr {$li/${-imin}}] \
        [expr {$hi_*1e9}] $hrm $hT [expr {${-imax}*1e9}] [expr {$hi_*1e9}] [expr {${-imax}/$hi_}]]
    if {$lr < 1 || $hr < 1} { puts "  WARNING: the window is not met at corner ${-corner}" }
    # resistor process corners: outside the specification's corners (tt ff ss keep the
    # resistor nominal), reported for information
    foreach c {ll hh} {
        if {[catch {::nabra::kit_open -kit ${-kit} -pdk_root ${-pdk_root} -corner $c} err]} {
            if {![string match "*is not a section*" $err]} { ::nabra::fail $err }
            puts "  resistor corner $c: not in this kit ($err)"
            continue
        }
        ::nabra::set_design lsegs [lrepeat $nseg $Lseg]
        lassign [window ${-imin} ${-imax} ${-tmin} ${-tmax}] clr chr cdet
        puts [format "  resistor corner %s (rs %g ohm/sq; not a corner of the specification): I_master %.2f..%.2f nA over %g..%g C -> %s" \
            $c [dict get $::nabra::res rs] [expr {[lindex [dict get $cdet low] 2]*$::size::ical*1e9}] \
            [expr {[lindex [dict get $cdet high] 2]*$::size::ical*1e9}] ${-tmin} ${-tmax} \
            [expr {$clr >= 1 && $chr >= 1 ? "inside the window" : "OUTSIDE the window"}]]
    }
    # headroom figures: ss corner (VBE at the low supply and the low temperature)
    ::nabra::kit_open -kit ${-kit} -pdk_root ${-pdk_root} -corner ss
    ::nabra::set_design lsegs [lrepeat $nseg $Lseg]
    set hss [dict create]
    foreach rm {kit tc} { dict set hss $rm [::nabra::solve ${-tmin} $rm] }
    ::nabra::kit_open -kit ${-kit} -pdk_root ${-pdk_root} -corner ${-corner}
    ::nabra::set_design lsegs [lrepeat $nseg $Lseg]
    if {${-ical} != 1.0} {
        puts [format "  currents above are the model's times -ical %g (a measured ngspice/model ratio)" ${-ical}]
    } else {
        puts "  not modelled: MOS mirror errors and the OTA's systematic offset (the provisional circuit in ngspice came out about 0.7 % below this model; -ical 0.993 centres on that)"
    }

    # ---- headroom and matching figures
    set Iu [dict get $f27 iu]
    set Tl ${-tmin}
    set iu_l [expr {max([dict get $hss kit iu],[dict get $hss tc iu])}]
    set vbe_l [expr {max([dict get $hss kit vbe1],[dict get $hss tc vbe1])}]
    # composite self-cascode (W=4, L=10+1) at the unit current
    set vsg_leg [vgs pfet 4 11 $iu_l $Tl ss]
    set vsg_in  [vgs pfet 20 1 [expr {$iu_l/2}] $Tl ss]
    set vgs_ld  [vgs nfet 4 4 [expr {$iu_l/2}] $Tl ss]
    set vgs_me  [vgs nfet 4 4 $iu_l $Tl ss]
    set vt_l [expr {$::nabra::K_BOLTZ*($Tl+$::nabra::T0)/$::nabra::Q_E}]
    set vsat [expr {4*$vt_l}]
    set v_t [expr {$vbe_l+$vsg_in}]
    set hd_leg [expr {$vdd-$vbe_l}]
    set hd_tail [expr {$vdd-$v_t}]
    set hd_in [expr {$v_t-$vgs_ld}]
    set v_o [expr {$vdd-$vsg_leg}]
    puts [format "Headroom at %.1f V, %g C, ss (estimates from the notes' VGS and gm/Id in weak inversion): VBE(Q1) = %.3f V at I_u = %.2f nA; VDS,sat ~ 4kT/q = %.0f mV" \
        $vdd $Tl $vbe_l [expr {$iu_l*1e9}] [expr {$vsat*1e3}]]
    puts [format "  legs: VSD = VDD - VBE = %.3f V; OTA: V(T) = VBE + VSG(input W=20 L=1) = %.3f + %.3f = %.3f V -> tail VSD = %.3f V; input VSD = %.3f V; V(O) = VDD - VSG(leg) = %.3f V" \
        $hd_leg $vbe_l $vsg_in $v_t $hd_tail $hd_in $v_o]
    puts "  NOTE: the scaling from the notes' L=4 data is optimistic for the L=1 input pair (short channel): a development ngspice run of the provisional cell at ss, -20 C, 1.8 V gave V(T) = 1.63 V, tail VSD 0.17 V, V(O) = 0.67 V; the OTA tail is the tightest node of the cell"
    if {$hd_tail < 2*$vsat} {
        puts [format "  NOTE: the OTA tail has only %.0f mV (< 2 x %.0f mV) at %g V, %g C, ss: the tightest point of the cell" [expr {$hd_tail*1e3}] [expr {$vsat*1e3}] $vdd $Tl]
    }

    # matching (sigma at 20 nA, 27 C, tt, from the notes' coefficients; about 20 % worse at -20 C)
    set dv [dict get $f27 dvbe]
    set gmid_p [fact pfet gmid 27]
    set s_leg [sigma_pair pfet 4 11]
    set s_top [sigma_pair pfet 4 10]
    set s_out [expr {$s_leg*sqrt((1.0+1.0/4)/2)}]
    set s_in [sigma_pair pfet 20 1]
    set s_ld [sigma_pair nfet 4 4]
    set vos_in [expr {$s_in/100/$gmid_p}]
    set vos_ld [expr {$s_ld/100/$gmid_p}]
    set lnN [expr {[dict get $s27 nf]*log(8)}]
    set e_leg [expr {$s_leg/$lnN}]
    set e_os [expr {hypot($vos_in,$vos_ld)/$dv*100}]
    # pnp: the notes' 0p68 pair gave sigma(dVBE) 0.8 %; the 3p40 unit has 25x the area -> /5
    set e_q 0.16
    set meets [list apply {{s lim} { expr {$s <= $lim ? [format "meets %g %%" $lim] : [format "does NOT meet %g %%" $lim]} }}]
    set e_tot [expr {sqrt($e_leg**2+$s_out**2+$e_os**2+$e_q**2)}]
    set wl_need [expr {([dict get $::size::facts pfet amm]/$mm_max)**2}]
    puts [format "Matching (1 sigma at %g nA, 27 C; pfet %g %%*um/sqrt(WL), nfet %g %%*um/sqrt(WL) from the notes, about 20 %% worse at -20 C; specification %g %%):" \
        [expr {$i_mm*1e9}] [dict get $::size::facts pfet amm] [dict get $::size::facts nfet amm] $mm_max]
    puts [format "  leg pair XM1/XM2 (self-cascode W=4, L=10+1): sigma(I_A/I_B) = %.2f %% (top device alone %.2f %%) -> %s (needs W*L >= %.0f um2, now 44); shifts dVBE by kT/q*ratio: %.2f %% of I_master" \
        $s_leg $s_top [{*}$meets $s_leg $mm_max] $wl_need $e_leg]
    puts [format "  output copy XMO (4 units) against a unit leg: sigma = %.2f %% -> %s (needs unit W*L >= %.0f um2, now 44)" \
        $s_out [{*}$meets $s_out $mm_max] [expr {$wl_need*(1.25/2)}]]
    puts [format "  OTA input pair XMA/XMB W=20 L=1: sigma(I) = %.2f %% -> offset %.2f mV; load XMC/XMD W=4 L=4: %.2f %% -> %.2f mV at the input; together %.1f %% of dVBE = of I_master" \
        $s_in [expr {$vos_in*1e3}] $s_ld [expr {$vos_ld*1e3}] $e_os]
    puts [format "  estimated 1 sigma of I_master from mismatch: %.1f %% (legs %.1f, output copy %.1f, OTA offset %.1f, pnp ~%.2f); not a specification row (the %g %% row is output-to-output), but compare it with the window margin of %.1f %%" \
        $e_tot $e_leg $s_out $e_os $e_q $mm_max [expr {($lr-1)*100}]]
    puts "  (the OTA figures extrapolate the notes' coefficient, measured at L = 4 to 20 um, to L = 1 um)"

    # ---- every device of the cell
    set Lf [format %g $Lseg]
    set devs {}
    set pf sky130_fd_pr__pfet_g5v0d10v5
    set nf sky130_fd_pr__nfet_g5v0d10v5
    set pnp sky130_fd_pr__pnp_05v5_W3p40L3p40
    set rx [dict get $r fixed]
    set mim sky130_fd_pr__cap_mim_m3_1
    lappend devs [list XQ1 $pnp {m 1} "unit emitter of the 1:8 pair; 3p40 layout: larger area, about 5x less VBE mismatch than 0p68"]
    lappend devs [list XQ2 $pnp {m 8} [format "8 units (m=8): dVBE = NF*kT/q*ln 8 = %.2f mV at 27 C (kit model %.2f mV)" [expr {[dict get $f27 dvbe_ideal]*1e3}] [expr {[dict get $f27 dvbe]*1e3}]]]
    for {set k 1} {$k <= $nseg} {incr k} {
        lappend devs [list XR$k $rx [list W [dict get $r w] L $Lf m 1] \
            [format "segment %d of %d of R_ptat = %.4f Mohm: window-centred I_master %.2f nA at 27 C" $k $nseg [expr {[dict get $f27 r]/1e6}] [expr {[dict get $f27 imaster]*${-ical}*1e9}]]]
    }
    set legreason [format "self-cascode unit, top W*L = 40 um2, with the cascode 44 um2: sigma %.1f %% at %g nA (%s); weak inversion at %.1f nA, VSG %.2f V at %g C ss" $s_leg [expr {$i_mm*1e9}] [{*}$meets $s_leg $mm_max] [expr {$Iu*1e9}] $vsg_leg $Tl]
    set casreason [format "self-cascode unit, cascode L=1 under the L=10 top: output conductance (line about 1 %%/V); leg VSD %.2f V at %g V %g C ss" $hd_leg $vdd $Tl]
    foreach {t c what} {XM1T XM1C "leg A (Q1)" XM2T XM2C "leg B (R_ptat, Q2)" XMTT XMTC "OTA tail (1 unit)" XMDT XMDC "diode leg sets V(O)"} {
        lappend devs [list $t $pf {W 4 L 10 nf 1 m 1} "$what, $legreason"]
        lappend devs [list $c $pf {W 4 L 1 nf 1 m 1} "$what, $casreason"]
    }
    lappend devs [list XMOT $pf {W 4 L 10 nf 1 m 4} [format "output, 4 units: I_master = 4 I_u; sigma against a unit leg %.1f %% (%s)" $s_out [{*}$meets $s_out $mm_max]]]
    lappend devs [list XMOC $pf {W 4 L 1 nf 1 m 4} "output cascode, 4 units; IOUT held at 0.9 V leaves VSD 0.9 V"]
    lappend devs [list XMA $pf {W 20 L 1 nf 1 m 1} [format "OTA input (A): wide for low VSG (%.2f V at %g C ss, tail VSD %.2f V) and gm; offset sigma %.1f mV = %.1f %% of dVBE" $vsg_in $Tl $hd_tail [expr {$vos_in*1e3}] [expr {$vos_in/$dv*100}]]]
    lappend devs [list XMB $pf {W 20 L 1 nf 1 m 1} "OTA input (B): matched to XMA, body on T (own n-well): no body effect"]
    lappend devs [list XMC $nf {W 4 L 4 nf 1 m 1} [format "OTA load diode: VGS %.2f V at %g C ss leaves the input VSD %.2f V; offset %.1f mV" $vgs_ld $Tl $hd_in [expr {$vos_ld*1e3}]]]
    lappend devs [list XMD $nf {W 4 L 4 nf 1 m 1} "OTA load mirror: matched to XMC"]
    lappend devs [list XME $nf {W 4 L 4 nf 1 m 1} [format "gain stage into the diode leg (I_u): same W/L as the load, VGS %.2f V at %g C ss" $vgs_me $Tl]]
    set ccf [expr {20*20*$::size::mim_ff_per_um2}]
    set cxf [expr {10*10*$::size::mim_ff_per_um2}]
    lappend devs [list XCC $mim {W 20 L 20 m 1} [format "Miller compensation E-O, about %.0f fF" $ccf]]
    set ims2 [expr {$Iu*(0.42/20)/(4.0/11)}]
    lappend devs [list XMS1 $pf {W 0.42 L 20 nf 1 m 1} "start-up injector into E while X is low: minimum W, longest L, weak against the loop"]
    lappend devs [list XMS2 $pf {W 0.42 L 20 nf 1 m 1} [format "charges CX once O is low: about %.1f nA (W/L 1/17 of a unit) -> start-up switches off after ~%.0f us" [expr {$ims2*1e9}] [expr {$cxf*1e-15*1.0/$ims2*1e6}]]]
    lappend devs [list XCX $mim {W 10 L 10 m 1} [format "start-up timing capacitor, about %.0f fF" $cxf]]

    puts "Device sizes (every instance of nabra_ptat):"
    foreach d $devs {
        lassign $d inst model params why
        set ps {}
        foreach {p v} $params { lappend ps "$p=$v" }
        puts [format "  %-5s %-34s %-26s %s" $inst $model [join $ps " "] $why]
    }

    # ---- sizes file
    set out ${-out}
    file mkdir [file dirname $out]
    set tmp $out.tmp
    set fh [open $tmp w]
    puts $fh "# nabra_ptat sizes from sizing/size.tcl (kit [dict get $info kit], corner ${-corner}); instance model param value"
    foreach d $devs {
        lassign $d inst model params
        foreach {p v} $params { puts $fh [join [list $inst $model $p $v] \t] }
    }
    close $fh
    file rename -force $tmp $out
    puts "Wrote $out"
}

if {[catch {::size::main $::argv} msg]} {
    puts stderr "size.tcl: error: $msg"
    exit 1
}

# Magic script: builds the layout of nabra_ptat (PTAT-core scope) from the schematic netlist.
#
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc \
#         layout/nabra_ptat.tcl </dev/null
#
# Environment:
#   NABRA_ROOT     repository root (default: the current folder)
#   NABRA_NETLIST  schematic netlist to build from (default build/xschem/nabra_ptat.spice)
#   NABRA_OUT      output folder (default build/layout): writes nabra_ptat.mag, the generated
#                  device cells (*.mag) and nabra_ptat.gds
#
# Every device is drawn by the kit's device generators (magic::gencell sky130::...), one
# instance per netlist instance, with the size read from the netlist by instance name; the
# nets are read from the netlist too. Floorplan:
#   top row     PMOS (each with its generator guard ring; one n-well painted over each group
#               of PMOS that share a body net), then the MiM capacitors
#   channel     one horizontal metal3 track per net; metal2 stubs run vertically from each
#               device terminal (via1 on the terminal) to the track of its net (via2)
#   bottom row  NMOS; the res_xhigh_po segments, each in its generator guard ring, turned to
#               lie along x and stacked in columns of four; the pnp units in one row (kit cell
#               through the generator); all hanging from the channel
# Pins VDD VSS IOUT: the left end of their tracks, labelled on metal3, ports in .subckt order.
# Scope: no common centroid, no dummies (later work).
#
# Exit status: 0 when the cell was written; 1 on any error (bad/missing netlist, a device the
# script does not draw, a size outside the generator's range, a routing conflict).

namespace eval lay {
    variable stubs {}      ;# {net x y vias side}: metal2 stub at x from y to the net's track
    variable topstubs {}
    variable tracky {}     ;# net -> {bottom top} of its track
    variable trackx {}     ;# net -> {xmin xmax}
}

proc lay::fail {msg} {
    puts stderr "layout: ERROR: $msg"
    exit 1
}

# --- geometry helpers (microns in, Magic internal units out: 200 per micron) -----------------
proc lay::q {x} { return [format %.3f [expr {round($x * 200.0) / 200.0}]] }
proc lay::bx {x1 y1 x2 y2} {
    box [q $x1]um [q $y1]um [q $x2]um [q $y2]um
}
proc lay::rect {layer x1 y1 x2 y2} {
    bx [expr {min($x1,$x2)}] [expr {min($y1,$y2)}] [expr {max($x1,$x2)}] [expr {max($y1,$y2)}]
    paint $layer
}
# square contact of side S centred on x y
proc lay::cut {layer s x y} {
    set h [expr {$s / 2.0}]; set x [q $x]; set y [q $y]
    rect $layer [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
}
proc lay::via1 {x y} { cut via1 0.26 $x $y }
proc lay::via2 {x y} { cut via2 0.28 $x $y }
proc lay::via3 {x y} { cut via3 0.32 $x $y }
# metal1 landing pad for a via1: 0.26 wide (x) and 0.32 tall, or 0.32 wide and 0.26 tall
proc lay::pad_v {x y} { set x [q $x]; set y [q $y]; rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]; via1 $x $y }
proc lay::pad_h {x y} { set x [q $x]; set y [q $y]; rect metal1 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]; via1 $x $y }

# bounding box of an instance, microns {x1 y1 x2 y2}
proc lay::bbox {inst} {
    select cell $inst
    set b {}
    foreach v [box values] { lappend b [expr {$v / 200.0}] }
    select clear
    return $b
}
# moves an instance so that its bounding box's lower-left corner is at x y
proc lay::place {inst x y} {
    lassign [bbox $inst] x1 y1
    set dx [expr {$x - $x1}]; set dy [expr {$y - $y1}]
    select cell $inst
    if {abs($dx) > 1e-6} { if {$dx > 0} { move e [q $dx]um } else { move w [q [expr {-$dx}]]um } }
    select cell $inst
    if {abs($dy) > 1e-6} { if {$dy > 0} { move n [q $dy]um } else { move s [q [expr {-$dy}]]um } }
    select clear
    return [bbox $inst]
}

proc lay::addstub {net x y vias side} {
    variable stubs
    lappend stubs [list $net $x $y $vias $side]
}

# The whole build runs under one catch: an error anywhere is a failure (exit 1), never a
# half-written cell reported as success (Magic itself exits 0 after a script error).
if {[catch {
# --- netlist ----------------------------------------------------------------------------------
set root [expr {[info exists env(NABRA_ROOT)] ? $env(NABRA_ROOT) : [pwd]}]
if {[catch {source [file join $root signoff signoff_lib.tcl]} m]} { lay::fail "cannot load signoff_lib.tcl: $m" }

set default_netlist [file join $root build xschem nabra_ptat.spice]
if {[info exists env(NABRA_NETLIST)] && $env(NABRA_NETLIST) ne ""} {
    set netlist $env(NABRA_NETLIST)
} else {
    set netlist $default_netlist
}
if {![file exists $netlist]} { lay::fail "schematic netlist $netlist not found (make netlist writes it)" }
set outdir [expr {[info exists env(NABRA_OUT)] && $env(NABRA_OUT) ne "" ? $env(NABRA_OUT) : [file join $root build layout]}]
set outdir [file normalize $outdir]
set cell nabra_ptat
puts "layout: netlist $netlist"

if {[catch {so::read_subckt $netlist $cell} net]} { lay::fail $net }
set ports [dict get $net ports]
if {![llength $ports]} { lay::fail "$netlist: .subckt $cell has no ports" }

# --- classify and check the devices -------------------------------------------------------
set pmos {}; set nmos {}; set res {}; set caps {}; set pnps {}
proc lay::param {inst key {default ""}} {
    upvar #0 net net
    set p [dict get $net insts $inst params]
    if {![dict exists $p $key]} {
        if {$default ne ""} { return $default }
        lay::fail "$inst: no parameter '$key'"
    }
    if {[catch {so::num [dict get $p $key] "$inst $key"} v]} { lay::fail $v }
    return $v
}
foreach inst [dict get $net order] {
    set model [dict get $net insts $inst model]
    set nodes [dict get $net insts $inst nodes]
    switch -glob -- $model {
        sky130_fd_pr__pfet_g5v0d10v5 - sky130_fd_pr__nfet_g5v0d10v5 {
            if {[llength $nodes] != 4} { lay::fail "$inst: want 4 nodes (d g s b)" }
            set w [lay::param $inst w]; set l [lay::param $inst l]
            set nf [lay::param $inst nf 1]; set m [lay::param $inst m 1]
            if {$nf != 1} { lay::fail "$inst: nf=$nf: this script draws nf=1 only" }
            if {$w < 0.42 || $l < 0.5} { lay::fail "$inst: W=$w L=$l below the generator's minimum (W 0.42, L 0.5)" }
            if {$l < 0.71} { lay::fail "$inst: L=$l too short for this script's stub pitch (L >= 0.71)" }
            if {$m != int($m) || $m < 1} { lay::fail "$inst: m=$m is not a positive integer" }
            if {[string match *pfet* $model]} { lappend pmos $inst } else { lappend nmos $inst }
        }
        sky130_fd_pr__res_xhigh_po_0p35 - sky130_fd_pr__res_xhigh_po_0p69 - sky130_fd_pr__res_xhigh_po_1p41 -
        sky130_fd_pr__res_xhigh_po_2p85 - sky130_fd_pr__res_xhigh_po_5p73 {
            if {[llength $nodes] != 3} { lay::fail "$inst: want 3 nodes (r0 r1 sub)" }
            set l [lay::param $inst l]
            foreach k {m mult} { if {[lay::param $inst $k 1] != 1} { lay::fail "$inst: $k != 1 not drawn by this script" } }
            if {$l < 0.5} { lay::fail "$inst: L=$l below the generator's minimum 0.5" }
            lappend res $inst
        }
        sky130_fd_pr__cap_mim_m3_1 {
            if {[llength $nodes] != 2} { lay::fail "$inst: want 2 nodes (c0 c1)" }
            set w [lay::param $inst w]; set l [lay::param $inst l]
            foreach k {m mult} { if {[lay::param $inst $k 1] != 1} { lay::fail "$inst: $k != 1 not drawn by this script" } }
            if {$w < 2 || $l < 2 || $w > 30 || $l > 30} { lay::fail "$inst: W=$w L=$l outside the generator's range 2..30" }
            lappend caps $inst
        }
        sky130_fd_pr__pnp_05v5_W3p40L3p40 {
            if {[llength $nodes] != 3} { lay::fail "$inst: want 3 nodes (c b e)" }
            set m [lay::param $inst m 1]
            if {$m != int($m) || $m < 1} { lay::fail "$inst: m=$m is not a positive integer" }
            lappend pnps $inst
        }
        default { lay::fail "$inst: model '$model' is not drawn by this script" }
    }
}

# the nets, and the substrate net: the pnp collector and every p-tap ring
set nets {}
foreach inst [dict get $net order] {
    foreach n [dict get $net insts $inst nodes] { if {$n ni $nets} { lappend nets $n } }
}
set subnet ""
foreach inst [concat $nmos $res $pnps] {
    set nodes [dict get $net insts $inst nodes]
    switch -glob -- [dict get $net insts $inst model] {
        *nfet* { set s [lindex $nodes 3] }
        *res*  { set s [lindex $nodes 2] }
        *pnp*  {
            set s [lindex $nodes 0]
            if {[lindex $nodes 1] ne $s} { lay::fail "$inst: base '[lindex $nodes 1]' differs from collector '$s': this script ties them" }
        }
    }
    if {$subnet eq ""} { set subnet $s }
    if {$s ne $subnet} { lay::fail "$inst: substrate node '$s' differs from '$subnet'" }
}

# --- tracks: one per net, top to bottom in the order the nets first appear in the netlist, the
# substrate net last (next to the bottom row); the first port and the substrate net 0.8 um wide,
# the others 0.4 um, 0.4 um apart
set order {}
foreach n $nets { if {$n ne $subnet} { lappend order $n } }
if {$subnet ne ""} { lappend order $subnet }
set Y0 0.0           ;# bottom edge of the top row
set y [expr {$Y0 - 1.2}]
foreach n $order {
    set wdt [expr {$n eq $subnet || $n eq [lindex $ports 0] ? 0.8 : 0.4}]
    dict set lay::tracky $n [list [expr {$y - $wdt}] $y]
    set y [expr {$y - $wdt - 0.4}]
}
set Yb [expr {$y - 0.8}]  ;# top edge of the bottom row
proc lay::ytrack {n} { variable tracky; lassign [dict get $tracky $n] a b; return [expr {($a+$b)/2.0}] }

# --- start the cell -------------------------------------------------------------------------
if {[catch {
    load $cell
    if {![catch {cellname list children $cell} k] && [llength $k]} { error "cell $cell already has content" }
    box 0 0 0 0
} m]} { lay::fail "cannot start cell $cell: $m" }

proc lay::gen {dev inst args} {
    box 0 0 0 0
    if {[catch {magic::gencell sky130::$dev $inst {*}$args} m]} { lay::fail "$inst: generator $dev failed: $m" }
    if {[catch {instance list exists $inst} c] || $c ne $inst} { lay::fail "$inst: generator $dev made no instance" }
    select clear
}

# MOS geometry of the generator (measured on its output; relative to the bounding-box centre):
# pfet with the gate contact below (botc 1 topc 0), nfet with it above (topc 1 botc 0).
# Returns {xd xs xg xb ydiffs ygates yring}: terminal x positions, diff centres, gate-bar
# centres and the body-ring bar centre.
proc lay::mos_geom {type w l m cx cy} {
    if {$type eq "p"} { set gap 0.825; set off 0.18 } else { set gap 0.78; set off -0.155 }
    set stack [expr {$m*$w + ($m-1)*$gap}]
    set b0 [expr {$cy + $off - $stack/2.0}]
    set yd {}; set yg {}
    for {set k 0} {$k < $m} {incr k} {
        set bk [expr {$b0 + $k*($w+$gap)}]
        lappend yd [expr {$bk + $w/2.0}]
        if {$type eq "p"} { lappend yg [expr {$bk - 0.32}] } else { lappend yg [expr {$bk + $w + 0.275}] }
    }
    if {$type eq "p"} { set yr [expr {$b0 - 1.015}] } else { set yr [expr {$b0 + $stack + 0.965}] }
    set xd [expr {$cx - ($l/2.0 + 0.145)}]
    set xs [expr {$cx + ($l/2.0 + 0.145)}]
    set xb [expr {$cx - ($l/2.0 + 0.695)}]
    return [list $xd $xs $cx $xb $yd $yg $yr]
}

# stubs (without drawing) of a MOS at centre cx cy: list of {net x yfrom vias}
proc lay::mos_stubs {inst type cx cy} {
    upvar #0 net net
    lassign [dict get $net insts $inst nodes] d g s b
    set w [param $inst w]; set l [param $inst l]; set m [param $inst m 1]
    lassign [mos_geom $type $w $l $m $cx $cy] xd xs xg xb yd yg yr
    if {$type eq "p"} { set far max } else { set far min }
    set out {}
    lappend out [list $d $xd [tcl::mathfunc::$far {*}$yd] $yd]
    lappend out [list $s $xs [tcl::mathfunc::$far {*}$yd] $yd]
    lappend out [list $g $xg [tcl::mathfunc::$far {*}$yg] $yg]
    lappend out [list $b $xb $yr [list $yr]]
    return $out
}
proc lay::mos_pads {inst type cx cy} {
    upvar #0 net net
    set w [param $inst w]; set l [param $inst l]; set m [param $inst m 1]
    lassign [mos_geom $type $w $l $m $cx $cy] xd xs xg xb yd yg yr
    foreach y $yd { pad_v $xd $y; pad_v $xs $y }
    foreach y $yg { pad_h $xg $y }
    pad_v $xb $yr
}

# --- top row: PMOS groups by body net, then the capacitors ----------------------------------
set x 0.0
set groups [dict create]
# a group per body net and width: one painted n-well rectangle per group, and every device of a
# group as tall as the rest, so that no part of the rectangle lies outside every device's own
# well (Magic's nwell.4 tap check reads such a part as a well without a tap)
foreach inst $pmos { dict lappend groups "[lindex [dict get $net insts $inst nodes] 3] [lay::param $inst w]" $inst }
set topmax $Y0
dict for {body insts} $groups {
    set gx0 $x; set gtop $Y0
    foreach inst $insts {
        set w [lay::param $inst w]; set l [lay::param $inst l]; set m [lay::param $inst m 1]
        lay::gen sky130_fd_pr__pfet_g5v0d10v5 $inst w $w l $l nf 1 m [expr {int($m)}] \
            topc 0 botc 1 viagb 100 viagt 0 viagl 0 viagr 0
        lassign [lay::place $inst $x $Y0] x1 y1 x2 y2
        set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
        lay::mos_pads $inst p $cx $cy
        foreach s [lay::mos_stubs $inst p $cx $cy] { lay::addstub {*}$s top }
        set x [expr {$x2 + 1.0}]
        set gtop [expr {max($gtop, $y2)}]
    }
    # one n-well over the group (the generator's own wells sit inside it)
    lay::rect nwell $gx0 $Y0 [expr {$x - 1.0}] $gtop
    set topmax [expr {max($topmax, $gtop)}]
    set x [expr {$x - 1.0 + 3.0}]
}
foreach inst $caps {
    lassign [dict get $net insts $inst nodes] c0 c1
    set w [lay::param $inst w]; set l [lay::param $inst l]
    lay::gen sky130_fd_pr__cap_mim_m3_1 $inst w $w l $l
    lassign [lay::place $inst $x [expr {$Y0 + 2.6}]] x1 y1 x2 y2
    # top plate (metal4): strap down past the cap, via3 to a metal3 pad, via2 to the stub
    set xa [expr {$x1 + 1.0}]
    lay::rect metal4 $xa [expr {$y1-1.65}] [expr {$xa+0.6}] [expr {$y1+0.7}]
    lay::rect metal3 $xa [expr {$y1-2.4}] [expr {$xa+0.6}] [expr {$y1-1.2}]
    lay::via3 [expr {$xa+0.3}] [expr {$y1-1.44}]
    lay::via2 [expr {$xa+0.3}] [expr {$y1-2.06}]
    lay::addstub $c0 [expr {$xa+0.3}] [expr {$y1-2.06}] {} top
    # bottom plate (metal3): a tongue below the plate, via2 to the stub
    set xb [expr {$x1 + 3.0}]
    lay::rect metal3 $xb [expr {$y1-1.0}] [expr {$xb+0.6}] [expr {$y1+0.1}]
    lay::via2 [expr {$xb+0.3}] [expr {$y1-0.7}]
    lay::addstub $c1 [expr {$xb+0.3}] [expr {$y1-0.7}] {} top
    set x [expr {$x2 + 3.0}]
    set topmax [expr {max($topmax, $y2)}]
}
set lay::topstubs $lay::stubs

# --- bottom row ------------------------------------------------------------------------------
# A bottom-row stub must not meet a top-row stub of another net in the channel: the device
# (or the pnp row) is moved right until none does.
proc lay::clash {cand} {
    variable topstubs
    foreach c $cand {
        lassign $c n x y
        set yt [ytrack $n]
        set lo [expr {min($y,$yt) - 0.19}]; set hi [expr {max($y,$yt) + 0.19}]
        foreach t $topstubs {
            lassign $t tn tx ty
            if {$tn eq $n} { continue }
            if {abs($tx - $x) >= 0.5} { continue }
            set tyt [ytrack $tn]
            set tlo [expr {min($ty,$tyt) - 0.19}]; set thi [expr {max($ty,$tyt) + 0.19}]
            if {$lo < $thi + 0.14 && $tlo < $hi + 0.14} { return 1 }
        }
    }
    return 0
}
proc lay::shift_stubs {stubs dx} {
    set out {}
    foreach s $stubs {
        lassign $s n x y v
        lappend out [list $n [expr {$x + $dx}] $y $v]
    }
    return $out
}
# finds the smallest shift (0.25 um steps) that clears the channel; stubs given at shift 0
proc lay::free_shift {stubs} {
    for {set i 0} {$i < 400} {incr i} {
        set dx [expr {$i * 0.25}]
        if {![clash [shift_stubs $stubs $dx]]} { return $dx }
    }
    fail "no clash-free position found in the channel"
}

set x 0.0
foreach inst $nmos {
    set w [lay::param $inst w]; set l [lay::param $inst l]; set m [lay::param $inst m 1]
    lay::gen sky130_fd_pr__nfet_g5v0d10v5 $inst w $w l $l nf 1 m [expr {int($m)}] \
        topc 1 botc 0 viagt 100 viagb 0 viagl 0 viagr 0
    lassign [lay::bbox $inst] x1 y1 x2 y2
    set bw [expr {$x2-$x1}]; set bh [expr {$y2-$y1}]
    set cx0 [expr {$x + $bw/2.0}]; set cy [expr {$Yb - $bh/2.0}]
    set dx [lay::free_shift [lay::mos_stubs $inst n $cx0 $cy]]
    lassign [lay::place $inst [expr {$x + $dx}] [expr {$Yb - $bh}]] x1 y1 x2 y2
    set cx [expr {($x1+$x2)/2.0}]; set cy [expr {($y1+$y2)/2.0}]
    lay::mos_pads $inst n $cx $cy
    foreach s [lay::mos_stubs $inst n $cx $cy] { lay::addstub {*}$s bottom }
    set x [expr {$x2 + 1.0}]
}
set x [expr {$x + 2.0}]
# resistor segments: each generator cell is turned a quarter turn (lying along x) and they are
# stacked in columns of up to four, 1 um apart, left ends aligned. A terminal head is the metal1
# from 0.86 to 2.965 um from each end; segment k of a column lands its via 1.1 + 0.5 k um from
# the end, so that the stubs of the lower segments pass the vias of the upper ones 0.5 um apart.
# The guard ring has a metal1 bar 0.265 um from each end: the substrate stub takes the left one.
proc lay::res_stubs {col x0 ytop} {
    upvar #0 net net
    set out {}
    set y $ytop
    set k 0
    foreach {inst w h} $col {
        lassign [dict get $net insts $inst nodes] r0 r1 sub
        set yc [expr {$y - $h/2.0}]
        lappend out [list $r0 [expr {$x0 + 1.1 + 0.5*$k}] $yc [list $yc]] \
                    [list $r1 [expr {$x0 + $w - 1.1 - 0.5*$k}] $yc [list $yc]] \
                    [list $sub [expr {$x0 + 0.265}] $yc [list $yc]]
        set y [expr {$y - $h - 1.0}]
        incr k
    }
    return $out
}
set cols {}
set col {}
foreach inst $res {
    set model [dict get $net insts $inst model]
    set l [lay::param $inst l]
    set wfix [string map {p .} [lindex [split $model _] end]]
    lay::gen $model $inst l $l w $wfix nx 1 viagt 100 viagb 100 viagl 0 viagr 0
    select cell $inst
    rotate 90
    select clear
    # parked apart until placed: Magic will not stack identical cells on one spot
    lassign [lay::place $inst -1000 [expr {-1000.0 - 10.0*[llength $col]/3 - 50.0*[llength $cols]}]] x1 y1 x2 y2
    lappend col $inst [expr {$x2-$x1}] [expr {$y2-$y1}]
    if {[llength $col] == 12} { lappend cols $col; set col {} }
}
if {[llength $col]} { lappend cols $col }
foreach col $cols {
    set dx [lay::free_shift [lay::res_stubs $col $x $Yb]]
    set x0 [expr {$x + $dx}]
    set y $Yb; set wmax 0
    foreach {inst w h} $col {
        lay::place $inst $x0 [expr {$y - $h}]
        set y [expr {$y - $h - 1.0}]
        set wmax [expr {max($wmax, $w)}]
    }
    set k 0
    foreach s [lay::res_stubs $col $x0 $Yb] {
        lassign $s n sx sy
        # heads lie along x (pad 0.32 wide); the ring bar stands along y (pad 0.32 tall)
        if {$k % 3 == 2} { lay::pad_v $sx $sy } else { lay::pad_h $sx $sy }
        lay::addstub {*}$s bottom
        incr k
    }
    set x [expr {$x0 + $wmax + 1.5}]
}
set x [expr {$x + 1.5}]
# pnp units in one row at the kit cell's pitch (6.44 um, collector rings shared): the largest
# device split in two halves around the others
set units {}
if {[llength $pnps]} {
    set sorted [lsort -command {apply {{a b} {
        expr {int([lay::param $b m 1]) - int([lay::param $a m 1])}
    }}} $pnps]
    set big [lindex $sorted 0]
    set nbig [expr {int([lay::param $big m 1])}]
    set half [expr {$nbig / 2}]
    for {set i 0} {$i < $half} {incr i} { lappend units [list $big $i] }
    foreach inst [lrange $sorted 1 end] {
        for {set i 0} {$i < int([lay::param $inst m 1])} {incr i} { lappend units [list $inst $i] }
    }
    for {set i $half} {$i < $nbig} {incr i} { lappend units [list $big $i] }
}
set pitch 6.44; set usize 6.70
proc lay::pnp_stubs {units x0 y0} {
    upvar #0 net net pitch pitch
    set out {}
    set k 0
    foreach u $units {
        lassign $u inst i
        lassign [dict get $net insts $inst nodes] c b e
        set ux [expr {$x0 + $k*$pitch}]
        lappend out [list $e [expr {$ux + 3.35}] [expr {$y0 + 3.35}] [list [expr {$y0 + 3.35}]]]
        if {$k == 0 || $k == [llength $units]-1} {
            lappend out [list $c [expr {$ux + 1.5}] [expr {$y0 + 6.32}] [list [expr {$y0 + 6.32}]]]
        }
        incr k
    }
    return $out
}
if {[llength $units]} {
    set y0 [expr {$Yb - $usize}]
    set dx [lay::free_shift [lay::pnp_stubs $units $x $y0]]
    set x0 [expr {$x + $dx}]
    set k 0
    foreach u $units {
        lassign $u inst i
        set name [expr {[lay::param $inst m 1] > 1 ? "${inst}_$i" : $inst}]
        lay::gen sky130_fd_pr__pnp_05v5_W3p40L3p40 $name nx 1 ny 1
        set ux [expr {$x0 + $k*$pitch}]
        lay::place $name $ux $y0
        # base ring to collector ring (both on the substrate net): local-interconnect strap
        lay::rect locali [expr {$ux+0.5}] [expr {$y0+3.2}] [expr {$ux+1.075}] [expr {$y0+3.5}]
        # emitter: via1 on its metal1
        lay::via1 [expr {$ux+3.35}] [expr {$y0+3.35}]
        if {$k == 0 || $k == [llength $units]-1} {
            # collector ring tap: mcon and metal1 pad on the ring's top side
            set xt [expr {$ux+1.5}]; set yt [expr {$y0+6.32}]
            lay::cut mcon 0.17 $xt $yt
            lay::rect metal1 [expr {$xt-0.3}] [expr {$yt-0.175}] [expr {$xt+0.3}] [expr {$yt+0.175}]
            lay::via1 $xt $yt
        }
        incr k
    }
    foreach s [lay::pnp_stubs $units $x0 $y0] { lay::addstub {*}$s bottom }
}

# --- routing: stubs, vias, tracks, pins -------------------------------------------------------
set xmin 1e9
foreach s $lay::stubs {
    lassign $s n x y vias side
    set yt [lay::ytrack $n]
    lay::rect metal2 [expr {$x-0.15}] [expr {min($y,$yt)-0.19}] [expr {$x+0.15}] [expr {max($y,$yt)+0.19}]
    foreach v $vias { lay::via1 $x $v }
    lay::via2 $x $yt
    if {![dict exists $lay::trackx $n]} { dict set lay::trackx $n [list $x $x] }
    lassign [dict get $lay::trackx $n] a b
    dict set lay::trackx $n [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    set xmin [expr {min($xmin, $x)}]
}
# a final check of the channel: no two stubs of different nets within 0.5 um overlapping
set all $lay::stubs
for {set i 0} {$i < [llength $all]} {incr i} {
    lassign [lindex $all $i] n1 x1 y1
    set a1 [expr {min($y1,[lay::ytrack $n1])}]; set b1 [expr {max($y1,[lay::ytrack $n1])}]
    for {set j [expr {$i+1}]} {$j < [llength $all]} {incr j} {
        lassign [lindex $all $j] n2 x2 y2
        if {$n1 eq $n2 || abs($x1-$x2) >= 0.44} { continue }
        set a2 [expr {min($y2,[lay::ytrack $n2])}]; set b2 [expr {max($y2,[lay::ytrack $n2])}]
        if {$a1 < $b2 + 0.52 && $a2 < $b1 + 0.52} { lay::fail "stubs of $n1 and $n2 clash at x=$x1" }
    }
}
set xpin [expr {min(-2.5, $xmin - 2.5)}]
foreach n $order {
    if {![dict exists $lay::trackx $n]} { lay::fail "net $n has no terminal" }
    lassign [dict get $lay::trackx $n] a b
    lassign [dict get $lay::tracky $n] y1 y2
    if {$n in $ports} { set a $xpin }
    lay::rect metal3 [expr {$a-0.3}] $y1 [expr {$b+0.3}] $y2
}
# pins: label rectangle = the pin shape (1.0 um of the track's left end), ports in .subckt order
set idx 0
foreach p $ports {
    incr idx
    if {![dict exists $lay::tracky $p]} { lay::fail "port $p is not a net of any device" }
    lassign [dict get $lay::tracky $p] y1 y2
    lay::bx [expr {$xpin-0.3}] $y1 [expr {$xpin+0.7}] $y2
    label $p c metal3
    port make $idx
}

# internal nets: a label (not a port) on each track, so that the extracted netlists name them as
# the schematic does (the benches set .nodeset on them, and LVS reports read by name)
foreach n $order {
    if {$n in $ports} continue
    lassign [dict get $lay::trackx $n] a b
    lassign [dict get $lay::tracky $n] y1 y2
    lay::bx $a $y1 [expr {min($a+1.0, $b)}] $y2
    label $n c metal3
}

# --- save: the top cell, the generated device cells (kit cells are only referenced), GDS --------
if {[catch {
    file mkdir $outdir
    # saved from inside the output folder, so that the cell references carry no folder
    cd $outdir
    set kit [file normalize $env(PDK_ROOT)]
    set kids [cellname list children $cell]
    foreach c $kids {
        set fp [cellname list filepath $c]
        if {$fp ne "default" && [string first $kit [file normalize $fp]] == 0} { continue }
        load $c
        save $c
    }
    load $cell
    select top cell
    save $cell
    gds write $cell.gds
    cd $root
} m]} { lay::fail "saving: $m" }
puts "layout: wrote [file join $outdir $cell].mag and $cell.gds"
} err]} { lay::fail "$err\n$::errorInfo" }
exit 0

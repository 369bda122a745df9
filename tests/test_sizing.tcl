#!/usr/bin/env tclsh
# Tests of the sizing script (sizing/size.tcl), the Tcl model of the Banba core (sizing/model.tcl)
# and the model-to-ngspice comparison (sizing/compare.tcl).
# Kit failures use a fake PDK root under build/tests/sizing/ holding copies of exactly the kit
# files the model reads, with one removed or garbled. Planted results files are in
# tests/cases/sizing/ (written by the project from the ngspice results their headers name, with
# the change they say); pair_ngspice.tsv and core_op_ngspice.tsv are ngspice runs as their
# headers say. The CTAT branch removed and doubled are planted in copies of the schematic
# (tests/faults/ctat_removed.patch, ctat_doubled.patch) and simulated here with the real DC bench.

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

# instances of the schematic netlist: dict name -> {model params nodes}
proc netlist_instances {path} {
    if {![file exists $path]} { error "schematic netlist missing: $path (make the xschem netlist first)" }
    set d {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] in {* . +}} continue
        set w [regexp -inline -all {\S+} $line]
        set name [lindex $w 0]
        set params {}; set pos {}
        foreach t [lrange $w 1 end] {
            if {[regexp {^([A-Za-z_]+)=(.*)$} $t -> k v]} { dict set params $k $v } else { lappend pos $t }
        }
        dict set d $name [list [lindex $pos end] $params [lrange $pos 0 end-1]]
    }
    if {[dict size $d] == 0} { error "no instance found in $path" }
    return $d
}

# the sizes file: dict instance -> {model params}
proc sizes_of {path} {
    set d {}
    foreach line [split [slurp $path] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] inst model p v
        dict set d $inst model $model
        dict set d $inst params $p $v
    }
    return $d
}

# the resistor chains of a netlist, found by connection (never by instance name): the
# res_xhigh_po segments on the path from B to C (ptat), from A to VSS (ctat_a) and from B to VSS
# (ctat_b), each followed through nodes that join exactly two segments. dict chain -> {inst ...}
# (an empty list where there is no such path)
proc netlist_chains {net} {
    set segs {}; set deg {}
    dict for {inst d} $net {
        lassign $d model params nodes
        if {![string match -nocase *res_xhigh_po* $model]} continue
        set ab [lrange $nodes 0 1]
        dict set segs $inst $ab
        foreach n $ab { dict incr deg $n }
    }
    set walk {apply {{segs deg from to} {
        # from node `from`, every segment leaving it whose path reaches `to`
        set out {}
        dict for {s ab} $segs {
            if {$from ni $ab} continue
            set path [list $s]; set used [dict create $s 1]
            set n [expr {[lindex $ab 0] eq $from ? [lindex $ab 1] : [lindex $ab 0]}]
            while {$n ne $to && [dict get $deg $n] == 2} {
                set next ""
                dict for {s2 ab2} $segs {
                    if {![dict exists $used $s2] && $n in $ab2} { set next $s2; break }
                }
                if {$next eq ""} break
                dict set used $next 1; lappend path $next
                set ab2 [dict get $segs $next]
                set n [expr {[lindex $ab2 0] eq $n ? [lindex $ab2 1] : [lindex $ab2 0]}]
            }
            if {$n eq $to} { lappend out $path }
        }
        return $out
    }}}
    set res {}
    foreach {chain from to} {ptat B C ctat_a A VSS ctat_b B VSS} {
        set paths [{*}$walk $segs $deg $from $to]
        if {[llength $paths] > 1} { error "[llength $paths] resistor paths from $from to $to in the netlist, expected one" }
        dict set res $chain [lindex $paths 0]
    }
    return $res
}

# ------------------------------------------------------------------ sizing on the real kit
set sizesfile [file join $work sizes.tsv]
set sizeout ""
test sizing_runs_on_the_kit {
    lassign [run_cmd tclsh $sizetcl -out $sizesfile] st out
    set ::sizeout $out
    assert {$st == 0} "size.tcl failed ($st): [lindex [split $out \n] end]"
    assert {[file exists $sizesfile]} "no sizes file written"
    foreach pat {{*sheet rs = 2000.0 ohm/sq*} {*NF = 1.0009*} {*OTA offset (designed)*} {*chosen: nc = *}
                 {*Lseg for 100.0 nA at tt, 27 C*} {*Mismatch of the master current*} {*Device sizes*}} {
        assert {[string match $pat $out]} "output lacks $pat"
    }
    foreach l [split $out \n] { if {[string match "*chosen:*" $l] || [string match "*Lseg for*" $l]} { say $l } }
}

# the derivation table: dict nc -> {Lseg ratio kit_spread tc_spread worse}
proc derivation_table {out} {
    set t {}
    foreach l [split $out \n] {
        if {[regexp {^\s+(\d+)\s+([\d.]+)\s+([\d.]+)\s+\S+ nA \(([\d.]+) %\)\s+\S+ nA \(([\d.]+) %\)\s+([\d.]+) %} $l -> nc L r ks ts w]} {
            dict set t $nc [list $L $r $ks $ts $w]
        }
    }
    return $t
}

test sizing_derivation_picks_the_least_worse_spread {
    set t [derivation_table $::sizeout]
    assert {[dict size $t] >= 10} "derivation table has [dict size $t] rows"
    assert {[regexp {chosen: nc = (\d+), CTAT:PTAT = ([\d.]+)} $::sizeout -> nc ratio]} "no choice printed"
    assert {[dict exists $t $nc] && [dict exists $t [expr {$nc-1}]] && [dict exists $t [expr {$nc+1}]]} "the choice $nc and its neighbours are not all in the table"
    dict for {k row} $t {
        assert {[lindex $row 4] >= [lindex [dict get $t $nc] 4]} "nc = $k has a smaller worse spread than the choice $nc"
    }
    # the physics the choice rests on: more CTAT segments (less CTAT current) flatten the kit
    # model and tilt the tc model; the ratio falls with nc
    set prev ""
    foreach k [lsort -integer [dict keys $t]] {
        lassign [dict get $t $k] L r ks ts
        if {$prev ne ""} {
            lassign $prev pL pr pks pts
            assert {$ks < $pks && $ts > $pts && $r < $pr} "spreads or ratio not monotonic at nc = $k"
        }
        set prev [list $L $r $ks $ts]
    }
    assert {$ratio > 1.5 && $ratio < 2.2} "CTAT:PTAT ratio $ratio"
}

# the error lines of a tool's output
proc errors {out} { return [join [lsearch -all -inline -glob [split $out \n] "*error*"] \n] }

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
    say [errors $out]
}

test nokit_fails_in_compare_too {
    lassign [run_cmd tclsh $comparetcl -kit nokit -results [file join $cases results_good.tsv] -lseg 87.2 \
        -out [file join $work cmp_nokit.tsv]] st out
    assert {$st != 0} "compare.tcl accepted -kit nokit"
    assert {[string match "*kit 'nokit' not found*" $out]} "unclear message: $out"
    say [errors $out]
}

test missing_pdk_root_fails {
    lassign [size_run -pdk_root [file join $work no_such_root]] st out
    assert {$st != 0 && [string match "*not a directory*" $out]} "status $st: $out"
    say [errors $out]
}

test unknown_corner_fails {
    lassign [size_run -corner xx] st out
    assert {$st != 0 && [string match "*corner 'xx' is not a section*" $out]} "status $st: $out"
    say [errors $out]
}

# ------------------------------------------------------------------ fake PDK root
# copies of exactly the files the model reads (the model reports them)
source [file join $root sizing model.tcl]
set fake [file join $work fakepdk]
set realroot $::env(PDK_ROOT)
set needed {}
test fake_pdk_root_is_complete {
    # size.tcl reads the corners of spec/corners.tsv (tt ff ss) and the resistor corners ll, hh
    set src [file join $::realroot sky130A libs.tech combined]
    set ::needed [list [file join $src sky130.lib.spice]]
    foreach c {tt ff ss ll hh} {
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
        say [errors $out]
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
    say [errors $out]
}

test garbled_unbalanced_brace {
    lassign [garbled_run continuous/parameters_res_nom.spice \
        "sw_sky130_fd_pr__res_xhigh_po_rs = \{2000.0+corner_factor*0.0\}" "sw_sky130_fd_pr__res_xhigh_po_rs = \{2000.0+corner_factor*0.0"] st out
    assert {$st != 0} "size.tcl passed with an unbalanced brace"
    assert {[string match "*unbalanced*" $out]} "unclear message: $out"
    say [errors $out]
}

test garbled_pnp_nf {
    lassign [garbled_run continuous/models_bjt.spice "+ nf = '1.000*dknfpp5x'" "+ nf = '1.000*dknfpp5x"] st out
    assert {$st != 0} "size.tcl passed with a garbled NF"
    assert {[string match "*unbalanced*" $out] || [string match "*cannot*" $out]} "unclear message: $out"
    say [errors $out]
}

test missing_parameter_tc1 {
    lassign [garbled_run continuous/models_resistors.spice \
        ".model resbody r tc1 = \{-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs\} tc2" ".model resbody r tc2"] st out
    assert {$st != 0} "size.tcl passed without the body tc1"
    assert {[string match "*tc1*not found*" $out]} "unclear message: $out"
    say [errors $out]
}

# ------------------------------------------------------------------ sizes against the schematic
# These hold the schematic to the derivation: when size.tcl derives another nc or Lseg than the
# schematic has, they fail (the schematic is not edited by the sizing; the difference is decided
# by hand).
test sizes_include_every_instance {
    set net [netlist_instances $schnet]
    set pr [printed_devices $::sizeout]
    set tsv [sizes_of $::sizesfile]
    set miss {}
    foreach inst [dict keys $net] {
        if {![dict exists $pr $inst] || ![dict exists $tsv $inst]} { lappend miss $inst }
    }
    set extra {}
    foreach inst [lsort -unique [concat [dict keys $pr] [dict keys $tsv]]] { if {![dict exists $net $inst]} { lappend extra $inst } }
    if {[llength $miss] || [llength $extra]} {
        say "schematic instances not sized: [llength $miss] ([lrange $miss 0 5] ...); sized instances not in the schematic: [llength $extra] ([lrange $extra 0 5] ...)"
    }
    assert {[llength $miss] == 0} "instances of the netlist not printed/written: $miss"
    assert {[llength $extra] == 0} "sized instances not in the netlist: $extra"
}

test sizes_agree_with_schematic {
    set net [netlist_instances $schnet]
    set tsv [sizes_of $::sizesfile]
    set pr [printed_devices $::sizeout]
    set bad {}
    dict for {inst d} $tsv {
        if {![dict exists $net $inst]} continue
        lassign [dict get $net $inst] model params
        if {[dict get $d model] ne $model} { lappend bad "$inst model [dict get $d model] vs $model" }
        dict for {k v} [dict get $d params] {
            if {$k eq "role"} continue
            if {![dict exists $pr $inst] || [dict get [lindex [dict get $pr $inst] 1] $k] ne $v} { lappend bad "$inst $k=$v written but not printed so" }
            if {![dict exists $params $k]} { lappend bad "$inst $k missing in the netlist"; continue }
            if {abs([dict get $params $k]-$v) > 1e-9} { lappend bad "$inst $k=$v sized, [dict get $params $k] in the schematic" }
        }
    }
    if {[llength $bad]} { say "[llength $bad] differences, first: [lindex $bad 0]" }
    assert {[llength $bad] == 0} [join [lrange $bad 0 5] "; "]
}

test resistor_chains_agree_with_schematic {
    # the chains by connection in the schematic against the roles and lengths of the sizes file
    set net [netlist_instances $schnet]
    set chains [netlist_chains $net]
    set tsv [sizes_of $::sizesfile]
    set bad {}
    foreach chain {ptat ctat_a ctat_b} {
        set sized {}
        dict for {inst d} $tsv {
            if {[dict exists $d params role] && [dict get $d params role] eq $chain} { lappend sized $inst }
        }
        set drawn [dict get $chains $chain]
        if {[llength $sized] != [llength $drawn]} { lappend bad "$chain: [llength $sized] segments sized, [llength $drawn] in the schematic" }
        if {[lsort $sized] ne [lsort $drawn]} { lappend bad "$chain: other instances ([lsort $sized] sized)" }
        foreach inst $drawn {
            set ln [dict get [lindex [dict get $net $inst] 1] L]
            if {[dict exists $tsv $inst params L] && abs([dict get $tsv $inst params L]-$ln) > 1e-9} {
                lappend bad "$chain: $inst L=[dict get $tsv $inst params L] sized, L=$ln in the schematic"
            }
        }
    }
    if {[llength $bad]} { say [join [lrange $bad 0 3] "\n"] }
    assert {[llength $bad] == 0} [join [lrange $bad 0 3] "; "]
}

test model_reads_the_chains_of_the_sizes_file {
    set ch [::nabra::sizes_chains $::sizesfile]
    set t [derivation_table $::sizeout]
    regexp {chosen: nc = (\d+)} $::sizeout -> nc
    assert {[llength [dict get $ch lsegs]] == 6} "PTAT [llength [dict get $ch lsegs]] segments"
    assert {[llength [dict get $ch csega]] == $nc && [llength [dict get $ch csegb]] == $nc} "CTAT [llength [dict get $ch csega]] + [llength [dict get $ch csegb]] segments, nc $nc"
    set f [file join $::work sizes_norole.tsv]
    set keep {}
    foreach l [split [slurp $::sizesfile] \n] { if {![string match "XRA1\t*\trole\t*" $l]} { lappend keep $l } }
    spit $f [join $keep \n]
    set msg [expect_fail {::nabra::sizes_chains $f} "*XRA1 has no role line*"]
    say $msg
}

# ------------------------------------------------------------------ the model: hand checks
# Independent hand calculation of the Banba core with an ideal pnp (IS, NF only), numbers
# written out here from the kit's text:
#   res_xhigh_po_0p35: w = 0.35, rs = 2000 ohm/sq, weff = w - 0.056 = 0.294,
#   body = rs*(l-0.0592)/(weff - 0.0672*(0.69-0.35)), heads 2 x 188.2/(weff - 0.0672*0.34 + 1.41)
#   heads tc -4.3e-4, -1.3e-5; body tc1 = -1.47e-3 - 5e-7*2000, tc2 = 2.7e-6, tnom 25
#   pnp: IS = 7.1190e-18 * 1.0046, NF = 1.000 * 1.0009 (tnf1 5.972e-6, tnf2 -3e-8), EG 1.125,
#   XTI 5, tnom 30 C
# and the model's design values (sizing/model.tcl): Q2 8 units, output 2 legs, the OTA's offset
# nota*kT/q*ln(ota_ratio). Solved by bisection on I(Q2):
#   V(B) = NF*Vt*ln(I2/(8*IS)) + I2*R_ptat, V(A) = V(B) - Vos, I1 = IS*exp(V(A)/(NF*Vt)),
#   I2 + V(B)/R_C = I1 + V(A)/R_C, I_master = 2*(I1 + V(A)/R_C).
proc hand_imaster {T rm l n1 nc} {
    set k 1.380649e-23; set q 1.602176634e-19
    set wc [expr {0.35-0.056-0.0672*0.34}]
    set body [expr {2000.0*($l-0.0592)/$wc}]
    set head [expr {188.2/($wc+1.41)}]
    set dt [expr {$T-25.0}]
    set head [expr {$head*(1-4.3e-4*$dt-1.3e-5*$dt*$dt)}]
    if {$rm eq "tc"} { set body [expr {$body*(1+(-1.47e-3-5e-7*2000)*$dt+2.7e-6*$dt*$dt)}] }
    set R1 [expr {$n1*($body+2*$head)}]
    set RC [expr {$nc*($body+2*$head)}]
    set Tk [expr {$T+273.15}]; set Tn 303.15
    set vt [expr {$k*$Tk/$q}]
    set d30 [expr {$T-30.0}]
    set nf [expr {1.0009*(1+5.972e-6*$d30-3e-8*$d30*$d30)}]
    set is [expr {7.1190e-18*1.0046*exp(($Tk/$Tn-1)*1.125/$vt+5*log($Tk/$Tn))}]
    set d $::nabra::design
    set vos [expr {[dict get $d nota]*$vt*log([dict get $d ota_ratio])}]
    set lo 1e-12; set hi 1e-6
    for {set i 0} {$i < 200} {incr i} {
        set i2 [expr {sqrt($lo*$hi)}]
        set vb [expr {$nf*$vt*log($i2/(8*$is))+$i2*$R1}]
        set va [expr {$vb-$vos}]
        set i1 [expr {$is*exp($va/($nf*$vt))}]
        if {$i2+$vb/$RC-$i1-$va/$RC > 0} { set lo $i2 } else { set hi $i2 }
    }
    return [expr {2*($i1+$va/$RC)}]
}

test hand_check_ideal_27C_with_the_ctat_term {
    ::nabra::kit_open -kit sky130A -corner tt
    ::nabra::set_design lsegs [lrepeat 6 87.2] csega [lrepeat 28 87.2] csegb [lrepeat 28 87.2]
    set ::nabra::ideal_bjt 1
    set bad {}
    foreach rm {kit tc} {
        set m [imaster 27 $rm]
        set h [hand_imaster 27 $rm 87.2 6 28]
        say [format "%s: model %.4f nA, hand %.4f nA" $rm [expr {$m*1e9}] [expr {$h*1e9}]]
        if {abs($m/$h-1) > 0.001} { lappend bad [format "%s: model %.4f nA, hand %.4f nA" $rm [expr {$m*1e9}] [expr {$h*1e9}]] }
    }
    set ::nabra::ideal_bjt 0
    assert {[llength $bad] == 0} [join $bad "; "]
}

test hand_check_full_model_27C {
    # the full pnp model (reverse Early effect, base current) against the ideal hand value
    ::nabra::set_design lsegs [lrepeat 6 87.2] csega [lrepeat 28 87.2] csegb [lrepeat 28 87.2]
    foreach rm {kit tc} {
        set r [expr {[imaster 27 $rm]/[hand_imaster 27 $rm 87.2 6 28]}]
        assert {$r > 1.0 && $r < 1.03} "$rm: full model / hand ideal = $r"
    }
}

test model_against_ngspice_operating_points {
    # V(A) (the CTAT voltage), the OTA offset, both pnp currents and the master current against
    # ngspice operating points of the same core (tests/cases/sizing/core_op_ngspice.tsv)
    ::nabra::set_design lsegs [lrepeat 6 87.2] csega [lrepeat 28 87.2] csegb [lrepeat 28 87.2]
    set n 0
    foreach line [split [slurp [file join $::cases core_op_ngspice.tsv]] \n] {
        if {$line eq "" || [string index $line 0] eq "#"} continue
        lassign [split $line \t] rm T va vos i1 i2 im
        set s [::nabra::solve $T $rm]
        set e [list [expr {([dict get $s va]-$va)*1e3}] [expr {([dict get $s vos]-$vos)*1e3}] \
            [expr {[dict get $s i1]/$i1-1}] [expr {[dict get $s i2]/$i2-1}] [expr {[dict get $s imaster]/$im-1}]]
        lassign $e dva dvos e1 e2 em
        say [format "%s %4g C: V(A) %+.2f mV, Vos %+.3f mV, I(Q1) %+.2f %%, I(Q2) %+.2f %%, I_master %+.2f %%" $rm $T $dva $dvos [expr {$e1*100}] [expr {$e2*100}] [expr {$em*100}]]
        assert {abs($dva) < 1.0 && abs($dvos) < 0.3 && abs($e1) < 0.01 && abs($e2) < 0.01 && abs($em) < 0.005} "$rm at $T C off: $e"
        incr n
    }
    assert {$n == 6} "expected 6 reference rows, got $n"
}

test model_slope_and_scale {
    ::nabra::set_design lsegs [lrepeat 6 87.2] csega [lrepeat 28 87.2] csegb [lrepeat 28 87.2]
    # at nc = 28 the kit model falls with temperature (the CTAT branch outweighs), the tc model rises
    set rk [expr {[imaster 85 kit]/[imaster -20 kit]}]
    set rt [expr {[imaster 85 tc]/[imaster -20 tc]}]
    assert {$rk > 0.84 && $rk < 0.90 && $rt > 1.10 && $rt < 1.18} "ratios kit $rk tc $rt"
    # every resistor halved: the PTAT current doubles, the CTAT current a little more (V(A) rises
    # by n kT/q ln 2 at twice the current)
    set i1 [imaster 27 kit]
    ::nabra::set_design lsegs [lrepeat 6 43.6] csega [lrepeat 28 43.6] csegb [lrepeat 28 43.6]
    set i2 [imaster 27 kit]
    assert {$i2/$i1 > 2.0 && $i2/$i1 < 2.1} "half the length gave [expr {$i2/$i1}] x the current"
    # the CTAT branch removed: PTAT only, rising with temperature, about a third of the current
    ::nabra::set_design lsegs [lrepeat 6 87.2] csega {} csegb {}
    set ip [imaster 27 kit]
    assert {$ip/$i1 > 0.30 && $ip/$i1 < 0.40 && [imaster 85 kit] > [imaster -20 kit]} "without CTAT: [expr {$ip/$i1}] x, not PTAT"
    # the CTAT branch doubled (nc halved): about two thirds more
    ::nabra::set_design lsegs [lrepeat 6 87.2] csega [lrepeat 14 87.2] csegb [lrepeat 14 87.2]
    set id [imaster 27 kit]
    assert {$id/$i1 > 1.55 && $id/$i1 < 1.80} "nc halved: [expr {$id/$i1}] x"
    say [format "27 C, kit: design %.2f nA, resistors halved %.2f nA, no CTAT %.2f nA, CTAT doubled %.2f nA" [expr {$i1*1e9}] [expr {$i2*1e9}] [expr {$ip*1e9}] [expr {$id*1e9}]]
    ::nabra::set_design lsegs [lrepeat 6 87.2] csega [lrepeat 28 87.2] csegb [lrepeat 28 87.2]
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
# the lines of compare's output that say FAIL, and its verdict
proc verdict {out} {
    set l {}
    foreach x [split $out \n] { if {[string match *FAIL* $x] || [string match compare:* $x] || [string match *error* $x]} { lappend l $x } }
    return [join $l \n]
}

test compare_passes_on_the_real_results {
    assert {[file exists $::simres]} "results file missing: $::simres (make sim)"
    lassign [compare_run $::simres -sizes $::sizesfile] st out
    assert {$st == 0} "compare.tcl failed ($st): $out"
    assert {[regexp {compare: pass \((\d+) checks\)} $out -> n] && $n >= 8} "unexpected output: $out"
    say [lindex [split $out \n] end]
}

test compare_passes_on_the_real_temperature_sweep {
    # what make model-compare runs: the sweep bench's 22 temperatures, both resistor models
    assert {[file exists $::simres]} "results file missing: $::simres (make sim)"
    set temps [exec tclsh [file join $::root lib corners.tcl] temperature_sweep]
    lassign [compare_run $::simres -sizes $::sizesfile -bench tsweep -temps $temps] st out
    assert {$st == 0} "compare.tcl failed ($st): $out"
    # the sweep's points and its ratio, both resistor models; the DC bench's rows are compared too
    set n [expr {2 * [llength $temps] + 2}]
    assert {[regexp {compare: pass \((\d+) checks\)} $out -> got] && $got >= $n} "unexpected output: $out"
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
    lassign [compare_run [file join $cases results_good.tsv] -lseg 87.2 -nseg 6 -nc 28] st out
    assert {$st == 0} "control failed ($st): $out"
}

# each planted fault must fail for its own reason (a line of compare's output that says FAIL)
foreach {case what pattern} {
    results_doubled.tsv "the current doubled" {^\s+kit\s+27 C dc\s+.*\+9\d\.\d\d %\s+FAIL$}
    results_halved.tsv "the current halved" {^\s+kit\s+27 C dc\s+.*-5\d\.\d\d %\s+FAIL$}
    results_reversed.tsv "the slope reversed" {^\s+kit\s+I\(85\)/I\(-20\) .*FAIL$}
    results_tc_dropped.tsv "the tc model not restored" {^\s+tc\s+I\(85\)/I\(-20\) .*FAIL$}
} {
    test "compare_fails_on [file rootname $case]" [string map [list @C@ $case @P@ $pattern @W@ $what] {
        lassign [compare_run [file join $::cases @C@] -lseg 87.2 -nseg 6 -nc 28] st out
        assert {$st == 1} "status $st on @W@: $out"
        assert {[regexp -line {@P@} $out]} "failed for another reason: $out"
        say [verdict $out]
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
        lassign [run_cmd tclsh $::comparetcl -results [file join $::cases @C@] -lseg 87.2 -out $out] st msg
        assert {$st == 2} "compare.tcl did not refuse (status $st): $msg"
        assert {[string match {@P@} $msg]} "unclear message: $msg"
        assert {![file exists $out]} "a stale comparison file survived"
        say $msg
    }]
}

# just past each tolerance of the comparison (2 %), one point or one ratio at a time (made from
# the planted control, which sits 0.01 to 0.13 % below the model at 87.2 um; its ratios 0.08 %
# (tc) and 0.11 % (kit) below): a point at 27 C scaled to about 2.1 % above the model fails and to
# 1.8 % above passes (27 C does not enter the ratio); a ratio off by about 2.1 % fails and by
# 1.7 % passes with every point inside 2 %.
proc scaled_results {name scales {bench dc}} {
    set out {}
    foreach l [split [slurp [file join $::cases results_good.tsv]] \n] {
        set c [split $l \t]
        if {[llength $c] == 8 && [lindex $c 3] eq "dc" && [lindex $c 4] eq "imaster"} {
            set key [lindex $c 2]/[lindex $c 5]
            if {[dict exists $scales $key]} { lset c 7 [expr {[lindex $c 7] * [dict get $scales $key]}] }
            lset c 3 $bench
            set l [join $c \t]
        }
        lappend out $l
    }
    set f [file join $::work $name.tsv]
    spit $f "[join $out \n]\n"
    return $f
}
foreach {name scales want} {
    point_past     {kit/27 1.022}               1
    point_inside   {kit/27 1.019}               0
    point_low_past {tc/27 0.979}                1
    ratio_past     {tc/85 1.011 tc/-20 0.989}   1
    ratio_inside   {tc/85 1.009 tc/-20 0.991}   0
    ratio_low_past {kit/85 0.989 kit/-20 1.011} 1
} {
    test "compare_tolerance_$name" [string map [list @N@ $name @S@ $scales @W@ $want] {
        lassign [compare_run [scaled_results @N@ {@S@}] -lseg 87.2 -nseg 6 -nc 28] st out
        assert {$st == @W@} "status $st, expected @W@: $out"
        if {@W@} { say [verdict $out] }
    }]
}

# the temperature sweep bench's rows: compared when present, next to the DC bench's
test compare_reads_temperature_sweep_rows_too {
    # planted: the control's tt rows, once as the DC bench and once as bench tsweep (the same
    # values at the same temperatures), then one tsweep point 3 % off
    set dc [slurp [file join $::cases results_good.tsv]]
    set sw [slurp [scaled_results sweep_same {} tsweep]]
    set f [file join $::work sweep_both.tsv]
    spit $f "$dc$sw"
    lassign [compare_run $f -lseg 87.2 -nseg 6 -nc 28] st out
    assert {$st == 0 && [regexp {compare: pass \(14 checks\)} $out]} "status $st: $out"
    assert {[regexp -line {^\s+tc\s+85 C tsweep\s+.*pass$} $out]} "no tsweep point compared: $out"
    set sw [slurp [scaled_results sweep_off {tc/-20 1.03} tsweep]]
    spit $f "$dc$sw"
    lassign [compare_run $f -lseg 87.2 -nseg 6 -nc 28] st out
    assert {$st == 1 && [regexp -line {^\s+tc\s+-20 C tsweep\s+.*FAIL$} $out]} "status $st: $out"
    say [verdict $out]
    # and the sweep as the required bench, the DC rows then compared beside it
    lassign [compare_run $f -lseg 87.2 -nseg 6 -nc 28 -bench tsweep] st out
    assert {$st == 1 && [regexp -line {^\s+tc\s+-20 C tsweep\s+.*FAIL$} $out]} "status $st: $out"
    lassign [compare_run [file join $::cases results_good.tsv] -lseg 87.2 -bench tsweep] st out
    assert {$st == 2 && [string match "*has no row 'sch tt kit tsweep imaster -20 1.8'*" $out]} "status $st: $out"
}

test compare_rejects_missing_sizes {
    lassign [compare_run [file join $cases results_good.tsv] -sizes [file join $work no_sizes.tsv]] st out
    assert {$st == 2 && [string match "*sizes file missing*" $out]} "status $st: $out"
    say [errors $out]
}

# ------------------------------------------------------------------ planted CTAT faults, simulated
# A copy of the flow's sources with one fault patch applied to the schematic; the DC bench runs
# on it at tt, -20/27/85 C, for both resistor models at once (two ngspice runs side by side), the
# supply at its two ends only and no compliance sweep (the comparison reads 1.8 V). Returns the
# results file holding both models' rows.
proc planted_results {name patch} {
    set c [file join $::work $name]
    file mkdir $c
    foreach d {xschem lib bench spec signoff} { file copy [file join $::root $d] [file join $c $d] }
    set pf [file join $::root tests faults $patch]
    if {![file exists $pf]} { error "fault patch missing: $pf" }
    if {![string match "DELIBERATE TEST BUG*" [lindex [split [slurp $pf] \n] 0]]} { error "$patch does not say in its first line that it is a deliberate test bug" }
    if {[catch {exec patch -p1 --batch --forward -d $c < $pf} msg]} { error "patch $patch did not apply: $msg" }
    if {[catch {exec tclsh [file join $c xschem netlist.tcl] [file join $c xschem tb_nabra_ptat_dc.sch] [file join $c out] tb.spice} msg]} {
        error "netlist of the patched schematic: $msg"
    }
    set tb [file join $c out tb.spice]
    set chans {}
    foreach rm {kit tc} {
        lappend chans $rm [open |[list tclsh [file join $c bench run.tcl] -view sch -corner tt -resmodel $rm -bench dc \
            -out [file join $c run_$rm] -tb $tb -dut $tb -temps "-20 27 85" -vstep 1.8 -vcomp "" \
            -lib [file join $::root build models tt.lib.spice] 2>@1] r]
    }
    set err {}
    foreach {rm ch} $chans {
        set text [read $ch]
        if {[catch {close $ch} m]} { lappend err "$rm: $m [string range $text end-300 end]" }
    }
    if {[llength $err]} { error "the DC bench failed on the planted circuit: [join $err {; }]" }
    set all ""
    foreach rm {kit tc} { append all [slurp [file join $c run_$rm results.tsv]] }
    spit [file join $c results.tsv] $all
    return [list [file join $c results.tsv] $tb]
}

# the PTAT segment length of a netlist (the first segment from B by connection)
proc ptat_length {tb} {
    set net [netlist_instances $tb]
    set inst [lindex [dict get [netlist_chains $net] ptat] 0]
    return [dict get [lindex [dict get $net $inst] 1] L]
}

test compare_fails_on_ctat_branch_removed {
    lassign [planted_results ctat_removed ctat_removed.patch] res tb
    assert {[regexp {CTAT_CUT} [slurp $tb]]} "the patch did not reach the netlist"
    lassign [compare_run $res -sizes $::sizesfile] st out
    assert {$st == 1} "status $st on the CTAT branch removed: $out"
    foreach rm {kit tc} {
        foreach T {-20 27 85} {
            assert {[regexp -line "^\\s+$rm\\s+$T C dc\\s+.*-\[5-7\]\\d\\.\\d\\d %\\s+FAIL\$" $out]} "$rm at $T C not failed as about a third: $out"
        }
    }
    say [verdict $out]
    # and the model given the planted circuit (no CTAT resistor) follows ngspice
    lassign [compare_run $res -lseg [ptat_length $tb] -nseg 6 -nc 0] st out
    assert {$st == 0} "the model without CTAT does not follow the planted circuit ($st): $out"
    say "model with nc = 0: [lindex [split $out \n] end]"
}

test compare_fails_on_ctat_branch_doubled {
    lassign [planted_results ctat_doubled ctat_doubled.patch] res tb
    set net [netlist_instances $tb]
    assert {[llength [dict get [netlist_chains $net] ctat_a]] == 14} "the patch did not halve the CTAT resistor"
    lassign [compare_run $res -sizes $::sizesfile] st out
    assert {$st == 1} "status $st on the CTAT branch doubled: $out"
    foreach rm {kit tc} {
        assert {[regexp -line "^\\s+$rm\\s+27 C dc\\s+.*\\+\[56\]\\d\\.\\d\\d %\\s+FAIL\$" $out]} "$rm at 27 C not failed as about two thirds more: $out"
    }
    say [verdict $out]
}

harness_done

#!/usr/bin/env tclsh
# Tests of the sizing script (sizing/size.tcl, with its sizing of the distribution tree), the Tcl
# model of the Banba core (sizing/model.tcl) and the model-to-ngspice comparison
# (sizing/compare.tcl).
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

# the differences between a sizes file (and size.tcl's printed devices) and a netlist
proc size_differences {net tsv pr} {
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
    return $bad
}

test sizes_agree_with_schematic {
    set bad [size_differences [netlist_instances $schnet] [sizes_of $::sizesfile] [printed_devices $::sizeout]]
    if {[llength $bad]} { say "[llength $bad] differences, first: [lindex $bad 0]" }
    assert {[llength $bad] == 0} [join [lrange $bad 0 5] "; "]
}

test sizes_comparison_catches_a_tree_device_off {
    # planted: one tree device's W in the netlist half a step off, and one feed's m; each found
    set net [netlist_instances $schnet]
    set tsv [sizes_of $::sizesfile]
    set pr [printed_devices $::sizeout]
    foreach {inst k v want} {XMK2B W 7.0 "XMK2B W=6.5 sized, 7.0 in the schematic" XMP3C W 31.5 "XMP3C W=32 sized, 31.5 in the schematic"
                             XMFA m 1 "XMFA m=2 sized, 1 in the schematic"} {
        set bad $net
        lassign [dict get $bad $inst] model params nodes
        dict set params $k $v
        dict set bad $inst [list $model $params $nodes]
        set diff [size_differences $bad $tsv $pr]
        assert {$diff eq [list $want]} "planted $inst $k=$v: $diff"
        say [lindex $diff 0]
    }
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

# ------------------------------------------------------------------ the distribution tree
# size.tcl derives the tree's units for the mismatch row and predicts each output's figure (its
# rms deviation, over the samples, from the mean of the eight 20 nA outputs of the same sample).
# Here: the units found by connection in the schematic against the sizes' roles; the measured
# inputs of the derivation (k of the source stack, the mismatch coefficients) measured again in
# ngspice; the figure formula against a Monte Carlo in Tcl; the predicted figure against the
# measured one, from per-sample currents (quantities isrc<k>_s<n>, isnk<k>_s<n>: the current each
# source delivers and each sink draws, positive): the planted-from-ngspice fixture
# tests/cases/sizing/tree_mc_ngspice.tsv (its header says how it was made), and the flow's own
# Monte Carlo results when its bench prints them. Within a factor 0.6 .. 1.6 of the prediction,
# each output: a figure off by 2 either way fails.
set tree_outs {isrc1 isrc2 isrc3 isrc4 isnk1 isnk2 isnk3 isnk4}
set tree_fix [file join $cases tree_mc_ngspice.tsv]
set tree_lo 0.6
set tree_hi 1.6

# a plain positive number (not nan, inf or garbled)
proc positive {v} {
    return [expr {[regexp {^[+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$} $v] && $v > 0}]
}

# size.tcl's prediction {source sink} (%), from its printed output
proc tree_prediction {out} {
    if {![regexp {Tree prediction \(tt, 27 C[^)]*\): source (\S+) %, sink (\S+) %} $out -> s k]} {
        error "size.tcl printed no tree prediction line"
    }
    foreach v [list $s $k] {
        if {![positive $v]} { error "tree prediction '$v' is not a positive number" }
    }
    return [list $s $k]
}

# a printed number of size.tcl: the first match of PATTERN's group
proc printed {out pattern what} {
    if {![regexp $pattern $out -> v] || ![string is double -strict $v]} { error "size.tcl printed no $what" }
    return $v
}

# per-sample currents of the eight outputs in a results file, rows of WHO {view corner resmodel},
# bench mc, 27 C, supply VDD: dict output -> dict sample -> current. Fails on a missing file, a
# line that is not 8 tab-separated fields, a value that is not a positive number (nan: unmeasured),
# a sample given twice, an output missing, or outputs with other sample sets.
proc tree_samples {file who vdd} {
    if {![file exists $file]} { error "results file missing: $file" }
    set d {}
    set n 0
    foreach l [split [slurp $file] \n] {
        incr n
        if {[string trim $l] eq "" || [string index $l 0] eq "#"} continue
        set f [split $l \t]
        if {[llength $f] != 8} { error "$file line $n: expected 8 fields: '$l'" }
        lassign $f v c r b q t s val
        if {[list $v $c $r] ne $who || $b ne "mc"} continue
        if {![regexp {^(isrc[1-4]|isnk[1-4])_s([0-9]+)$} $q -> o k]} continue
        if {![string is double -strict $t] || ![string is double -strict $s]} { error "$file line $n: temperature or supply not a number: '$l'" }
        if {$t != 27 || abs($s - $vdd) > 1e-9} continue
        if {![positive $val]} { error "$file line $n: $q = '$val' is not a measured positive current" }
        if {[dict exists $d $o $k]} { error "$file: $q at $vdd V given twice" }
        dict set d $o $k $val
    }
    set keys ""
    foreach o $::tree_outs {
        if {![dict exists $d $o]} { error "$file: no sample of $o at 27 C, $vdd V ($who)" }
        set ks [lsort -integer [dict keys [dict get $d $o]]]
        if {$keys eq ""} { set keys $ks } elseif {$ks ne $keys} { error "$file: $o has other samples than [lindex $::tree_outs 0] at $vdd V" }
    }
    if {[llength $keys] < 2} { error "$file: fewer than 2 samples at $vdd V" }
    return $d
}

# each output's figure (%): 100 sqrt(mean over the samples of ((I - m)/m)^2), m the mean of the
# eight outputs of the same sample
proc tree_measured {d} {
    set keys [dict keys [dict get $d [lindex $::tree_outs 0]]]
    set acc {}
    foreach o $::tree_outs { dict set acc $o 0.0 }
    foreach k $keys {
        set m 0.0
        foreach o $::tree_outs { set m [expr {$m + [dict get $d $o $k]/8.0}] }
        foreach o $::tree_outs { dict set acc $o [expr {[dict get $acc $o] + (([dict get $d $o $k] - $m)/$m)**2}] }
    }
    set fig {}
    foreach o $::tree_outs { dict set fig $o [expr {100*sqrt([dict get $acc $o]/[llength $keys])}] }
    return $fig
}

# measured against predicted {source sink}: dict ratio (output -> measured/predicted), bad
# (outputs outside lo..hi), greatest and least {output ratio}
proc tree_compare {fig pred lo hi} {
    lassign $pred ps pk
    set res [dict create bad {} greatest {} least {}]
    foreach o $::tree_outs {
        set p [expr {[string match isrc* $o] ? $ps : $pk}]
        set r [expr {[dict get $fig $o]/$p}]
        dict set res ratio $o $r
        if {!($r >= $lo && $r <= $hi)} { dict lappend res bad $o }
        if {[dict get $res greatest] eq "" || $r > [lindex [dict get $res greatest] 1]} { dict set res greatest [list $o $r] }
        if {[dict get $res least] eq "" || $r < [lindex [dict get $res least] 1]} { dict set res least [list $o $r] }
    }
    return $res
}

proc tree_report {fig res} {
    set l {}
    foreach o $::tree_outs { lappend l [format "%s %.3f %% (x %.2f)" $o [dict get $fig $o] [dict get $res ratio $o]] }
    return [join $l ", "]
}

# the whole check on one results file: an error unless every output is within lo..hi
proc tree_check {file who vdd pred} {
    set fig [tree_measured [tree_samples $file $who $vdd]]
    set res [tree_compare $fig $pred $::tree_lo $::tree_hi]
    if {[llength [dict get $res bad]]} {
        error "outside $::tree_lo..$::tree_hi x the prediction: [dict get $res bad] ([tree_report $fig $res])"
    }
    return [list $fig $res]
}

# the tree's units by connection in a netlist: from each output pin (or from G for the feed and
# the diode) through the diffusion terminals of one device after another to the rail; dict unit
# -> {instances}. Fails on a branch (two devices at one step), a dead end, or a gate not on the
# unit's gate line (O for the pfet units, G for the nfet units).
proc netlist_tree_units {net} {
    set units {}
    foreach {unit start pol rail gate} {src1 ISRC1 pfet VDD O src2 ISRC2 pfet VDD O src3 ISRC3 pfet VDD O src4 ISRC4 pfet VDD O
                                        feed G pfet VDD O diode G nfet VSS G
                                        snk1 ISNK1 nfet VSS G snk2 ISNK2 nfet VSS G snk3 ISNK3 nfet VSS G snk4 ISNK4 nfet VSS G} {
        set node $start; set path {}
        while {$node ne $rail} {
            set hits {}
            dict for {inst d} $net {
                lassign $d model params nodes
                if {![string match *${pol}_g5v0d10v5 $model] || $inst in $path} continue
                lassign $nodes dn gn sn
                if {$dn eq $node || $sn eq $node} { lappend hits $inst }
            }
            if {[llength $hits] != 1} { error "$unit: [llength $hits] $pol devices on node $node ([join $hits { }])" }
            set inst [lindex $hits 0]
            lassign [lindex [dict get $net $inst] 2] dn gn sn
            if {$gn ne $gate} { error "$unit: $inst has its gate on $gn, not $gate" }
            lappend path $inst
            set node [expr {$dn eq $node ? $sn : $dn}]
            if {[llength $path] > 8} { error "$unit: no way to $rail from $start" }
        }
        dict set units $unit $path
    }
    return $units
}

test tree_units_by_connection_agree_with_the_sizes {
    set units [netlist_tree_units [netlist_instances $::schnet]]
    set tsv [sizes_of $::sizesfile]
    set bad {}
    dict for {unit insts} $units {
        set sized {}
        dict for {inst d} $tsv {
            if {[dict exists $d params role] && [dict get $d params role] eq $unit} { lappend sized $inst }
        }
        if {[lsort $sized] ne [lsort $insts]} { lappend bad "$unit: sized [lsort $sized], drawn [lsort $insts]" }
        if {[llength $insts] != 3} { lappend bad "$unit: [llength $insts] devices in the stack, 3 sized" }
    }
    say "units: [join [lmap {u i} $units {string cat $u " " [join $i +]}] {, }]"
    assert {[llength $bad] == 0} [join $bad "; "]
    # the sizes (W, L, m) of these instances against the schematic: sizes_agree_with_schematic
    # holds every instance; here that the tree's 30 are among them
    assert {[llength [concat {*}[dict values $units]]] == 30} "not 30 tree devices"
}

test tree_units_check_fails_on_a_unit_drawn_otherwise {
    # planted: a netlist copy whose sink 3 lower device has its gate on O; and one where the
    # feed's cascode drain is moved off G (the feed then has no device on G)
    set net [netlist_instances $::schnet]
    set bad $net
    lassign [dict get $bad XMK3A] m p n
    dict set bad XMK3A [list $m $p [lreplace $n 1 1 O]]
    say [expect_fail {netlist_tree_units $bad} "*snk3: XMK3A has its gate on O, not G*"]
    set bad $net
    lassign [dict get $bad XMFC] m p n
    dict set bad XMFC [list $m $p [lreplace $n 0 0 GX]]
    say [expect_fail {netlist_tree_units $bad} "*feed: 0 pfet devices on node G*"]
}

test tree_prediction_is_printed {
    lassign [tree_prediction $::sizeout] ps pk
    say "predicted figure: source $ps %, sink $pk %"
    assert {$ps > 0.3 && $ps < 3 && $pk > 0.3 && $pk < 3} "prediction $ps / $pk % out of any sense"
    # a garbled or missing line fails the parser
    expect_fail {tree_prediction [string map {"Tree prediction" "Tree predicton"} $::sizeout]} "*no tree prediction*"
    expect_fail {tree_prediction [regsub {(Tree prediction [^\n]*source )\S+ %} $::sizeout {\1O.9 %}]} "*not a positive number*"
}

# the formula of the figure (::size::tree_figures) against a Monte Carlo of the tree's error
# terms in Tcl: sources p_i, the feed f (2 units), the diode g (2 units), sinks n_j; source i is
# p_i, sink j is f - g + n_j. Unequal unit sigmas in both orders (a swap of the source and sink
# terms, or of 15/16 and 3/16, fails).
proc tree_mc_tcl {sp sn nsamp seed} {
    expr {srand($seed)}
    set gauss {apply {{} { expr {sqrt(-2.0*log(1.0-rand()))*cos(6.283185307179586*rand())} }}}
    set acc [lrepeat 8 0.0]
    for {set s 0} {$s < $nsamp} {incr s} {
        set f [expr {$sp/sqrt(2.0)*[{*}$gauss]}]
        set g [expr {$sn/sqrt(2.0)*[{*}$gauss]}]
        set x {}
        for {set i 0} {$i < 4} {incr i} { lappend x [expr {$sp*[{*}$gauss]}] }
        for {set i 0} {$i < 4} {incr i} { lappend x [expr {$f - $g + $sn*[{*}$gauss]}] }
        set m [expr {[tcl::mathop::+ {*}$x]/8.0}]
        set i 0
        foreach v $x { lset acc $i [expr {[lindex $acc $i] + ($v - $m)**2}]; incr i }
    }
    set src 0.0; set snk 0.0
    for {set i 0} {$i < 4} {incr i} {
        set src [expr {$src + sqrt([lindex $acc $i]/$nsamp)/4}]
        set snk [expr {$snk + sqrt([lindex $acc $i+4]/$nsamp)/4}]
    }
    return [list $src $snk]
}

test tree_figure_formula_against_a_tcl_monte_carlo {
    set si [interp create]
    $si eval [list source $::sizetcl]
    foreach {sp sn} {1.0 0.3 0.3 1.0 0.85 0.84} {
        lassign [$si eval [list ::size::tree_figures $sp $sn]] fs fk
        lassign [tree_mc_tcl $sp $sn 40000 7] ms mk
        say [format "unit sigmas %.2f / %.2f: formula source %.4f sink %.4f, Tcl Monte Carlo (40000) %.4f / %.4f" $sp $sn $fs $fk $ms $mk]
        assert {abs($fs/$ms - 1) < 0.02 && abs($fk/$mk - 1) < 0.02} "formula off the Monte Carlo"
    }
    # the unequal cases tell the two apart: the larger unit sigma goes with its own outputs
    lassign [$si eval {::size::tree_figures 1.0 0.3}] a b
    assert {$a > 0.9 && $b < 0.6} "source/sink terms swapped: $a $b"
    interp delete $si
}

# the k of the source stack and the mismatch coefficients, measured again in ngspice
proc tree_ngspice {name deck} {
    set dir [file join $::work $name]
    file mkdir $dir
    file copy -force [file join $::env(PDK_ROOT) sky130A libs.tech ngspice spinit] [file join $dir .spiceinit]
    spit [file join $dir deck.spice] $deck
    lassign [run_cmd sh -c "cd [list $dir] && ngspice -b deck.spice > ngspice.log 2>&1"] st out
    if {$st != 0} { error "ngspice failed ($st) in $dir" }
    return [slurp [file join $dir ngspice.log]]
}

test tree_k_against_ngspice {
    set lib [file join $::root build models tt.lib.spice]
    assert {[file exists $lib]} "model slice missing: $lib (make slices)"
    set k [printed $::sizeout {k = (\S+) measured} "k of the source stack"]
    set wex [printed $::sizeout {W = (\S+) -> \S+ \(nearest} "exact source W"]
    set wsz [printed $::sizeout {W = \S+ -> (\S+) \(nearest} "source W"]
    set tsv [sizes_of $::sizesfile]
    set wc [dict get $tsv XMP1C params W]
    # the gate line set for 25 nA in one output unit (XMOT/XMOC's unit), the stack at W 15 and 16
    set deck "* k of the source stack\n.lib $lib tt\n.param wb=15\nVDD vdd 0 1.8\nVO o 0 0.7734\n"
    append deck "XU1 nu o vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=10 L=20 nf=1\nXU2 du o nu vdd sky130_fd_pr__pfet_g5v0d10v5 W=4 L=1 nf=1\nVU du 0 0.9\n"
    append deck "XS1 s1 o vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W={wb} L=20 nf=1\nXS2 s2 o s1 vdd sky130_fd_pr__pfet_g5v0d10v5 W={wb} L=20 nf=1\n"
    append deck "XS3 ds o s2 vdd sky130_fd_pr__pfet_g5v0d10v5 W=$wc L=1 nf=1\nVS ds 0 0.9\n"
    append deck ".control\noption temp=27\nforeach w 15 16\n  alterparam wb=\$w\n  reset\n  option temp=27\n  let vg = 0.7734\n  let it = 0\n"
    append deck "  while it lt 30\n    alter VO dc=vg\n    op\n    let vg = vg + 0.0334*ln(i(VU)/25e-9)\n    let it = it + 1\n    destroy all\n  end\n"
    append deck "  alter VO dc=vg\n  op\n  echo KSTACK \$w \$&i(VU) \$&i(VS)\n  destroy all\nend\n.endc\n.end\n"
    set log [tree_ngspice tree_k $deck]
    set r {}
    foreach l [split $log \n] { if {[regexp {^KSTACK (\S+) (\S+) (\S+)} $l -> w iu is]} { dict set r $w [list $iu $is] } }
    assert {[dict size $r] == 2} "ngspice printed [dict size $r] of 2 stack points"
    lassign [dict get $r 15] iu15 is15
    lassign [dict get $r 16] iu16 is16
    assert {abs($iu15/25e-9 - 1) < 1e-3 && abs($iu16/25e-9 - 1) < 1e-3} "the output unit not at 25 nA: $iu15 $iu16"
    set r15 [expr {$is15/$iu15}]; set r16 [expr {$is16/$iu16}]
    set wneed [expr {15 + (0.8 - $r15)/($r16 - $r15)}]
    set kmeas [expr {$wneed/16.0}]
    say [format "ngspice: stack/unit %.5f at W 15, %.5f at W 16 -> 0.8 at W %.3f, k %.4f; size.tcl k %s, W %s -> %s" $r15 $r16 $wneed $kmeas $k $wex $wsz]
    assert {abs($kmeas/$k - 1) < 0.005} "k measured $kmeas, size.tcl's $k"
    assert {abs($wneed/$wex - 1) < 0.005} "W for 20 nA measured $wneed, size.tcl's $wex"
}

test tree_coefficients_against_ngspice {
    # two copies of the source unit and two of the sink unit, as sized, on fixed gate voltages near
    # 20 nA; 200 samples of the fixed seed list (tt_mm slice): sigma of each pair's difference
    # times sqrt(gate area of one copy's long devices), against size.tcl's coefficients
    set lib [file join $::root build models tt_mm.lib.spice]
    assert {[file exists $lib]} "model slice missing: $lib (make slices)"
    set cp [printed $::sizeout {differ by (\S+) %\*um \(pfet\)} "pfet coefficient"]
    set cn [printed $::sizeout {and (\S+) %\*um \(nfet\) over} "nfet coefficient"]
    set tsv [sizes_of $::sizesfile]
    set seeds {}
    foreach l [split [slurp [file join $::root bench mc_seeds.tsv]] \n] {
        if {[regexp {^\d+\t(\d+)$} $l -> s]} { lappend seeds $s }
    }
    set n 200
    assert {[llength $seeds] >= $n} "seed list too short"
    set deck "* two copies of each tree unit\n.lib $lib tt_mm\nVDD vdd 0 1.8\nVO o 0 0.7734\nVG g 0 0.7653\n"
    set area {}
    foreach {u a b c pol} {p XMP1A XMP1B XMP1C pfet q XMP2A XMP2B XMP2C pfet n XMK1A XMK1B XMK1C nfet m XMK2A XMK2B XMK2C nfet} {
        set W {}; set L {}
        foreach i [list $a $b $c] { lappend W [dict get $tsv $i params W]; lappend L [dict get $tsv $i params L] }
        dict set area $u [expr {[lindex $W 0]*[lindex $L 0] + [lindex $W 1]*[lindex $L 1]}]
        if {$pol eq "pfet"} {
            append deck "X${u}1 ${u}a o vdd vdd sky130_fd_pr__pfet_g5v0d10v5 W=[lindex $W 0] L=[lindex $L 0] nf=1\n"
            append deck "X${u}2 ${u}b o ${u}a vdd sky130_fd_pr__pfet_g5v0d10v5 W=[lindex $W 1] L=[lindex $L 1] nf=1\n"
            append deck "X${u}3 d$u o ${u}b vdd sky130_fd_pr__pfet_g5v0d10v5 W=[lindex $W 2] L=[lindex $L 2] nf=1\n"
        } else {
            append deck "X${u}1 ${u}a g 0 0 sky130_fd_pr__nfet_g5v0d10v5 W=[lindex $W 0] L=[lindex $L 0] nf=1\n"
            append deck "X${u}2 ${u}b g ${u}a 0 sky130_fd_pr__nfet_g5v0d10v5 W=[lindex $W 1] L=[lindex $L 1] nf=1\n"
            append deck "X${u}3 d$u g ${u}b 0 sky130_fd_pr__nfet_g5v0d10v5 W=[lindex $W 2] L=[lindex $L 2] nf=1\n"
        }
        append deck "V$u d$u 0 0.9\n"
    }
    append deck ".control\nlet seedv = vector($n)\n"
    set k 0
    foreach s [lrange $seeds 0 [expr {$n-1}]] { append deck "let seedv\[$k\] = $s\n"; incr k }
    append deck "let k = 0\nwhile k lt $n\n  alterparam mismatch_factor=1\n  let sd = seedv\[\$&k\]\n  setseed \$&sd\n  mc_source\n  op\n"
    append deck "  echo PAIRS \$&i(Vp) \$&i(Vq) \$&i(Vn) \$&i(Vm)\n  destroy all\n  let k = k + 1\nend\n.endc\n.end\n"
    set log [tree_ngspice tree_pairs $deck]
    set dp {}; set dn {}
    foreach l [split $log \n] {
        if {[regexp {^PAIRS (\S+) (\S+) (\S+) (\S+)} $l -> p q nn m]} {
            lappend dp [expr {2*($p - $q)/($p + $q)}]
            lappend dn [expr {2*($nn - $m)/($nn + $m)}]
        }
    }
    assert {[llength $dp] == $n} "ngspice printed [llength $dp] of $n samples"
    set sd {apply {{x} {
        set mu [expr {[tcl::mathop::+ {*}$x]/double([llength $x])}]
        set s 0.0; foreach v $x { set s [expr {$s + ($v - $mu)**2}] }
        expr {100*sqrt($s/([llength $x] - 1))}
    }}}
    set mp [expr {[{*}$sd $dp]*sqrt([dict get $area p])}]
    set mn [expr {[{*}$sd $dn]*sqrt([dict get $area n])}]
    say [format "ngspice, %d samples: the source unit's copies differ by %.2f %% (%.1f %%*um), the sink unit's by %.2f %% (%.1f %%*um); size.tcl %s and %s %%*um" \
        $n [{*}$sd $dp] $mp [{*}$sd $dn] $mn $cp $cn]
    # 200 samples estimate a sigma within about 5 % (1 sigma): 15 % is three of them
    assert {abs($mp/$cp - 1) < 0.15 && abs($mn/$cn - 1) < 0.15} "coefficients measured $mp / $mn, size.tcl's $cp / $cn"
}

test tree_current_against_the_fixture {
    # the no-mismatch source and sink currents against the master output / 5 (size.tcl's
    # prediction from the rounded W) and against each other
    set r [printed $::sizeout {source unit / \(master / 5\) = (\S+)} "tree current ratio"]
    set nom {}
    foreach l [split [slurp $::tree_fix] \n] {
        set f [split $l \t]
        if {[llength $f] == 8 && [lindex $f 3] eq "mc" && [string match inom* [lindex $f 4]]} { dict set nom [lindex $f 4] [lindex $f 7] }
    }
    assert {[dict exists $nom inom] && [dict exists $nom inom_isrc1] && [dict exists $nom inom_isnk1]} "fixture lacks the no-mismatch currents"
    set rs [expr {[dict get $nom inom_isrc1]/([dict get $nom inom]/5.0)}]
    set rk [expr {[dict get $nom inom_isnk1]/[dict get $nom inom_isrc1]}]
    say [format "source / (master / 5): ngspice %.5f, size.tcl %s; sink / source %.5f" $rs $r $rk]
    assert {abs($rs/$r - 1) < 0.005} "source current ratio $rs in ngspice, $r predicted"
    assert {abs($rk - 1) < 0.005} "sinks differ from the sources by [expr {($rk-1)*100}] % without mismatch"
}

test tree_prediction_against_the_fixture {
    set pred [tree_prediction $::sizeout]
    lassign [tree_check $::tree_fix {sch tt kit} 1.8 $pred] fig res
    say "predicted source [lindex $pred 0] %, sink [lindex $pred 1] %; measured (200 samples, 27 C, 1.8 V): [tree_report $fig $res]"
    say [format "greatest %s x %.2f, least %s x %.2f" {*}[dict get $res greatest] {*}[dict get $res least]]
}

# the flow's Monte Carlo bench (CI form: tt, 27 C, both supply ends, each view): the tree's
# per-sample currents it prints
foreach view {sch pex} {
    test "tree_prediction_against_the_flow $view" [string map [list @V@ $view] {
        set pred [tree_prediction $::sizeout]
        set f [file join $::root build sim @V@ tt_kit_mc results.tsv]
        foreach vdd {1.8 3.6} {
            lassign [tree_check $f {@V@ tt kit} $vdd $pred] fig res
            say "@V@ $vdd V: [tree_report $fig $res]"
        }
    }]
}

# planted results, made here from the fixture: output O's deviation from the mean scaled by s in
# every sample (its figure becomes s times its own; the mean of the eight moves with it: I_O' =
# S (1 + s d)/(7 - s d), S the sum of the seven others, d its deviation), written with FILE's name
proc tree_plant {name scales {edit {}}} {
    set d [tree_samples $::tree_fix {sch tt kit} 1.8]
    foreach k [dict keys [dict get $d isrc1]] {
        dict for {o s} $scales {
            set m 0.0; foreach x $::tree_outs { set m [expr {$m + [dict get $d $x $k]/8.0}] }
            set io [dict get $d $o $k]
            set S [expr {8*$m - $io}]
            set dv [expr {$s*($io - $m)/$m}]
            dict set d $o $k [expr {$S*(1 + $dv)/(7 - $dv)}]
        }
    }
    set lines {}
    foreach o $::tree_outs {
        dict for {k v} [dict get $d $o] { lappend lines [join [list sch tt kit mc ${o}_s$k 27 1.8 [format %.6e $v]] \t] }
    }
    if {$edit ne ""} { set lines [{*}$edit $lines] }
    set f [file join $::work tree_$name.tsv]
    spit $f "[join $lines \n]\n"
    return $f
}

# the scale that puts output O at R times its prediction
proc tree_scale_for {o r} {
    set pred [tree_prediction $::sizeout]
    set fig [tree_measured [tree_samples $::tree_fix {sch tt kit} 1.8]]
    set p [expr {[string match isrc* $o] ? [lindex $pred 0] : [lindex $pred 1]}]
    return [expr {$r*$p/[dict get $fig $o]}]
}

# one output just past each end of the band (1 % past) fails, just inside passes, the seven
# others inside; for a source and for a sink
foreach {o side r want} {
    isrc2 high 1.616 fail  isrc2 high 1.584 pass  isrc3 low 0.594 fail  isrc3 low 0.606 pass
    isnk1 high 1.616 fail  isnk1 high 1.584 pass  isnk4 low 0.594 fail  isnk4 low 0.606 pass
} {
    test "tree_check_[dict get {fail fails pass passes} $want]_${o}_${side}_at_x$r" [string map [list @O@ $o @R@ $r @W@ $want @S@ $side] {
        set f [tree_plant @O@_@R@ [dict create @O@ [tree_scale_for @O@ @R@]]]
        set pred [tree_prediction $::sizeout]
        set fig [tree_measured [tree_samples $f {sch tt kit} 1.8]]
        set res [tree_compare $fig $pred $::tree_lo $::tree_hi]
        assert {abs([dict get $res ratio @O@]/@R@ - 1) < 1e-4} "planted ratio [dict get $res ratio @O@], wanted @R@"
        set others [lsearch -all -inline -not -exact $::tree_outs @O@]
        foreach o $others {
            set x [dict get $res ratio $o]
            assert {$x >= $::tree_lo && $x <= $::tree_hi} "the planted file moved $o out of the band too (x $x)"
        }
        set st [catch {tree_check $f {sch tt kit} 1.8 $pred} msg]
        if {"@W@" eq "fail"} {
            assert {$st == 1 && [string match "*outside*: @O@ (*" $msg]} "status $st: $msg"
            say $msg
        } else {
            assert {$st == 0} "failed inside the band: $msg"
        }
    }]
}

test tree_check_worst_and_least_in_both_orders {
    # unequal planted outputs, then the same with the two swapped: the greatest and the least
    # ratio name the right output each time
    set pred [tree_prediction $::sizeout]
    foreach {hi lo} {isrc1 isnk2 isnk2 isrc1} {
        set f [tree_plant order_$hi [dict create $hi [tree_scale_for $hi 1.5] $lo [tree_scale_for $lo 0.7]]]
        set res [tree_compare [tree_measured [tree_samples $f {sch tt kit} 1.8]] $pred $::tree_lo $::tree_hi]
        lassign [dict get $res greatest] go gr
        lassign [dict get $res least] lo_o lr
        say [format "%s at x 1.5, %s at x 0.7: greatest %s x %.3f, least %s x %.3f" $hi $lo $go $gr $lo_o $lr]
        assert {$go eq $hi && $lo_o eq $lo} "greatest $go, least $lo_o"
        assert {$gr > 1.45 && $lr < 0.75} "ratios $gr $lr"
    }
}

# a garbled, unmeasured, missing or doubled input fails the check (never a pass or a skip)
proc tree_drop {pat lines} { return [lsearch -all -inline -not -glob $lines $pat] }
proc tree_sub {pat new lines} {
    set i [lsearch -glob $lines $pat]
    return [lreplace $lines $i $i [regsub {[^\t]+$} [lindex $lines $i] $new]]
}
foreach {name edit pattern} {
    garbled_value   {tree_sub "*\tisnk3_s17\t*" 1.9x4E-08}     "*isnk3_s17 = '1.9x4E-08' is not a measured positive current*"
    nan_value       {tree_sub "*\tisrc4_s3\t*" nan}            "*isrc4_s3 = 'nan' is not a measured positive current*"
    negative_value  {tree_sub "*\tisnk1_s9\t*" -1.98E-08}      "*isnk1_s9 = '-1.98E-08' is not a measured positive current*"
    missing_sample  {tree_drop "*\tisrc2_s150\t*"}             "*isrc2 has other samples than isrc1*"
    missing_output  {tree_drop "*\tisnk4_s*"}                  "*no sample of isnk4 at 27 C, 1.8 V*"
    doubled_sample  {apply {{l} { concat $l [lsearch -all -inline -glob $l "*\tisrc1_s5\t*"] }}} "*isrc1_s5 at 1.8 V given twice*"
    short_line      {apply {{l} { lreplace $l 0 0 [join [lrange [split [lindex $l 0] \t] 0 6] \t] }}} "*expected 8 fields*"
} {
    test "tree_check_rejects_$name" [string map [list @N@ $name @E@ $edit @P@ $pattern] {
        set f [tree_plant @N@ {} {@E@}]
        set st [catch {tree_check $f {sch tt kit} 1.8 [tree_prediction $::sizeout]} msg]
        assert {$st == 1 && [string match {@P@} $msg]} "status $st: $msg"
        say $msg
    }]
}

test tree_check_rejects_a_missing_file_or_supply {
    set pred [tree_prediction $::sizeout]
    set st [catch {tree_check [file join $::work no_such_results.tsv] {sch tt kit} 1.8 $pred} msg]
    assert {$st == 1 && [string match "*results file missing*" $msg]} "status $st: $msg"
    say $msg
    set st [catch {tree_check $::tree_fix {sch tt kit} 3.6 $pred} msg]
    assert {$st == 1 && [string match "*no sample of isrc1 at 27 C, 3.6 V*" $msg]} "status $st: $msg"
    say $msg
    set st [catch {tree_check $::tree_fix {pex tt kit} 1.8 $pred} msg]
    assert {$st == 1 && [string match "*no sample of isrc1*(pex tt kit)*" $msg]} "status $st: $msg"
    # and the control: the fixture itself passes
    assert {![catch {tree_check $::tree_fix {sch tt kit} 1.8 $pred} msg]} "the fixture failed: $msg"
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

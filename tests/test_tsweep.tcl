#!/usr/bin/env tclsh
# Tests of the temperature sweep bench (bench/tsweep.tcl, bench/tsweep.control) and of the master
# current row judged over it (signoff/check_lib.tcl, signoff/check.tcl).
#  - the check on planted results (tests/cases/check/pass/ with one edit, tests/check_helpers.tcl):
#    one temperature of the sweep (45 C, not a corner temperature) just past 65 nA and 135 nA on
#    each side while the rest pass, and just inside; a missing temperature of the sweep; values
#    printed only (-40 and 125 C, the resistor corners hh and ll) out of the window; the least
#    and greatest in both orders; garbled, missing or misplaced lines;
#  - the bench on the real schematic: one point of the sweep re-simulated in a deck written here
#    (not bench/*.control) within 1 %; a step of the staircase read before the block is back at
#    its running state (a brown-out planted in a copy of the bench) caught by the validation and
#    written nan, the other steps unchanged; a non-physical current (planted) written nan and
#    failed by the check; the OTA-input limit of the validation.
# Runs on copies under build/tests/tsweep/; reads the flow's build/xschem and build/sim.
set here [file dirname [file normalize [info script]]]
source [file join $here harness.tcl]
set root $::harness::root
source [file join $root lib nabra.tcl]
source [file join $root signoff check_lib.tcl]
source [file join $here check_helpers.tcl]

set work [file join $root build tests tsweep]
file delete -force $work
file mkdir $work

set spec [check::read_spec [file join $root spec specification.tsv]]
set cond [check::conditions [check::read_corners [file join $root spec corners.tsv]]]
# the block's outputs (spec/pins.tsv), which the rows over every output judge
source [file join $root signoff signoff_lib.tcl]
dict set cond outputs [nabra::outputs [so::declared_ports [file join $root spec pins.tsv] nabra_ptat]]

# ==== the check on planted results =================================================================

# one sweep temperature (45 C) at one corner, each side of the window, each resistor model, each view
foreach {name corner vdd value want} {
    "64.99 nA (just past 65 nA)"    ss 2.5 6.499e-08  FAIL
    "65.01 nA (just inside)"        ss 2.5 6.501e-08  PASS
    "65 nA (at the limit)"          ss 1.8 6.5e-08    PASS
    "135.01 nA (just past 135 nA)"  ff 3.6 1.3501e-07 FAIL
    "134.99 nA (just inside)"       ff 3.6 1.3499e-07 PASS
} {
    foreach {rm view} {kit sch tc pex} {
        test "sweep at 45 C: $name at $corner/45C/${vdd}V ($view $rm), every other point passes -> $want" [string map [list @C@ $corner @VD@ $vdd @V@ $value @S@ $want @R@ $rm @W@ $view] {
            set other [expr {"@R@" eq "kit" ? "tc" : "kit"}]
            lassign [run_check [plant t45_@R@_@W@_@V@ {{set @W@ @C@ @R@ tsweep imaster 45 @VD@ @V@}}] {master_current}] st out table
            set l [tline $table master_current @W@ @R@ tsweep]
            assert {[dict get $l status] eq "@S@"} "tsweep part [dict get $l status]: [dict get $l figure]"
            assert {[status $table master_current @W@] eq "@S@"} "verdict [status $table master_current @W@]"
            assert {[status $table master_current @W@ @R@ dc] eq "PASS"} "dc part not PASS"
            assert {[status $table master_current @W@ $other tsweep] eq "PASS"} "$other tsweep part not PASS"
            assert {$st == ("@S@" eq "PASS" ? 0 : 1)} "exit $st with master_current in the met list"
            if {"@S@" eq "FAIL"} {
                assert {[string match "*@C@/45C/@VD@V*" [dict get $l worst]]} "the point is not named: [dict get $l worst]"
                say "check exit $st: master_current @W@ @R@ tsweep [dict get $l figure] nA ([dict get $l worst]) FAIL; verdict [status $table master_current @W@]"
            }
        }]
    }
}
test "stretch_spread is judged over the sweep too: its least at a sweep point (89.99 nA at tt/45C/1.8V) -> FAIL there" {
    set recs [list [rec tt kit dc imaster 27 1.8 1e-07] [rec tt kit tsweep imaster 45 1.8 8.999e-08] [rec tt kit tsweep imaster 50 3.6 1.05e-07]]
    set l [tline [eval_planted $recs] stretch_spread sch kit tsweep]
    assert {[dict get $l figure] eq "89.99..105" && [dict get $l status] eq "FAIL"} "[dict get $l status] [dict get $l figure]"
    assert {[string match "least tt/45C/1.8V;*" [dict get $l worst]]} "worst [dict get $l worst]"
    say "stretch_spread sch kit tsweep [dict get $l figure] nA ([dict get $l worst]) FAIL (stretch rows gate nothing)"
}

# a temperature of the sweep missing: never a pass
set mid {}
foreach t [dict get $cond tsweep] {
    if {$t != -20 && $t != 85} { lappend mid [list drop sch "sch\t*\tkit\ttsweep\timaster\t$t\t*"] }
}
foreach {name edits rm pattern} [string map [list @MID@ [list $mid]] {
    "ss/45C missing (kit, both supply ends)" {{drop sch "sch\tss\tkit\ttsweep\timaster\t45\t*"}} kit "*65 of 66 corner-temperatures; missing ss/45C*"
    "ss/45C missing its 3.6 V end (tc)" {{drop sch "sch\tss\ttc\ttsweep\timaster\t45\t3.6\t*"}} tc "*missing ss/45C at 3.6 V*"
    "every temperature but -20 and 85 C missing (kit)" @MID@ kit "*6 of 66 corner-temperatures; missing tt/-15C, *ss/80C*"
}] {
    test "sweep coverage: $name -> not a pass" [string map [list @E@ [list $edits] @R@ $rm @P@ $pattern @N@ [string map {" " _ ( "" ) "" / _ , ""} $name]] {
        lassign [run_check [plant cov_@N@ @E@] {master_current}] st out table
        set l [tline $table master_current sch @R@ tsweep]
        assert {[dict get $l status] ne "PASS"} "tsweep part [dict get $l status]"
        assert {[status $table master_current sch] ne "PASS"} "verdict [status $table master_current sch]"
        assert {[string match {@P@} [dict get $l note]]} "note: [dict get $l note]"
        assert {$st == 1} "exit $st"
        say "check exit $st: master_current sch @R@ tsweep [dict get $l status]: [dict get $l note]"
    }]
}
test "no sweep data for one resistor model -> NOT BUILT, not a pass" {
    lassign [run_check [plant no_tc_sweep {{drop pex "pex\t*\ttc\ttsweep\t*"}}] {master_current}] st out table
    assert {[status $table master_current pex tc tsweep] eq "NOT BUILT"} "tc tsweep part [status $table master_current pex tc tsweep]"
    assert {[status $table master_current pex] eq "NOT BUILT" && $st == 1} "verdict [status $table master_current pex] exit $st"
    say "check exit $st: master_current pex tc tsweep NOT BUILT: [dict get [tline $table master_current pex tc tsweep] note]"
}

# printed only: out of the window and still a pass
test "-40 C, 125 C and hh/ll values out of the window are printed, not judged -> PASS" {
    set dir [plant printed {
        {set sch:rep tt kit tsweep imaster -40 1.8 5e-08}
        {set sch:rep ff tc tsweep imaster 125 3.6 1.5e-07}
        {set pex:rep ll kit tsweep imaster 85 3.6 1.6e-07}
        {set pex:rep hh tc tsweep imaster 45 1.8 4e-08}
        {append sch "sch\ttt\tkit\ttsweep\timaster\t-40\t1.8\t5e-08"}
        {append pex "pex\tff\ttc\ttsweep\timaster\t125\t3.6\t1.5e-07"}
    }]
    lassign [run_check $dir {master_current}] st out table
    assert {$st == 0} "exit $st: $out"
    foreach view {sch pex} { assert {[status $table master_current $view] eq "PASS"} "$view [status $table master_current $view]" }
    assert {[string match "*1 values outside the specified conditions not judged*" [dict get [tline $table master_current sch kit tsweep] note]]} "the -40 C line in results.tsv not reported"
    set i [string first "Reported, not judged" $out]
    assert {$i > 0} "no section of the data reported, not judged"
    set sec [split [string range $out $i end] \n]
    foreach {view rm corner grp val} {sch kit tt -40C 50 sch tc ff 125C 150 pex kit ll -20..85C 160 pex tc hh -20..85C 40} {
        set hit [lsearch -inline -regexp $sec "^$view\\s+$rm\\s+$corner\\s+[string map {. \.} $grp]\\s"]
        assert {$hit ne ""} "no printed line $view $rm $corner $grp"
        set fig [lindex [regexp -all -inline {\S+} $hit] 4]
        assert {[string match "$val..*" $fig] || [string match "*..$val" $fig]} "$view $rm $corner $grp printed $fig, not $val nA"
        say $hit
    }
}
test "a value of a process corner within the conditions in the reported file -> exit 2 (it belongs where it is judged)" {
    lassign [run_check [plant rep_misplaced {{append sch:rep "sch\tss\tkit\ttsweep\timaster\t45\t1.8\t5e-08"}}]] st out table
    assert {$st == 2 && [string match "*belongs in results.tsv*" $out] && ![llength $table]} "exit $st: $out"
    say "check exit $st: [lindex [lsearch -all -inline [split $out \n] *ERROR*] 0]"
}

# least and greatest: the sweep alone, and the sweep with the DC bench, in both orders
test "sweep least/greatest: 80 and 120 nA in both orders" {
    set a [rec ss kit tsweep imaster 45 1.8 8e-08]
    set b [rec ff kit tsweep imaster 60 3.6 1.2e-07]
    foreach recs [list [list $a $b] [list $b $a]] {
        set l [tline [eval_planted $recs] master_current sch kit tsweep]
        assert {[dict get $l figure] eq "80..120"} "figure [dict get $l figure]"
        assert {[dict get $l worst] eq "least ss/45C/1.8V; greatest ff/60C/3.6V"} "worst [dict get $l worst]"
    }
}
test "verdict over the DC bench and the sweep: the least from the sweep, the greatest from the DC bench, in both orders" {
    set a [rec ss tc tsweep imaster 45 1.8 7e-08]
    set b [rec ff kit dc imaster 85 3.6 1.3e-07]
    set c [rec tt kit dc imaster 27 1.8 1e-07]
    foreach recs [list [list $a $b $c] [list $c $b $a]] {
        set v [tline [eval_planted $recs] master_current sch]
        assert {[dict get $v figure] eq "70..130"} "verdict figure [dict get $v figure]"
        assert {[dict get $v worst] eq "least tc:ss/45C/1.8V; greatest kit:ff/85C/3.6V"} "worst [dict get $v worst]"
    }
}

test "printed table per corner: least..greatest and the spread of the typical value, in both orders" {
    set ref [rec tt kit dc imaster 27 1.8 1e-07]
    set a [rec ss kit tsweep imaster 45 1.8 8e-08]
    set b [rec ss kit tsweep imaster 60 3.6 1.2e-07]
    foreach recs [list [list $ref $a $b] [list $b $a $ref]] {
        set rows [check::sweep_summary {sch} $recs $::cond]
        set ss [lsearch -inline -index 2 $rows ss]
        assert {[lindex $ss 3] eq "80..120" && [lindex $ss 4] eq "-20.0..+20.0" && [lindex $ss 5] eq "100"} "ss row {$ss}"
    }
    say "sch kit ss: [lrange $ss 3 end] (figure, spread in %, typical nA)"
}
test "printed reported section: least..greatest of a resistor corner over the sweep, in both orders" {
    set ref [rec tt tc dc imaster 27 1.8 1e-07]
    set a [rec hh tc tsweep imaster -20 1.8 6e-08]
    set b [rec hh tc tsweep imaster 85 3.6 1.1e-07]
    foreach rep [list [list $a $b] [list $b $a]] {
        set rows [check::reported_summary {sch} $rep [list $ref] $::cond]
        set hh [lsearch -inline -regexp $rows {^sch tc hh -20\.\.85C }]
        assert {[lindex $hh 4] eq "60..110" && [lindex $hh 5] eq "-40.0..+10.0"} "hh row {$hh}"
    }
    say "sch tc hh -20..85C: [lrange $hh 4 5] (figure, spread in %)"
}

# garbled, missing or incomplete inputs: a hard failure (exit 2), no table
foreach {name edits pattern} {
    "garbled sweep line (7 fields)" {{append sch "sch\tss\tkit\ttsweep\timaster\t45\t1e-07"}} "*fields*"
    "garbled sweep value" {{set pex ff tc tsweep imaster 45 2.5 9.1e-8x}} "*not a number*"
    "garbled reported line" {{append pex:rep "pex\thh\tkit\ttsweep\timaster\t-40\t1.8"}} "*fields*"
    "unknown corner in the reported file" {{append sch:rep "sch\thl\tkit\ttsweep\timaster\t45\t1.8\t1e-07"}} "*corner 'hl'*"
    "reported file missing" {{rmfile sch:rep}} "*reported.tsv missing*"
    "reported file empty" {{write sch:rep ""}} "*empty*"
    "one binding temperature of a resistor corner missing from the reported file" {{drop sch:rep "sch\tll\ttc\ttsweep\timaster\t27\t*"}} "*missing: tc:ll/27C/1.8V, tc:ll/27C/3.6V*"
    "125 C missing from the reported file" {{drop pex:rep "pex\tss\tkit\ttsweep\timaster\t125\t*"}} "*missing: kit:ss/125C/1.8V, kit:ss/125C/3.6V*"
    "nan in the reported file" {{set sch:rep hh kit tsweep imaster 45 1.8 nan}} "*unmeasured (nan)*"
} {
    test "$name -> exit 2" [string map [list @E@ [list $edits] @P@ $pattern @N@ [string map {" " _ ( "" ) ""} $name]] {
        lassign [run_check [plant hard_@N@ @E@]] st out table
        assert {$st == 2} "exit $st: $out"
        assert {[string match {@P@} $out]} "message: $out"
        say "check exit $st: [lindex [lsearch -all -inline [split $out \n] *ERROR*] 0]"
    }]
}
test "corners: a sweep that does not span the binding temperatures, or a reported temperature inside them -> error" {
    set c [check::read_corners [file join $::root spec corners.tsv]]
    dict set c temperature_sweep [list {-15 0 85} C]
    expect_fail { check::conditions $c } "*temperature_sweep runs from -15*"
    set c [check::read_corners [file join $::root spec corners.tsv]]
    dict set c temperature_reported [list {-40 60} C]
    expect_fail { check::conditions $c } "*reported temperature 60 C is within the binding range*"
    set c [check::read_corners [file join $::root spec corners.tsv]]
    dict set c process_reported [list {hh ss} -]
    expect_fail { check::conditions $c } "*reported corner 'ss'*"
}

# ==== the bench on the real schematic =============================================================

set TB [file join $root build xschem tb_nabra_ptat_dc.spice]
set FLOW [file join $root build sim sch results.tsv]
set VSTEP 0.3

# rows of a results file as a dict "corner rm temp vdd" -> value
proc rows_of {f} {
    set d {}
    foreach l [split [nabra::slurp [nabra::need_file $f "results"]] \n] {
        if {$l eq "" || [string index $l 0] eq "#"} continue
        lassign [split $l \t] v c r b q t vdd val
        if {$b eq "tsweep" && $q eq "imaster"} { dict set d [list $c $r [format %g $t] [format %g $vdd]] $val }
    }
    return $d
}
# runs bench/tsweep.tcl (or a copy's) at ss, tc, schematic; returns {status output}
proc sweep_run {runner out args} {
    return [run_cmd tclsh $runner -view sch -corner ss -resmodel tc -vstep $::VSTEP -out $out -tb $::TB -dut $::TB {*}$args]
}
# a copy of the flow's scripts with one patch of tests/faults applied; returns the copy's root
proc patched_copy {name patch} {
    set c [file join $::work $name]
    file mkdir $c
    foreach d {bench lib spec signoff} { file copy [file join $::root $d] [file join $c $d] }
    set pf [nabra::need_file [file join $::root tests faults $patch] "fault patch"]
    if {![string match "DELIBERATE TEST BUG*" [lindex [split [nabra::slurp $pf] \n] 0]]} { error "$patch does not say in its first line that it is a deliberate test bug" }
    if {[catch {exec patch -p1 --batch --forward -d $c < $pf} msg]} { error "patch $patch did not apply: $msg" }
    return $c
}

set REF {}
test "bench: ss, tc, schematic at 45 C (and 125 C reported): every supply step written, the 125 C ones apart" {
    lassign [sweep_run [file join $::root bench tsweep.tcl] [file join $::work ref] -temps 45 -xtemps 125] st out
    assert {$st == 0} "bench failed: $out"
    set ::REF [rows_of [file join $::work ref results.tsv]]
    set rep [rows_of [file join $::work ref reported.tsv]]
    set n [expr {int(round(([nabra::corners supply_max] - [nabra::corners supply_min]) / $::VSTEP)) + 1}]
    assert {[dict size $::REF] == $n && [dict size $rep] == $n} "[dict size $::REF] judged and [dict size $rep] reported rows, want $n each"
    dict for {k v} $::REF { assert {[lindex $k 2] == 45 && [string is double -strict $v] && $v > 0} "row $k = $v" }
    dict for {k v} $rep { assert {[lindex $k 2] == 125} "reported row $k" }
    say [lindex [split [string trim $out] \n] 0]
}

# The test's own deck: the DUT of the flow's bench netlist (its nodesets with it), an op at the
# point, and a transient route to it used when the op is not physical, in a deck of its own
# without the nodesets: a power-up from 0 V (uic: every node and the supply at 0 V; under uic a
# node with a nodeset would start at it), 1 us to the low supply end, held
# 100 us, ramped to the point over 1 ms and held 1 ms. A solution is physical when the master
# current is above 10 nA and V(B) - V(A) is between 0 and 30 mV: the OTA holds B above A by its
# designed offset (its loads in a 5:4 ratio; about 9 to 13 mV over -20..85 C), and 30 mV is the
# limit of the bench's own validation (bench/tsweep.tcl -dab); a larger difference, or A above
# B, means the loop is not regulating. Returns the master current (A) and how it was found.
# the own deck's validation (see own_deck): a number, above 10 nA, 0 < V(B) - V(A) < 30 mV
proc own_physical {i va vb} {
    foreach x [list $i $va $vb] { if {![string is double -strict $x] || [string match -nocase *nan* $x]} { return 0 } }
    return [expr {$i > 1e-8 && $vb - $va > 0 && $vb - $va < 0.03}]
}
proc own_deck {dir corner rm temp vdd} {
    file mkdir $dir
    set tb [nabra::slurp [nabra::need_file $::TB "bench netlist"]]
    if {![regexp -nocase {\n(\.subckt nabra_ptat .*?\n\.ends)} $tb -> dut]} { error "no nabra_ptat in $::TB" }
    set ns [lsearch -all -inline -regexp [split $tb \n] {^\.nodeset }]
    set inc ""
    if {$rm eq "tc"} {
        lassign [run_cmd tclsh [file join $::root bench tcmodel.tcl] [file join $dir tc.spice]] st msg
        if {$st} { error "tc model: $msg" }
        set dut [string map {sky130_fd_pr__res_xhigh_po nabra_tc_res_xhigh_po} $dut]
        set inc ".include [file join $dir tc.spice]\n"
    }
    set vmin [nabra::corners supply_min]
    # the block's every output held at 0.9 V, as in the bench (the tree's too: a sink or source
    # left open is not the block the sweep measures); nodes in the order of its .subckt line
    set nodes {}; set holds ""
    foreach p [lrange [regexp -all -inline {\S+} [lindex [split $dut \n] 0]] 2 end] {
        switch -- [string toupper $p] {
            VDD { lappend nodes s }
            VSS { lappend nodes 0 }
            IOUT { lappend nodes o }
            default { lappend nodes [string tolower $p]; append holds "v[string tolower $p] [string tolower $p] 0 dc 0.9\n" }
        }
    }
    set head ".lib [file join [nabra::kit_dir] libs.tech combined sky130.lib.spice] $corner\n$inc$dut\nxdut [join $nodes { }] nabra_ptat\nvload o 0 dc 0.9\n$holds"
    # the op, from the bench's nodesets
    set d "* own deck of tests/test_tsweep.tcl: op\n${head}vsup s 0 dc $vdd\n[string map {x1. xdut.} [join $ns \n]]\n"
    append d ".control\noption temp=$temp\nop\nlet iop = i(vload)\nlet va = v(xdut.a)\nlet vb = v(xdut.b)\necho OPPOINT \$&iop \$&va \$&vb\nquit\n.endc\n.end\n"
    nabra::spit [file join $dir deck_op.spice] $d
    # the transient route, in a deck without nodesets: under uic ngspice starts a node that has a
    # nodeset at its nodeset value, not at 0 V
    set d "* own deck of tests/test_tsweep.tcl: transient route\n${head}vsup s 0 pwl(0 0 1e-6 $vmin 1e-4 $vmin 1.1e-3 $vdd)\n"
    append d ".control\noption temp=$temp\noption method=gear\ntran 10u 2.1m 0 10u uic\nlet n = length(time) - 1\nlet ie = i(vload)\[n\]\nlet va = v(xdut.a)\[n\]\nlet vb = v(xdut.b)\[n\]\necho ROUTE \$&ie \$&va \$&vb\nquit\n.endc\n.end\n"
    nabra::spit [file join $dir deck_route.spice] $d
    nabra::spit [file join $dir .spiceinit] "[nabra::slurp [file join [nabra::kit_dir] libs.tech combined spinit]]\nset num_threads=1\n"
    set ::env(OMP_NUM_THREADS) 1
    set log ""
    foreach k {op route} {
        set here [pwd]; cd $dir
        set st [catch {exec timeout 600 ngspice -b deck_$k.spice > log_$k.txt 2> err_$k.txt} msg]
        cd $here
        if {$st} { error "own deck ($k) failed: $msg" }
        append log [nabra::slurp [file join $dir log_$k.txt]] \n
    }
    if {![regexp -line {^OPPOINT (\S+) (\S+) (\S+)} $log -> iop va vb]} { error "no op result in [file join $dir log_op.txt]" }
    if {[own_physical $iop $va $vb]} { return [list $iop "op (V(B) - V(A) [format %.3g [expr {$vb - $va}]] V)"] }
    if {![regexp -line {^ROUTE (\S+) (\S+) (\S+)} $log -> ie va vb]} { error "no transient route result in [file join $dir log_route.txt]" }
    if {![own_physical $ie $va $vb]} { error "neither the op ($iop A) nor the transient route is physical: $ie A, V(B) - V(A) = [expr {$vb - $va}] V" }
    return [list $ie "transient route (the op was not physical: $iop A, V(B) - V(A) = [format %.3g [expr {$vb - $va}]] V)"]
}

test "the own deck's validation: just past 0 and 30 mV of V(B) - V(A) and 10 nA rejected, just inside accepted, nan rejected" {
    foreach {i va vb want} {
        1e-7 0.6 0.6299 1   1e-7 0.6 0.6301 0
        1e-7 0.6 0.6001 1   1e-7 0.6 0.5999 0
        1.001e-8 0.6 0.611 1   0.999e-8 0.6 0.611 0
        nan 0.6 0.611 0
    } {
        set got [own_physical $i $va $vb]
        assert {$got == $want} "own_physical $i A, V(B) - V(A) = [expr {$vb - $va}] V: $got"
        if {!$got} { say "rejected: $i A, V(B) - V(A) = [format %.4g [expr {$vb - $va}]] V" }
    }
}

test "independent: one point of the sweep (ss, 45 C, tc) re-simulated in the test's own deck, within 1 % of the bench and of the flow's results" {
    assert {[dict size $::REF]} "no bench run to compare with"
    # the flow's point nearest 2.4 V at ss/45C/tc
    set flow [rows_of $::FLOW]
    set best ""
    dict for {k v} $flow {
        lassign $k c r t vdd
        if {$c eq "ss" && $r eq "tc" && $t == 45 && ($best eq "" || abs($vdd - 2.4) < abs([lindex $best 0] - 2.4))} { set best [list $vdd $v] }
    }
    assert {$best ne ""} "the flow's results ($::FLOW) have no ss/tc/45 C sweep row"
    lassign $best vdd iflow
    lassign [own_deck [file join $::work own] ss tc 45 $vdd] iown how
    set key [list ss tc 45 [format %g $vdd]]
    assert {[dict exists $::REF $key]} "the bench run has no row at $vdd V"
    set ibench [dict get $::REF $key]
    foreach {what v} [list "the bench run here" $ibench "the flow's results" $iflow] {
        set e [expr {abs($v / $iown - 1)}]
        assert {$e <= 0.01} "$what: [format %.5g [expr {$v*1e9}]] nA against [format %.5g [expr {$iown*1e9}]] nA of the own deck ($how): [format %.3g [expr {$e*100}]] %"
    }
    say "ss/45C/${vdd}V tc: own deck [format %.5g [expr {$iown*1e9}]] nA ($how), bench [format %.5g [expr {$ibench*1e9}]] nA, flow [format %.5g [expr {$iflow*1e9}]] nA"
}

test "a step read before the block is back at its running state (a brown-out at 2.4 V, planted in a copy of the bench) is caught and written nan, every other step unchanged" {
    assert {[dict size $::REF]} "no reference run"
    set c [patched_copy unsettled tsweep_staircase_point_unsettled.patch]
    lassign [sweep_run [file join $c bench tsweep.tcl] [file join $c out] -temps 45 -xtemps none] st out
    assert {$st == 0} "the patched bench failed: $out"
    set log [nabra::slurp [file join $c out ngspice.log]]
    assert {[regexp -line {^NOTPHYSICAL tran 45 2\.4\S* (\S+) (\S+)} $log -> i nb]} "the unsettled step was not caught: [string range $log 0 400]"
    assert {[string match "*1 points unmeasured or not physical (nan)*" $out]} "the runner did not say so: $out"
    set got [rows_of [file join $c out results.tsv]]
    assert {[dict size $got] == [dict size $::REF]} "[dict size $got] rows"
    dict for {k v} $::REF {
        set g [dict get $got $k]
        if {$k eq [list ss tc 45 2.4]} { assert {$g eq "nan"} "the unsettled step written $g"; continue }
        assert {[string is double -strict $g] && abs($g / $v - 1) < 5e-4} "$k: $g against $v without the fault"
    }
    say "caught: NOTPHYSICAL tran 45 C 2.4 V, $i A, $nb limits broken"
    say "bench: [lindex [split [string trim $out] \n] end]"
    say "every other step within 0.05 % of the bench without the fault"
}

test "a point the validation finds not physical (0.018 nA at 2.4 V, planted in a copy of the bench) is written nan, and the check fails on it" {
    set c [patched_copy notphys tsweep_point_not_physical.patch]
    lassign [sweep_run [file join $c bench tsweep.tcl] [file join $c out] -temps 45 -xtemps none] st out
    assert {$st == 0} "the patched bench failed: $out"
    set got [rows_of [file join $c out results.tsv]]
    set nans {}
    dict for {k v} $got { if {$v eq "nan"} { lappend nans $k } }
    assert {$nans eq [list [list ss tc 45 2.4]]} "nan at {$nans}, want only ss tc 45 2.4"
    # the planted passing set with this run's line at ss/45C/2.4V, tc
    set line [lsearch -inline -regexp [split [nabra::slurp [file join $c out results.tsv]] \n] {\tnan$}]
    set dir [plant notphys_check [list [list append sch $line]]]
    lassign [run_check $dir {master_current}] st2 out2 table
    assert {$st2 == 2} "check exit $st2"
    assert {[status $table master_current sch tc tsweep] eq "FAIL"} "tsweep tc part [status $table master_current sch tc tsweep]"
    assert {[string match "*unmeasured (nan) at ss/45C/2.4V*" [dict get [tline $table master_current sch tc tsweep] note]]} "note"
    say "bench: [lindex [split [string trim $out] \n] end]"
    say "check exit $st2: master_current sch tc tsweep FAIL: [dict get [tline $table master_current sch tc tsweep] note]"
}

test "validation: an OTA-input limit no solution meets (|V(A) - V(B)| <= 1 nV) writes every point nan" {
    lassign [sweep_run [file join $::root bench tsweep.tcl] [file join $::work dab] -temps 45 -xtemps none -dab 1e-9] st out
    assert {$st == 0} "bench failed: $out"
    set got [rows_of [file join $::work dab results.tsv]]
    dict for {k v} $got { assert {$v eq "nan"} "$k = $v passed a limit no solution meets" }
    say [lindex [split [string trim $out] \n] end]
}

test "bench refuses a corner that is neither a process corner nor a reported one" {
    lassign [run_cmd tclsh [file join $::root bench tsweep.tcl] -view sch -corner nokit -resmodel kit -out [file join $::work nocorner] -tb $::TB -dut $::TB] st out
    assert {$st != 0 && [string match "*corner 'nokit'*" $out]} "exit $st: $out"
}

harness_done

# sizing/compare.tcl -- the Tcl model of the master current against ngspice's results.
#
#   tclsh sizing/compare.tcl ?-results build/sim/sch/results.tsv? ?-sizes build/sizing/sizes.tsv?
#        ?-lseg L -nseg 6 -nc 28? ?-kit sky130A? ?-pdk_root DIR? ?-corner tt? ?-view sch? ?-vdd 1.8?
#        ?-bench dc? ?-temps {-20 27 85}? ?-tol 0.02? ?-ratio_tol 0.02? ?-out build/sizing/compare.tsv?
#
# Reads the rows `view corner resmodel bench quantity temp vdd value` with quantity imaster and
# compares them with sizing/model.tcl's master current (PTAT + CTAT, with the OTA's designed
# offset) for the resistor chains of the sizes file (its `role` lines), or for -nseg PTAT and -nc
# CTAT segments of -lseg um each:
#   - required: bench -bench (dc: the DC bench; tsweep: the temperature sweep bench) at each of
#     -temps, both resistor models (kit, tc);
#   - also, when the file holds them: the imaster rows of the other of these two benches at the
#     same view, corner and supply, at whatever temperatures they hold (the temperature sweep's
#     22 temperatures next to the DC bench's three, or the other way round).
# Pass: every point within tol (relative) of the model, and for each resistor model the ratio
# I(last of -temps)/I(first of -temps) within ratio_tol (relative) of the model's ratio. Today the
# model and ngspice agree to about 0.15 % at tt (commit 15bfa61, both models, -20/27/85 C), the
# slopes to about 0.1 %; the tolerances leave room for what the model leaves out (MOS mirror
# errors) and fail on a CTAT branch missing (the master current falls to about a third) or
# doubled (it rises by about two thirds), a current off by a factor of 2, a reversed slope, and a
# tc model that was not restored (its slope is then the kit model's).
# Writes the comparison to -out; exit status 1 on a miss, 2 on a missing or garbled input or any
# other error (then no comparison file is left behind).

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval ::cmp {
    variable root [file normalize [file join $::here ..]]
    variable benches {dc tsweep}
}

proc ::cmp::num_eq {a b} { return [expr {abs($a-$b) <= 1e-9*max(1.0,abs($a),abs($b))}] }

# returns a dict bench -> resmodel -> temp -> value (the rows of view, corner, vdd, imaster)
proc ::cmp::read_results {path view corner vdd temps bench_want} {
    variable benches
    if {![file exists $path]} { ::nabra::fail "results file missing: $path (made by the simulation bench, `make sim`)" }
    set fh [open $path r]; set data [read $fh]; close $fh
    set found [dict create]
    set n 0; set nrows 0
    foreach line [split $data \n] {
        incr n
        set line [string trimright $line \r]
        if {[string trim $line] eq "" || [string index [string trimleft $line] 0] eq "#"} continue
        set f [split $line \t]
        if {[llength $f] != 8} { set f [regexp -inline -all {\S+} $line] }
        if {[llength $f] != 8} { ::nabra::fail "$path line $n: expected 8 fields (view corner resmodel bench quantity temp vdd value), got [llength $f]: '$line'" }
        lassign $f v c rm bench q t vd val
        if {$v eq "view" && $c eq "corner"} continue
        if {![string is double -strict $t] || ![string is double -strict $vd]} {
            ::nabra::fail "$path line $n: temp '$t' or vdd '$vd' is not a number"
        }
        if {![string is double -strict $val] && [string tolower $val] ne "nan"} {
            ::nabra::fail "$path line $n: value '$val' is not a number"
        }
        incr nrows
        if {$v ne $view || $c ne $corner || $bench ni $benches || $q ne "imaster" || ![num_eq $vd $vdd]} continue
        if {$rm ni {kit tc}} continue
        set key [expr {double($t)}]
        if {$bench eq $bench_want} {
            set key ""
            foreach T $temps { if {[num_eq $t $T]} { set key $T } }
            if {$key eq ""} continue
        }
        if {[dict exists $found $bench $rm $key] && [dict get $found $bench $rm $key] ne $val} {
            ::nabra::fail "$path line $n: a second, different value for $bench $rm at $t C ($val, before [dict get $found $bench $rm $key])"
        }
        if {[string tolower $val] eq "nan"} { ::nabra::fail "$path line $n: ngspice could not measure imaster for $bench $rm at $t C (nan)" }
        dict set found $bench $rm $key $val
    }
    if {$nrows == 0} { ::nabra::fail "$path holds no result rows" }
    foreach rm {kit tc} {
        foreach T $temps {
            if {![dict exists $found $bench_want $rm $T]} {
                ::nabra::fail "$path has no row '$view $corner $rm $bench_want imaster $T $vdd'"
            }
        }
    }
    return $found
}

proc ::cmp::main {argv} {
    variable root; variable benches
    set opt [dict create -results [file join $root build sim sch results.tsv] \
        -sizes [file join $root build sizing sizes.tsv] -lseg "" -nseg 6 -nc 28 \
        -kit sky130A -pdk_root "" -corner tt -view sch -vdd 1.8 -temps {-20 27 85} -bench dc \
        -tol 0.02 -ratio_tol 0.02 -out [file join $root build sizing compare.tsv]]
    if {[llength $argv] % 2} { ::nabra::fail "options come in pairs: [dict keys $opt]" }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { ::nabra::fail "unknown option '$k' (known: [dict keys $opt])" }
        dict set opt $k $v
    }
    dict with opt {}
    # no stale comparison survives a failed run
    file delete -force ${-out}
    set temps ${-temps}
    if {[llength $temps] < 2} { ::nabra::fail "need at least two temperatures" }
    foreach T $temps { if {![string is double -strict $T]} { ::nabra::fail "temperature '$T' is not a number" } }
    if {${-bench} ni $benches} { ::nabra::fail "bench '${-bench}' is not one of $benches" }
    foreach {n v} [list -tol ${-tol} -ratio_tol ${-ratio_tol}] {
        if {![string is double -strict $v] || $v <= 0} { ::nabra::fail "option $n needs a positive number, got '$v'" }
    }
    set ch [::nabra::design_chains ${-sizes} ${-lseg} ${-nseg} ${-nc}]
    set sim [read_results ${-results} ${-view} ${-corner} ${-vdd} $temps ${-bench}]
    ::nabra::kit_open -kit ${-kit} -pdk_root ${-pdk_root} -corner ${-corner}
    ::nabra::set_design {*}$ch
    set rows {}; set nfail 0
    puts [format "model vs ngspice (%s %s %s V): PTAT %d segments, CTAT %d + %d segments, lengths %s um" \
        ${-view} ${-corner} ${-vdd} [llength [dict get $ch lsegs]] [llength [dict get $ch csega]] \
        [llength [dict get $ch csegb]] [lsort -unique -real [concat {*}[dict values $ch]]]]
    # the required bench first, then the other one's points if any
    set order [concat [list ${-bench}] [lsearch -all -inline -not -exact $benches ${-bench}]]
    foreach rm {kit tc} {
        set mod [dict create]
        foreach bench $order {
            if {![dict exists $sim $bench $rm]} continue
            set ts [lsort -real [dict keys [dict get $sim $bench $rm]]]
            foreach T $ts {
                set m [imaster $T $rm]
                set s [dict get $sim $bench $rm $T]
                set e [expr {$s/$m-1}]
                set ok [expr {abs($e) <= ${-tol} ? "pass" : "FAIL"}]
                if {$ok ne "pass"} { incr nfail }
                dict set mod $T $m
                lappend rows [list $rm imaster $T [format %.6e $m] [format %.6e $s] [format %.5f $e] ${-tol} $ok $bench]
                puts [format "  %-3s %6g C %-6s  model %8.3f nA  ngspice %8.3f nA  %+7.2f %%  %s" $rm $T $bench [expr {$m*1e9}] [expr {$s*1e9}] [expr {$e*100}] $ok]
            }
        }
        set T1 [lindex $temps 0]; set T2 [lindex $temps end]
        set s1 [dict get $sim ${-bench} $rm $T1]; set s2 [dict get $sim ${-bench} $rm $T2]
        if {$s1 <= 0 || $s2 <= 0} {
            incr nfail
            lappend rows [list $rm ratio "$T2/$T1" nan nan nan ${-ratio_tol} FAIL ${-bench}]
            puts "  $rm: a non-positive simulated current: FAIL"
            continue
        }
        set mr [expr {[imaster $T2 $rm]/[imaster $T1 $rm]}]
        set sr [expr {$s2/$s1}]
        set e [expr {$sr/$mr-1}]
        set ok [expr {abs($e) <= ${-ratio_tol} ? "pass" : "FAIL"}]
        if {$ok ne "pass"} { incr nfail }
        lappend rows [list $rm ratio "$T2/$T1" [format %.5f $mr] [format %.5f $sr] [format %.5f $e] ${-ratio_tol} $ok ${-bench}]
        puts [format "  %-3s I(%g)/I(%g)  model %.4f  ngspice %.4f  %+7.2f %%  %s" $rm $T2 $T1 $mr $sr [expr {$e*100}] $ok]
    }
    file mkdir [file dirname ${-out}]
    set fh [open ${-out}.tmp w]
    puts $fh "# resmodel quantity temp model ngspice rel_err tol status bench (from [file tail ${-results}])"
    foreach r $rows { puts $fh [join $r \t] }
    close $fh
    file rename -force ${-out}.tmp ${-out}
    if {$nfail} {
        puts "compare: FAIL ($nfail of [llength $rows] checks missed); wrote ${-out}"
        return 1
    }
    puts "compare: pass ([llength $rows] checks); wrote ${-out}"
    return 0
}

if {[catch {::cmp::main $::argv} rc]} {
    puts stderr "compare.tcl: error: $rc"
    exit 2
}
exit $rc

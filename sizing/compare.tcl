# sizing/compare.tcl -- the Tcl model of the master current against ngspice's results.
#
#   tclsh sizing/compare.tcl ?-results build/sim/sch/results.tsv? ?-sizes build/sizing/sizes.tsv?
#        ?-lseg L -nseg N? ?-kit sky130A? ?-pdk_root DIR? ?-corner tt? ?-view sch? ?-vdd 1.8?
#        ?-temps {-20 27 85}? ?-bench dc? ?-tol 0.10? ?-ratio_tol 0.05? ?-out build/sizing/compare.tsv?
#
# Reads the rows `view corner resmodel bench quantity temp vdd value` with bench -bench (dc: the
# DC bench, at -20, 27 and 85 C; tsweep: the temperature sweep bench, which make model-compare
# uses with every temperature of its sweep), quantity imaster, for both resistor models (kit,
# tc) at each of -temps, and compares each with
# sizing/model.tcl's imaster for the resistor segments of the sizes file (or -lseg/-nseg).
# Pass: every point within tol (relative) of the model, and for each resistor model the ratio
# I(last temp)/I(first temp) within ratio_tol (relative) of the model's ratio. Writes the
# comparison to -out; exit status 1 on a miss, 2 on a missing or garbled input or any other
# error (then no comparison file is left behind).

set here [file dirname [file normalize [info script]]]
source [file join $here model.tcl]

namespace eval ::cmp {
    variable root [file normalize [file join $::here ..]]
}

proc ::cmp::num_eq {a b} { return [expr {abs($a-$b) <= 1e-9*max(1.0,abs($a),abs($b))}] }

proc ::cmp::read_results {path view corner vdd temps bench_want} {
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
        if {$v ne $view || $c ne $corner || $bench ne $bench_want || $q ne "imaster" || ![num_eq $vd $vdd]} continue
        if {$rm ni {kit tc}} continue
        foreach T $temps {
            if {[num_eq $t $T]} {
                if {[dict exists $found $rm $T] && [dict get $found $rm $T] ne $val} {
                    ::nabra::fail "$path line $n: a second, different value for $rm at $T C ($val, before [dict get $found $rm $T])"
                }
                dict set found $rm $T $val
            }
        }
    }
    if {$nrows == 0} { ::nabra::fail "$path holds no result rows" }
    foreach rm {kit tc} {
        foreach T $temps {
            if {![dict exists $found $rm $T]} {
                ::nabra::fail "$path has no row '$view $corner $rm $bench_want imaster $T $vdd'"
            }
            set val [dict get $found $rm $T]
            if {[string tolower $val] eq "nan"} { ::nabra::fail "$path: ngspice could not measure imaster for $rm at $T C (nan)" }
        }
    }
    return $found
}

proc ::cmp::main {argv} {
    variable root
    set opt [dict create -results [file join $root build sim sch results.tsv] \
        -sizes [file join $root build sizing sizes.tsv] -lseg "" -nseg 4 \
        -kit sky130A -pdk_root "" -corner tt -view sch -vdd 1.8 -temps {-20 27 85} -bench dc \
        -tol 0.10 -ratio_tol 0.05 -out [file join $root build sizing compare.tsv]]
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
    if {${-lseg} ne ""} {
        set lsegs [lrepeat ${-nseg} ${-lseg}]
    } else {
        set lsegs [::nabra::sizes_lsegs ${-sizes}]
    }
    set sim [read_results ${-results} ${-view} ${-corner} ${-vdd} $temps ${-bench}]
    ::nabra::kit_open -kit ${-kit} -pdk_root ${-pdk_root} -corner ${-corner}
    ::nabra::set_design lsegs $lsegs
    set rows {}; set nfail 0
    puts "model vs ngspice (${-view} ${-corner} ${-vdd} V, bench ${-bench}, [llength $temps] temperatures): [llength $lsegs] segments of [lsort -unique $lsegs] um"
    foreach rm {kit tc} {
        foreach T $temps {
            set m [imaster $T $rm]
            set s [dict get $sim $rm $T]
            set e [expr {$s/$m-1}]
            set ok [expr {abs($e) <= ${-tol} ? "pass" : "FAIL"}]
            if {$ok ne "pass"} { incr nfail }
            dict set mod $rm $T $m
            lappend rows [list $rm imaster $T [format %.6e $m] [format %.6e $s] [format %.5f $e] ${-tol} $ok]
            puts [format "  %-3s %6g C  model %8.3f nA  ngspice %8.3f nA  %+7.2f %%  %s" $rm $T [expr {$m*1e9}] [expr {$s*1e9}] [expr {$e*100}] $ok]
        }
        set T1 [lindex $temps 0]; set T2 [lindex $temps end]
        set s1 [dict get $sim $rm $T1]; set s2 [dict get $sim $rm $T2]
        if {$s1 <= 0 || $s2 <= 0} {
            incr nfail
            lappend rows [list $rm ratio "$T2/$T1" nan nan nan ${-ratio_tol} FAIL]
            puts "  $rm: a non-positive simulated current: FAIL"
            continue
        }
        set mr [expr {[dict get $mod $rm $T2]/[dict get $mod $rm $T1]}]
        set sr [expr {$s2/$s1}]
        set e [expr {$sr/$mr-1}]
        set ok [expr {abs($e) <= ${-ratio_tol} ? "pass" : "FAIL"}]
        if {$ok ne "pass"} { incr nfail }
        lappend rows [list $rm ratio "$T2/$T1" [format %.5f $mr] [format %.5f $sr] [format %.5f $e] ${-ratio_tol} $ok]
        puts [format "  %-3s I(%g)/I(%g)  model %.4f  ngspice %.4f  %+7.2f %%  %s" $rm $T2 $T1 $mr $sr [expr {$e*100}] $ok]
    }
    file mkdir [file dirname ${-out}]
    set fh [open ${-out}.tmp w]
    puts $fh "# resmodel quantity temp model ngspice rel_err tol status (from [file tail ${-results}], bench ${-bench})"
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

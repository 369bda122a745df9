# Shared helpers of the Nabra flow scripts (tclsh). Source it; it defines namespace nabra.
namespace eval nabra {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

proc nabra::die {msg {code 1}} {
    puts stderr "error: $msg"
    exit $code
}

# The kit: $PDK_ROOT/<kit>; a wrong name or a missing folder is an error.
proc nabra::kit_dir {{kit sky130A}} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set"
    }
    set d [file join $::env(PDK_ROOT) $kit]
    if {![file isdirectory $d]} { error "kit '$kit' not found under PDK_ROOT ($d)" }
    return $d
}

proc nabra::need_file {f {what file}} {
    if {![file exists $f]} { error "missing $what: $f" }
    if {[file size $f] == 0} { error "empty $what: $f" }
    return $f
}

proc nabra::need_tool {name} {
    if {[auto_execok $name] eq ""} { error "tool not found on PATH: $name" }
}

proc nabra::slurp {f} {
    set h [open $f r]; set t [read $h]; close $h; return $t
}

proc nabra::spit {f text} {
    file mkdir [file dirname $f]
    set h [open $f w]; puts -nonewline $h $text; close $h
}

# Corners as data (spec/corners.tsv: item, values, unit, note): returns the values of one item,
# or with -si a single value scaled to SI from its unit (us, ms, s, nA, uA, V, C, %, count).
proc nabra::corners {key {si ""}} {
    set f [file join $nabra::root spec corners.tsv]
    foreach line [split [nabra::slurp $f] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set cols [split $line \t]
        if {[lindex $cols 0] eq $key} {
            set v [lindex $cols 1]
            if {$si eq ""} { return $v }
            set scale [dict create us 1e-6 ms 1e-3 s 1 nA 1e-9 uA 1e-6 V 1 C 1 % 1 count 1]
            set u [lindex $cols 2]
            if {![dict exists $scale $u] || ![string is double -strict $v]} { error "corners.tsv: $key = '$v $u' is not a scalar in a known unit" }
            return [expr {$v * [dict get $scale $u]}]
        }
    }
    error "corners.tsv has no key '$key'"
}

# The block's outputs, from its declared ports (spec/pins.tsv, in their order): every port but
# the supplies VDD and VSS, named in lower case: iout (the master output), isrc<k> (a source of
# the distribution tree) and isnk<k> (a sink). No IOUT, no port at all, or a port that is none of
# these is an error (a bench or a check over every output must know each one).
proc nabra::outputs {ports} {
    set out {}
    foreach p $ports {
        set n [string tolower $p]
        if {$n in {vdd vss}} { continue }
        if {$n ne "iout" && ![regexp {^isrc[1-9][0-9]*$|^isnk[1-9][0-9]*$} $n]} {
            error "port '$p' is neither a supply (VDD, VSS) nor an output (IOUT, ISRC<k>, ISNK<k>)"
        }
        if {$n in $out} { error "port '$p' given twice" }
        lappend out $n
    }
    if {"iout" ni $out} { error "no output IOUT among the ports {$ports}" }
    return $out
}

# The results quantity of output OUT (nabra::outputs) for the figure KIND: current (the DC
# bench's output current at every step of its supply staircase), compliance (bench comp) or
# tsettle (the ramp benches). IOUT keeps the names it had before the tree (imaster, compliance,
# tsettle); a tree output is named by its pin: isrc1, compliance_isrc1, tsettle_isrc1.
proc nabra::output_quantity {out kind} {
    if {$kind ni {current compliance tsettle}} { error "output quantity kind '$kind' is not current, compliance or tsettle" }
    if {$out eq "iout"} { return [dict get {current imaster compliance compliance tsettle tsettle} $kind] }
    if {![regexp {^isrc[1-9][0-9]*$|^isnk[1-9][0-9]*$} $out]} { error "'$out' is not an output name (iout, isrc<k>, isnk<k>)" }
    return [expr {$kind eq "current" ? $out : "${kind}_$out"}]
}

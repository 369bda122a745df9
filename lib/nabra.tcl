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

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

# Corners as data (spec/corners.tsv: item, values, unit, note): returns the values of one item.
proc nabra::corners {key} {
    set f [file join $nabra::root spec corners.tsv]
    foreach line [split [nabra::slurp $f] \n] {
        if {[string trim $line] eq "" || [string index $line 0] eq "#"} continue
        set cols [split $line \t]
        if {[lindex $cols 0] eq $key} { return [lindex $cols 1] }
    }
    error "corners.tsv has no key '$key'"
}

# Helpers shared by the gate tests (test_layout_gates, test_lvs_gates, test_drc_gates,
# test_ideal, test_netlister), sourced after tests/harness.tcl: files and their copies, a gate's
# run, result file and verdict, netlist edits, planted-fault copies, stand-in tools, and the
# flow's own results that no case may touch. Paths in the project are taken from the harness.

# --- the test's folder and the flow's schematic netlist --------------------------------------------
# the test's own folder build/tests/NAME, emptied
proc test_folder {name} {
    set d [file join $::harness::root build tests $name]
    file delete -force $d
    file mkdir $d
    return $d
}
# the flow's schematic netlist (make netlist); without it the test stops on a FAIL line
proc flow_schematic {} {
    set f [file join $::harness::root build xschem nabra_ptat.spice]
    if {![file exists $f]} {
        puts "FAIL schematic_netlist_present: $f not made (make netlist)"
        exit 1
    }
    return $f
}

# --- files ----------------------------------------------------------------------------------------
proc write {file text} {
    file mkdir [file dirname $file]
    set h [open $file w]; puts -nonewline $h $text; close $h
    return $file
}
proc read_text {file} { set h [open $file]; set t [read $h]; close $h; return $t }
# value of quantity Q in a gate's tsv; an error when the file or the line is missing
proc tsv {file q} {
    foreach l [split [read_text $file] \n] {
        if {[lindex $l 0] eq $q} { return [lindex $l 1] }
    }
    error "$file: no '$q'"
}
# the first half of FILE's lines (a file cut short)
proc first_half {file} {
    set l [split [read_text $file] \n]
    return [join [lrange $l 0 [expr {[llength $l]/2 - 1}]] \n]
}

# --- a gate and its verdict -----------------------------------------------------------------------
# runs a gate script (a path, or a name under signoff/) with tclsh: returns {status output}
proc gate {script args} {
    if {[file pathtype $script] ne "absolute"} { set script [file join $::harness::root signoff $script] }
    return [run_cmd tclsh $script {*}$args]
}
# the gate's own lines (no blank line, no Tcl exit notice)
proc gate_lines {out} {
    return [lsearch -all -inline -not -regexp [split [string trim $out] \n] {^\s*$|child process exited abnormally}]
}
# the gate's last line (its verdict)
proc verdict {out} { return [lindex [gate_lines $out] end] }
# a gate that must fail: with Q, its tsv must hold Q above 0; without, it could not run and must
# leave no TSVFILE behind (none to look for when TSVFILE is ""). Prints the gate's verdict under
# the case.
proc must_fail {result tsvfile {q ""}} {
    lassign $result st out
    if {$st == 0} { error "the gate passed: [verdict $out]" }
    say "gate exit $st: [verdict $out]"
    if {$q eq ""} {
        if {$tsvfile ne "" && [file exists $tsvfile]} { error "the gate left $tsvfile behind after failing to run" }
    } else {
        set n [tsv $tsvfile $q]
        if {!($n > 0)} { error "$q is '$n', not above 0" }
    }
    return $out
}
# a gate that must pass; with TSVFILE and Q, its tsv must hold Q = 0 and its verdict is printed
proc must_pass {result {tsvfile ""} {q ""}} {
    lassign $result st out
    if {$st != 0} { error "the gate failed: [verdict $out]" }
    if {$q ne ""} {
        say "gate exit 0: [verdict $out]"
        set n [tsv $tsvfile $q]
        if {$n != 0} { error "$q is '$n', not 0" }
    }
    return $out
}

# --- layout and planted faults --------------------------------------------------------------------
# builds the layout from SCRIPT into OUT (Magic with the kit's rc file), device sizes from NETLIST
# (the flow's schematic netlist unless given); returns {status output}
proc build_layout {script out {netlist ""}} {
    if {$netlist eq ""} { set netlist [file join $::harness::root build xschem nabra_ptat.spice] }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    return [with_env [list NABRA_OUT $out NABRA_ROOT $::harness::root NABRA_NETLIST $netlist] {
        run_cmd sh -c "exec magic -dnull -noconsole -rcfile '$rc' '$script' </dev/null"
    }]
}
# copies of FILES (paths in the project) under DIR with the fault PATCH of tests/faults/ applied
# (patch -p1 in DIR); a gate script gets the shared library next to it. The patch must say in
# its first line that it is a deliberate test bug. Returns the copy of the first file.
proc patched_copy {patch dir args} {
    set pf [file join $::harness::root tests faults $patch]
    assert {[string match "DELIBERATE TEST BUG*" [lindex [split [read_text $pf] \n] 0]]} "patch does not say it is a test bug"
    set files $args
    if {[llength [lsearch -all $files signoff/*]]} { lappend files signoff/signoff_lib.tcl }
    foreach f [lsort -unique $files] {
        file mkdir [file join $dir [file dirname $f]]
        file copy -force [file join $::harness::root $f] [file join $dir $f]
    }
    lassign [run_cmd sh -c "exec patch -p1 --batch --forward -d '$dir' < '$pf'"] st out
    if {$st} { error "patch $patch did not apply: $out" }
    return [file join $dir [lindex $args 0]]
}
# a copy of the layout script with a fault patch applied
proc patched_script {patch dir} { return [patched_copy $patch $dir layout/nabra_ptat.tcl] }

# --- netlist copies -------------------------------------------------------------------------------
# scales parameter KEY of instance INST on its card by F (in a netlist copy); INST must be there once
proc scale_param {text inst key f} {
    set out {}; set hit 0
    foreach l [split $text \n] {
        if {[lindex $l 0] eq $inst} {
            if {![regexp -nocase "(\\s$key=)(\[0-9.eE+-\]+)" $l -> pre v]} { error "$inst has no $key" }
            set nv [format %.6g [expr {$v * $f}]]
            regsub -nocase "\\s$key=\[0-9.eE+-\]+" $l "$pre$nv" l
            incr hit
        }
        lappend out $l
    }
    if {$hit != 1} { error "$inst found $hit times" }
    return [join $out \n]
}
# swaps the first two ports on the '.subckt CELL' line
proc swap_ports {text cell} {
    set out {}
    foreach l [split $text \n] {
        if {[string tolower [lindex $l 0]] eq ".subckt" && [lindex $l 1] eq $cell} {
            set p [lrange $l 2 end]
            set l [join [concat [lrange $l 0 1] [lindex $p 1] [lindex $p 0] [lrange $p 2 end]] " "]
        }
        lappend out $l
    }
    return [join $out \n]
}

# --- stand-in tools and the environment -----------------------------------------------------------
# writes the stand-in tool FILE (an executable script TEXT); returns FILE
proc fake_tool {file text} {
    write $file $text
    file attributes $file -permissions 0755
    return $file
}
# runs BODY in the caller with the environment variables VARS set (a dict; PATH among them to put
# a stand-in tool first or to take the tools away), and puts them back as they were after it
proc with_env {vars body} {
    set old {}
    dict for {k v} $vars {
        if {[info exists ::env($k)]} { dict set old $k $::env($k) }
        set ::env($k) $v
    }
    set c [catch {uplevel 1 $body} r]
    dict for {k v} $vars {
        if {[dict exists $old $k]} { set ::env($k) [dict get $old $k] } else { unset ::env($k) }
    }
    return -code $c $r
}

# --- the flow's own results, which no case may touch: {file mtime size} now ------------------------
proc flow_results {} {
    set root $::harness::root
    set out {}
    foreach f [lsort [concat [glob -nocomplain -directory [file join $root build signoff] *.tsv] \
                   [glob -nocomplain [file join $root build pex nabra_ptat.pex.spice]] \
                   [glob -nocomplain [file join $root build layout *]] \
                   [glob -nocomplain [file join $root views nabra_ptat.lef]]]] {
        lappend out [list $f [file mtime $f] [file size $f]]
    }
    return $out
}

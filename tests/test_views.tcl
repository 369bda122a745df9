#!/usr/bin/env tclsh
# The committed hand-over views are the ones the flow writes: views/nabra_ptat.lef is rewritten
# by 'make lef' from the layout, so after the main job it must equal the committed copy.
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
source [file join $harness::root signoff signoff_lib.tcl]
set R $harness::root

test lef_written_by_this_run {
    set lef [nabra::need_file [file join $R views nabra_ptat.lef] "LEF view"]
    set tsv [nabra::need_file [file join $R build signoff lef.tsv] "LEF check result"]
    assert {[file mtime $lef] <= [file mtime $tsv] + 1} "views/nabra_ptat.lef is older than this run's LEF check"
}
# On a difference the case says what changed (pins, antenna areas, port shapes, size,
# obstructions) and that an unintended change is a fault of the layout (so::lef_change_message).
test committed_lef_equals_generated {
    lassign [run_cmd git -C $R ls-files --error-unmatch views/nabra_ptat.lef] st out
    assert {$st == 0} "views/nabra_ptat.lef is not committed"
    lassign [run_cmd git -C $R diff --quiet --exit-code -- views/nabra_ptat.lef] st out
    if {$st != 0} {
        lassign [run_cmd git -C $R show :views/nabra_ptat.lef] gst old
        assert {$gst == 0} "git show of the committed views/nabra_ptat.lef failed: $old"
        set new [nabra::slurp [file join $R views nabra_ptat.lef]]
        foreach c [so::lef_diff_summary $old $new nabra_ptat] { say "changed: $c" }
        error "views/nabra_ptat.lef: [so::lef_change_message $old $new nabra_ptat]"
    }
}
test symbol_pins_equal_schematic_ports {
    set sym [nabra::slurp [nabra::need_file [file join $R xschem nabra_ptat.sym] symbol]]
    set pins [regexp -all -inline {\{name=(\S+) dir=} $sym]
    set names {}
    foreach {- n} $pins { lappend names $n }
    set net [nabra::slurp [nabra::need_file [file join $R build xschem nabra_ptat.spice] "schematic netlist"]]
    assert {[regexp -line {^\.subckt nabra_ptat (.*)$} $net -> ports]} "no subckt line"
    assert {$names eq [string trim $ports]} "symbol pins '$names', subcircuit ports '$ports'"
    set declared [so::declared_ports [file join $R spec pins.tsv] nabra_ptat]
    assert {$names eq $declared} "symbol pins '$names', declared ports (spec/pins.tsv) '$declared'"
}
harness_done

#!/usr/bin/env tclsh
# The committed hand-over views are the ones the flow writes: views/nabra_ptat.lef is rewritten
# by 'make lef' from the layout, so after the main job it must equal the committed copy.
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
set R $harness::root

test lef_written_by_this_run {
    set lef [nabra::need_file [file join $R views nabra_ptat.lef] "LEF view"]
    set tsv [nabra::need_file [file join $R build signoff lef.tsv] "LEF check result"]
    assert {[file mtime $lef] <= [file mtime $tsv] + 1} "views/nabra_ptat.lef is older than this run's LEF check"
}
test committed_lef_equals_generated {
    lassign [run_cmd git -C $R diff --exit-code --stat -- views/nabra_ptat.lef] st out
    assert {$st == 0} "views/nabra_ptat.lef differs from the committed copy: commit the regenerated view ($out)"
    lassign [run_cmd git -C $R ls-files --error-unmatch views/nabra_ptat.lef] st out
    assert {$st == 0} "views/nabra_ptat.lef is not committed"
}
test symbol_pins_equal_schematic_ports {
    set sym [nabra::slurp [nabra::need_file [file join $R xschem nabra_ptat.sym] symbol]]
    set pins [regexp -all -inline {\{name=(\S+) dir=} $sym]
    set names {}
    foreach {- n} $pins { lappend names $n }
    set net [nabra::slurp [nabra::need_file [file join $R build xschem nabra_ptat.spice] "schematic netlist"]]
    assert {[regexp -line {^\.subckt nabra_ptat (.*)$} $net -> ports]} "no subckt line"
    assert {$names eq [string trim $ports]} "symbol pins '$names', subcircuit ports '$ports'"
}
harness_done

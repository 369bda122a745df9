#!/usr/bin/env tclsh
# A missing tool or kit fails the flow plainly, never a skip.
source [file join [file dirname [info script]] harness.tcl]
source [file join $harness::root lib nabra.tcl]
set R $harness::root
set W [file join $R build tests tools]
file delete -force $W
file mkdir [file join $W bin]

# A PATH holding every tool but one (links to the real ones).
proc path_without {tool} {
    set d [file join $::W bin_no_$tool]
    file mkdir $d
    foreach t {bash tclsh make patch timeout ngspice xschem magic netgen klayout env cat grep} {
        if {$t eq $tool} continue
        set p [auto_execok $t]
        if {$p ne "" && ![file exists [file join $d $t]]} { file link -symbolic [file join $d $t] [lindex $p 0] }
    }
    return $d
}

test require_tools_passes_here {
    lassign [run_cmd bash [file join $R lib require_tools.sh]] st out
    assert {$st == 0} "tools missing on this machine: $out"
}
foreach tool {ngspice magic netgen klayout xschem} {
    test "require_tools_fails_without_$tool" {
        set p [path_without $tool]
        set save $::env(PATH)
        set ::env(PATH) $p
        lassign [run_cmd [file join $p bash] [file join $::R lib require_tools.sh]] st out
        set ::env(PATH) $save
        assert {$st != 0 && [string match "*missing tool: $tool*" $out]} "exit $st: $out"
    }
}
test require_tools_fails_without_kit {
    set save $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::W nokit]
    lassign [run_cmd bash [file join $R lib require_tools.sh]] st out
    set ::env(PDK_ROOT) $save
    assert {$st != 0 && [string match "*missing kit*" $out]} "exit $st: $out"
}
test bench_runner_fails_without_ngspice {
    set p [path_without ngspice]
    set save $::env(PATH)
    set ::env(PATH) $p
    set tb [file join $::R build xschem tb_nabra_ptat_dc.spice]
    lassign [run_cmd [file join $p tclsh] [file join $::R bench run.tcl] -view sch -corner tt -resmodel kit -bench dc \
        -temps 27 -vcomp 1.8 -out [file join $::W run] -tb $tb -dut $tb] st out
    set ::env(PATH) $save
    assert {$st != 0 && [string match "*ngspice*" $out]} "exit $st: $out"
}
foreach gate {drc_magic drc_klayout lvs extract lef} {
    test "${gate}_rejects_an_unknown_option" [string map [list @G@ $gate] {
        lassign [run_cmd tclsh [file join $::R signoff @G@.tcl] -nokit_option 1] st out
        assert {$st != 0 && [string match "*unknown option*" $out]} "exit $st: $out"
        lassign [run_cmd tclsh [file join $::R signoff @G@.tcl] -cell] st out
        assert {$st != 0 && [string match "*pairs*" $out]} "odd option count, exit $st: $out"
    }]
}
harness_done

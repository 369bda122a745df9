#!/usr/bin/env tclsh
# Parasitic extraction (R and C) with Magic, for the 'pex' view of the benches, and its check.
#   tclsh signoff/extract.tcl ?-mag build/layout/nabra_ptat.mag? ?-cell nabra_ptat?
#                             ?-sch build/xschem/nabra_ptat.spice? ?-out build/pex/nabra_ptat.pex.spice?
#                             ?-pins spec/pins.tsv? ?-ignore "NET ..."? ?-check 1?
# Recipe: extract with resistance and capacitance, 'extresist all', then 'ext2spice lvs' first
# (it resets the options), then flat output with the top subcircuit, 'ext2spice cthresh 0',
# 'ext2spice extresist on'. The .ext/.res files go to the output's folder.
# With -check 1 the netlist given by -out is only checked (Magic is not run, -mag is not read):
# tests feed damaged copies.
# Checks on the result: a '.subckt <cell>' line whose ports are the schematic's ports in the
# schematic's order and the order the project declares for the cell (-pins), an '.ends'; every
# card a device of a model the schematic uses (its node count as in the schematic, its
# parameters numbers) or a parasitic R or C (two nodes and a number); per model, as many
# devices as the schematic draws (its m expanded; the resistor chain's segments count one by
# one, as the schematic draws them); at least one parasitic capacitor and one parasitic
# resistor. Exit 1 when anything is missing, unreadable or different, or the run could not
# finish; the netlist is then removed (with -check 1 the given file is left alone).
# -ignore: nets left out of the resistance networks (one 'extresist ignore NET' each); none by
# default. Figures measured on commit b37f053 (the cell as 'make -j2 netlist layout signoff'
# built it there):
#   tclsh signoff/extract.tcl -ignore "" -out build/measure/allnets/nabra_ptat.pex.spice
# (every net) wrote 7081 R and 2754 C; 'make pex' (-ignore "VDD VSS Collector Base") wrote
# 72 R and 188 C, so 7009 of the resistors are on those four nets. Each netlist then ran the flow's DC and 1 us ramp benches once more, at tt,
# 'kit' resistor model, 27 C, 1.8 V, IOUT held at 0.9 V, two runs each, timed by the wall
# clock on the shared machine (about 4 s of each run is loading the models):
#   tclsh bench/run.tcl -view pex -corner tt -resmodel kit -bench dc -temps 27 -vdds 1.8
#     -vcomp 1.8 -tb build/xschem/tb_nabra_ptat_dc.spice -dut NETLIST -out DIR
#   tclsh bench/run.tcl -view pex -corner tt -resmodel kit -bench ramp1u -vfin 1.8 -temps 27
#     -tb build/xschem/tb_nabra_ptat_ramp.spice -dut NETLIST -iref DIR/results.tsv -out DIR2
# (-view sch with the bench netlist as -dut for the schematic). DC bench: 7.6 and 9.3 s with
# every net, 4.6 and 5.6 s with those nets ignored, 4.7 and 5.4 s on the schematic; ramp
# bench: 6.5 and 6.6 s, 3.9 and 6.2 s, 4.6 and 5.0 s. IOUT (imaster, the bench prints six
# digits): 90.8543 nA on both extracted netlists, 90.8541 nA on the schematic; the ramp
# bench's final current: 90.8538, 90.8537 and 90.8535 nA.
set here [file dirname [file normalize [info script]]]
source [file join $here signoff_lib.tcl]

set opt [so::options extract [dict create -mag build/layout/nabra_ptat.mag -cell nabra_ptat \
             -sch build/xschem/nabra_ptat.spice -out build/pex/nabra_ptat.pex.spice -pins spec/pins.tsv \
             -ignore "" -check 0] $argv]
set cell [dict get $opt -cell]
set sch [so::abs [dict get $opt -sch]]
set out [so::abs [dict get $opt -out]]
set check [dict get $opt -check]
if {$check ni {0 1}} { puts stderr "extract: -check must be 0 or 1"; exit 1 }
set work [file dirname $out]

# a failure removes the netlist this run wrote, never a netlist given to -check
proc cant {msg} { so::cant extract $msg [expr {$::check ? {} : [list $::out]}] }
# a netlist that was read whole and fails a check
proc fail {msg} {
    if {!$::check} { file delete -force $::out }
    puts stderr "extract: FAIL: $msg"
    exit 1
}
# no stale netlist survives a run that fails before writing its own
if {!$check} { file delete -force $out }

if {[catch {
    set s [so::read_subckt $sch $cell]
    set declared [so::declared_ports [so::abs [dict get $opt -pins]] $cell]
    set schcount [so::device_counts [so::flat_devices $sch $cell]]
} m]} { cant $m }
set ports [dict get $s ports]
# node count of each model, as the schematic connects it
set nnodes [dict create]
dict for {n i} [dict get $s insts] { dict set nnodes [dict get $i model] [llength [dict get $i nodes]] }

set t0 [clock milliseconds]
if {!$check} {
    set mag [so::abs [dict get $opt -mag]]
    if {[catch {so::slurp $mag} m]} { cant $m }
    file mkdir $work
    set ign [dict get $opt -ignore]
    set ignore ""
    foreach n $ign { append ignore "\n    extresist ignore $n" }
    if {[catch {so::magic_step extract_pex $work [file rootname $mag] $cell [subst {
    extract do local
    extract do resistance
    extract do capacitance
    extract all
    extresist tolerance 10
    $ignore
    extresist all
    ext2spice lvs
    ext2spice hierarchy off
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice extresist on
    ext2spice -o [list $out]}]} m]} { cant $m }
}

# --- checks on the netlist --------------------------------------------------------------------
if {[catch {
    set p [so::read_subckt $out $cell]
    set devs [so::flat_devices $out $cell]
} m]} { cant $m }
set d [concat [so::port_order_diffs [dict get $p ports] $ports extracted schematic] \
           [so::port_order_diffs [dict get $p ports] $declared extracted declared]]
if {[llength $d]} { fail "ports of $out: [join $d {; }]" }
# every card: a device of a schematic model, or a parasitic R or C
set nr 0; set nc 0
foreach dv $devs {
    set where "$out: [dict get $dv path]"
    switch -- [dict get $dv kind] {
        r - c {
            if {[llength [dict get $dv nodes]] != 2 || [llength [dict get $dv model]] != 1
                    || [dict size [dict get $dv params]]} {
                cant "$where: unreadable parasitic card (want two nodes and a value)"
            }
            if {[catch {so::num [dict get $dv model] $where} m]} { cant $m }
            if {[dict get $dv kind] eq "r"} { incr nr } else { incr nc }
        }
        x - m - q {
            set mo [dict get $dv model]
            if {![dict exists $nnodes $mo]} { cant "$where: model '$mo', which the schematic does not use (a garbled card or a device it does not draw)" }
            if {[llength [dict get $dv nodes]] != [dict get $nnodes $mo]} {
                cant "$where: [llength [dict get $dv nodes]] nodes, the schematic's $mo has [dict get $nnodes $mo]"
            }
            dict for {k v} [dict get $dv params] {
                if {[catch {so::num $v "$where: $k"} m]} { cant $m }
            }
        }
        default { cant "$where: not a device, R or C card" }
    }
}
set count [so::device_counts $devs]
set d [so::count_diffs $count $schcount]
if {[llength $d]} { fail "device count per model differs from the schematic: [join $d {; }]" }
if {!$nc} { fail "$out has no parasitic capacitor" }
if {!$nr} { fail "$out has no parasitic resistor" }
set msg {}
dict for {mo k} $count { lappend msg "$k $mo" }
puts "extract: $out: .subckt $cell [dict get $p ports]; [join $msg {, }] (as the schematic); $nr R, $nc C ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
exit 0

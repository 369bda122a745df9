#!/usr/bin/env tclsh
# Parasitic extraction (R and C) with Magic, for the 'pex' view of the benches.
#   tclsh signoff/extract.tcl ?-mag build/layout/nabra_ptat.mag? ?-cell nabra_ptat?
#                             ?-sch build/xschem/nabra_ptat.spice? ?-out build/pex/nabra_ptat.pex.spice?
#                             ?-ignore "NET ..."?
# Recipe: extract with resistance and capacitance, 'extresist all', then 'ext2spice lvs' first
# (it resets the options), then flat output with the top subcircuit, 'ext2spice cthresh 0',
# 'ext2spice extresist on'. The .ext/.res files go to the output's folder.
# Checks on the result: a '.subckt <cell>' line whose ports are the schematic's ports in the
# schematic's order, an '.ends', at least one instance of every device model the schematic
# uses, at least one parasitic capacitor and one parasitic resistor. Exit 1 (and no output
# file left) when anything is missing or the run could not finish.
# -ignore: nets left out of the resistance networks (one 'extresist ignore NET' each); none by
# default. Measured on this cell (ngspice 45, tt, VDD 1.8 V, IOUT held at 0.9 V, op and a 20 us
# transient, two runs each): with every net the netlist had 7081 R and 2749 C, 7009 of the R on
# the nets VSS, VDD and the pnp cells' Collector and Base (rails, taps and guard rings), and a run
# took 24.7 to 28.3 s; with -ignore "VDD VSS Collector Base" it had 72 R and 183 C and took 4.4
# to 5.4 s (schematic netlist: 5.8 to 6.4 s). IOUT: 90.85382 nA with every net, 90.85372 nA
# with those nets ignored, 90.85362 nA on the schematic.
set here [file dirname [file normalize [info script]]]
source [file join $here signoff_lib.tcl]

set opt [so::options extract [dict create -mag build/layout/nabra_ptat.mag -cell nabra_ptat \
             -sch build/xschem/nabra_ptat.spice -out build/pex/nabra_ptat.pex.spice -ignore ""] $argv]
set cell [dict get $opt -cell]
set mag [so::abs [dict get $opt -mag]]
set sch [so::abs [dict get $opt -sch]]
set out [so::abs [dict get $opt -out]]
set work [file dirname $out]
# no stale netlist survives a run that fails before writing its own
file delete -force $out

proc cant {msg} { so::cant extract $msg [list $::out] }

if {[catch {
    so::slurp $mag
    set s [so::read_subckt $sch $cell]
} m]} { cant $m }
set ports [dict get $s ports]
set models {}
dict for {n i} [dict get $s insts] {
    set mo [dict get $i model]
    if {$mo ni $models} { lappend models $mo }
}
file mkdir $work
file delete -force $out
set ign [dict get $opt -ignore]
set ignore ""
foreach n $ign { append ignore "\n    extresist ignore $n" }
set t0 [clock milliseconds]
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

# --- checks on the netlist --------------------------------------------------------------------
if {[catch {set p [so::read_subckt $out $cell]} m]} { cant $m }
set d [so::port_order_diffs [dict get $p ports] $ports]
if {[llength $d]} { cant "ports of $out differ from the schematic: [join $d {; }]" }
set nr 0; set nc 0; set count [dict create]
dict for {n i} [dict get $p insts] {
    switch -- [string tolower [string index $n 0]] {
        r { incr nr }
        c { incr nc }
        x { dict incr count [dict get $i model] }
    }
}
foreach mo $models {
    if {![dict exists $count $mo]} { cant "$out has no $mo device" }
}
if {!$nc} { cant "$out has no parasitic capacitor" }
if {!$nr} { cant "$out has no parasitic resistor" }
set msg {}
dict for {mo k} $count { lappend msg "$k $mo" }
puts "extract: $out: .subckt $cell [dict get $p ports]; [join $msg {, }]; $nr R, $nc C ([expr {([clock milliseconds]-$t0)/1000.0}] s)"
exit 0

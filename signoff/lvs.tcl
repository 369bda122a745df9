#!/usr/bin/env tclsh
# LVS gate: Magic extraction for LVS, Netgen comparison, a per-segment check of the series
# resistors, and a port-order check.
#   tclsh signoff/lvs.tcl ?-mag build/layout/nabra_ptat.mag? ?-lay NETLIST?
#                         ?-sch build/xschem/nabra_ptat.spice? ?-cell nabra_ptat?
#                         ?-pins spec/pins.tsv? ?-tsv build/signoff/lvs.tsv? ?-work build/lvs?
# Without -lay the layout netlist is extracted from -mag (extract all; ext2spice lvs) into
# <work>/<cell>.lvs.spice; with -lay that netlist is compared as given (tests feed copies).
# Netgen: netgen -batch lvs "<lay> <cell>" "<sch> <cell>" $PDK_ROOT/sky130A/libs.tech/netgen/
# sky130A_setup.tcl <work>/lvs.rep -json. Netgen exits 0 on a mismatch and prints "Circuits
# match uniquely" even with property errors, so the result is judged from its JSON report
# (device and net counts, unmatched nets and devices, property errors, pins) and its text
# report (its final verdict line for the top cell, and the words it uses for a mismatch),
# never from its exit status.
# Resistor segments: the kit's Netgen setup merges series resistors (L added) before it
# compares, so one segment's L changed by 1.25 % is judged on the sum of the chain and passes.
# Each resistor segment of the layout netlist (its subcircuits expanded) is therefore paired
# with one of the schematic's (m expanded): same model, W and L each within the setup's 1 %;
# every segment left unpaired, on either side, is one more LVS error.
# Netgen matches top-level pins by name, so the port order is checked on its own: the
# '.subckt <cell>' lines of the two netlists must list the same ports in the same order as
# each other and as the order the project declares for the cell (-pins, spec/pins.tsv); a swap
# made in both netlists differs from the declared order.
# Writes 'lvs_errors N' (Netgen's errors plus unpaired segments) and 'lvs_port_order_errors N'
# (the differences of the three comparisons). Exit 0 only when both are 0; exit 1 otherwise,
# and when the check could not run (missing tool or netlist, a netlist without '.subckt <cell>'
# or '.ends', an undecided device count, an extraction that did not finish or did not read the
# whole design, a missing or unreadable Netgen report, no declared port order). On a failure
# to run the tsv is removed.
set here [file dirname [file normalize [info script]]]
source [file join $here signoff_lib.tcl]

set opt [so::options lvs [dict create -mag build/layout/nabra_ptat.mag -lay "" -sch build/xschem/nabra_ptat.spice \
             -cell nabra_ptat -pins spec/pins.tsv -tsv build/signoff/lvs.tsv -work build/lvs] $argv]
set cell [dict get $opt -cell]
set tsv [so::abs [dict get $opt -tsv]]
set work [so::abs [dict get $opt -work]]
set sch [so::abs [dict get $opt -sch]]
# no stale result survives a run that fails before writing its own
file delete -force $tsv

proc cant {msg} { so::cant lvs $msg [list $::tsv] }

if {[catch {
    so::need_tool netgen
    set setup [file join [so::kit] libs.tech netgen sky130A_setup.tcl]
    so::slurp $setup
    set schports [so::subckt_ports $sch $cell]
    set declared [so::declared_ports [so::abs [dict get $opt -pins]] $cell]
    set schdevs [so::flat_devices $sch $cell]
} m]} { cant $m }
file mkdir $work

# --- layout netlist -------------------------------------------------------------------------
if {[dict get $opt -lay] ne ""} {
    set lay [so::abs [dict get $opt -lay]]
} else {
    set mag [so::abs [dict get $opt -mag]]
    if {[catch {so::slurp $mag} m]} { cant $m }
    set lay [file join $work $cell.lvs.spice]
    file delete -force $lay
    # run from the work folder: the .ext files are written there (kit cells included)
    if {[catch {so::magic_step extract_lvs $work [file rootname $mag] $cell [subst {
    extract do local
    extract all
    ext2spice lvs
    ext2spice -o [list $lay]}]} m]} { cant $m }
}
if {[catch {
    set layports [so::subckt_ports $lay $cell]
    set laydevs [so::flat_devices $lay $cell]
} m]} { cant $m }

# --- port order: layout and schematic, each against the other and against the declared order
set pdiffs [concat [so::port_order_diffs $layports $schports] \
                [so::port_order_diffs $schports $declared schematic declared] \
                [so::port_order_diffs $layports $declared layout declared]]
foreach d $pdiffs { puts "lvs: port order: $d" }

# --- resistor segments, one by one -------------------------------------------------------------
if {[catch {so::segment_diffs $laydevs $schdevs} sdiffs]} { cant $sdiffs }
foreach d $sdiffs { puts "lvs: resistor segments: $d" }

# --- Netgen -----------------------------------------------------------------------------------
set rep [file join $work lvs.rep]
set json [file join $work lvs.json]
file delete -force $rep $json
set st [catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $setup $rep -json 2>@1} out]
set h [open [file join $work netgen.log] w]; puts $h $out; close $h
if {[catch {so::parse_netgen_json $json $cell} r]} { cant "Netgen report: $r" }
if {[catch {so::check_netgen_report $rep} textbad]} { cant "Netgen report: $textbad" }
set ngerr [dict get $r errors]
foreach d [dict get $r details] { puts "lvs: $d" }
foreach d $textbad { puts "lvs: text report: $d" }
if {$ngerr == 0 && [llength $textbad]} { set ngerr 1 }
set nerr [expr {$ngerr + [llength $sdiffs]}]

so::write_tsv $tsv [dict create lvs_errors $nerr lvs_port_order_errors [llength $pdiffs]]
puts "lvs: $cell: Netgen $ngerr errors, [llength $sdiffs] unpaired resistor segments"
puts "lvs: $cell: $nerr LVS errors, [llength $pdiffs] port-order errors (report $rep)"
exit [expr {$nerr > 0 || [llength $pdiffs] > 0}]

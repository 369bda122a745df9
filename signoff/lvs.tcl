#!/usr/bin/env tclsh
# LVS gate: Magic extraction for LVS, Netgen comparison, and a port-order check.
#   tclsh signoff/lvs.tcl ?-mag build/layout/nabra_ptat.mag? ?-lay NETLIST?
#                         ?-sch build/xschem/nabra_ptat.spice? ?-cell nabra_ptat?
#                         ?-tsv build/signoff/lvs.tsv? ?-work build/lvs?
# Without -lay the layout netlist is extracted from -mag (extract all; ext2spice lvs) into
# <work>/<cell>.lvs.spice; with -lay that netlist is compared as given (tests feed copies).
# Netgen: netgen -batch lvs "<lay> <cell>" "<sch> <cell>" $PDK_ROOT/sky130A/libs.tech/netgen/
# sky130A_setup.tcl <work>/lvs.rep -json. Netgen exits 0 on a mismatch and prints "Circuits
# match uniquely" even with property errors, so the result is judged from its JSON report
# (device and net counts, unmatched nets and devices, property errors, pins) and its text
# report (the words it uses for a mismatch), never from its exit status.
# Netgen matches top-level pins by name, so the port order is checked on its own: the
# '.subckt <cell>' lines of the two netlists must list the same ports in the same order.
# Writes 'lvs_errors N' and 'lvs_port_order_errors N'. Exit 0 only when both are 0; exit 1
# otherwise, and when the check could not run (missing tool or netlist, a netlist without
# '.subckt <cell>' or '.ends', an extraction that did not finish or did not read the whole
# design, a missing or unreadable Netgen report). On a failure to run the tsv is removed.
set here [file dirname [file normalize [info script]]]
source [file join $here signoff_lib.tcl]

set opt [so::options lvs [dict create -mag build/layout/nabra_ptat.mag -lay "" -sch build/xschem/nabra_ptat.spice \
             -cell nabra_ptat -tsv build/signoff/lvs.tsv -work build/lvs] $argv]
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
if {[catch {set layports [so::subckt_ports $lay $cell]} m]} { cant $m }

# --- port order -------------------------------------------------------------------------------
set pdiffs [so::port_order_diffs $layports $schports]
foreach d $pdiffs { puts "lvs: port order: $d" }

# --- Netgen -----------------------------------------------------------------------------------
set rep [file join $work lvs.rep]
set json [file join $work lvs.json]
file delete -force $rep $json
set st [catch {exec netgen -batch lvs "$lay $cell" "$sch $cell" $setup $rep -json 2>@1} out]
set h [open [file join $work netgen.log] w]; puts $h $out; close $h
if {[catch {so::parse_netgen_json $json $cell} r]} { cant "Netgen report: $r" }
if {[catch {so::check_netgen_report $rep} textbad]} { cant "Netgen report: $textbad" }
set nerr [dict get $r errors]
foreach d [dict get $r details] { puts "lvs: $d" }
foreach d $textbad { puts "lvs: text report: $d" }
if {$nerr == 0 && [llength $textbad]} { set nerr 1 }

so::write_tsv $tsv [dict create lvs_errors $nerr lvs_port_order_errors [llength $pdiffs]]
puts "lvs: $cell: $nerr LVS errors, [llength $pdiffs] port-order errors (report $rep)"
exit [expr {$nerr > 0 || [llength $pdiffs] > 0}]

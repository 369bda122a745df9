#!/usr/bin/env tclsh
# Abstract view: LEF written by Magic ('lef write <cell> -hide -pinonly'), then checked.
#   tclsh signoff/lef.tcl ?-mag build/layout/nabra_ptat.mag? ?-cell nabra_ptat?
#                         ?-sch build/xschem/nabra_ptat.spice? ?-pins spec/pins.tsv?
#                         ?-lef views/nabra_ptat.lef? ?-tsv build/signoff/lef.tsv?
#                         ?-area build/signoff/area.tsv? ?-work build/signoff/lef? ?-check 1?
# With -check 1 the LEF given by -lef is only checked (not written): tests feed damaged copies.
# A pin is only its label rectangle in Magic's LEF, so the layout labels the whole pin shape.
# Check: the MACRO's PIN names equal the schematic's ports and the ports the project declares
# for the cell (-pins), as names and in count; every PIN has a PORT with at least one RECT on a
# metal layer, met1 to met5 (li1 does not count: see so::pin_layers). Writes 'lef_pin_errors N'
# and 'area_mm2 X' (the MACRO SIZE, i.e. the cell's bounding box). Exit 1 when N > 0 or when
# anything could not be read (a PIN, PORT or OBS without END, an unreadable RECT or SIZE...;
# then the tsv files are removed).
set here [file dirname [file normalize [info script]]]
source [file join $here signoff_lib.tcl]

set opt [so::options lef [dict create -mag build/layout/nabra_ptat.mag -cell nabra_ptat \
             -sch build/xschem/nabra_ptat.spice -pins spec/pins.tsv -lef views/nabra_ptat.lef \
             -tsv build/signoff/lef.tsv -area build/signoff/area.tsv -work build/signoff/lef -check 0] $argv]
set cell [dict get $opt -cell]
set lef [so::abs [dict get $opt -lef]]
set tsv [so::abs [dict get $opt -tsv]]
set area [so::abs [dict get $opt -area]]
set work [so::abs [dict get $opt -work]]
# no stale result survives a run that fails before writing its own
file delete -force $tsv $area

proc cant {msg} { so::cant lef $msg [list $::tsv $::area] }

if {[catch {
    set ports [so::subckt_ports [so::abs [dict get $opt -sch]] $cell]
    set declared [so::declared_ports [so::abs [dict get $opt -pins]] $cell]
} m]} { cant $m }

if {![dict get $opt -check]} {
    set mag [so::abs [dict get $opt -mag]]
    if {[catch {so::slurp $mag} m]} { cant $m }
    file mkdir $work [file dirname $lef]
    file delete -force $lef
    if {[catch {so::magic_step lef_write $work [file rootname $mag] $cell \
        "    lef write [list [file rootname $lef]] -hide -pinonly"} m]} { cant $m }
}

if {[catch {
    set parsed [so::lef_parse [so::slurp $lef] $cell $lef]
    set pins [dict get $parsed pinorder]
    lassign [dict get $parsed size] w h
} m]} { cant $m }
set d [so::pin_diffs $pins $ports]
foreach x [so::pin_diffs $pins $declared] { lappend d "$x (declared ports {$declared})" }
set d [concat $d [so::lef_port_problems $parsed]]
foreach x $d { puts "lef: $x" }
set a [format %.6f [expr {$w * $h * 1e-6}]]
so::write_tsv $tsv [dict create lef_pin_errors [llength $d]]
so::write_tsv $area [dict create area_mm2 $a]
puts "lef: $lef: pins {$pins}, schematic ports {$ports}, [llength $d] errors; size $w x $h um = $a mm2"
exit [expr {[llength $d] > 0}]

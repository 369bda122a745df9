#!/usr/bin/env tclsh
# Prints the values of one item of spec/corners.tsv (for the Makefile): tclsh lib/corners.tcl ITEM
source [file join [file dirname [info script]] nabra.tcl]
if {[catch {puts [nabra::corners [lindex $argv 0]]} err]} { nabra::die $err }

# Project xschemrc: the kit's set-up, then this folder on the library path.
source $env(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
append XSCHEM_LIBRARY_PATH :[file dirname [info script]]
set undo_type memory
set bespice_listen_port {}

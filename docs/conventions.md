# Conventions of the flow

Shared by every script of the project; change them only here and in the code together.

## Names
- Cell: `nabra_ptat`, pins in this order: `VDD VSS IOUT`, declared once as data in
  `spec/pins.tsv` (header `cell<TAB>ports`, one line per cell, ports separated by spaces). LVS
  holds the schematic's and the layout's `.subckt` lines to it as well as to each other, the
  R+C extraction its netlist's ports, the LEF check its pin names. IOUT sources the master
  current into a load held at 0.9 V by the bench.
- Corners: `tt ff ss` at `-20 27 85` C, supply 1.8 to 3.6 V (`spec/corners.tsv`).
- Resistor models: `kit` (res_xhigh_po as the kit ships it: ngspice drops its tc1/tc2) and `tc`
  (the kit's own declared tc1/tc2 restored in a model copy made at run time under `build/`).
- Views: `sch` (xschem netlist) and `pex` (Magic R+C extraction). One variable, `VIEW`, selects
  the netlist a bench runs on.
- Start-up: the start-up capacitor's node is `X`; the start-up devices are the MOS with a gate,
  drain or source on `X` (the ramp benches find them by that connection in either view and
  report their own current). The DC bench's nodesets name nodes of the block (`x1.E` ...); every
  one must exist in the netlist a bench runs on, or the bench fails.

## Folders
`spec/` specification as data, `sizing/` Tcl sizing, `xschem/` schematic, symbol and benches,
`bench/` ngspice control files (measurements) and the bench runner, `layout/` Magic scripts,
`signoff/` DRC, LVS, extraction, LEF and the check, `views/` hand-over views, `datasheet/`,
`tests/` (test scripts, `cases/` inputs the project writes, `fixtures/` files taken from
elsewhere, `faults/` planted-fault patches), `lib/` Tcl shared by the scripts, `mk/` one Make
fragment per area, included by the top Makefile. Everything generated goes under `build/`.

## Results files
- Simulation: `build/sim/<view>/results.tsv`, tab-separated, one measured value a line:
  `view corner resmodel bench quantity temp vdd value`. Values in SI units (A, s, % as
  named by the quantity). A value that ngspice could not measure is written `nan` and fails.
  Quantities: bench `dc`: `imaster` and `iq` at every 50 mV step of the supply staircase;
  bench `comp`: `compliance` (%) at each end of the supply range; benches `ramp1u`, `ramp1m`
  (vdd = the ramp's final supply: both ends of the range and the quiescent row's 3.3 V):
  `tsettle` (s; `inf` never settled, `nan` unmeasured), `ifinal`, `ipeak`, `iq` (supply current
  less the output at the end of the run) and `istartup` (the start-up devices' own current at
  the end of the run). Each run folder also keeps `deck.spice`, `ngspice.log` (standard output,
  where the RESULT lines are read) and `ngspice.err`.
- Sizing: `build/sizing/sizes.tsv` (sizing/size.tcl), tab-separated `instance model param
  value`, every instance of the schematic with its W, L, nf and m as the netlist names them; each
  resistor segment also has a `role` line (`ptat`: B to C, `ctat_a`: A to VSS, `ctat_b`: B to
  VSS), which tells the Tcl model which resistor it belongs to. `build/sizing/compare.tsv`
  (sizing/compare.tcl): `resmodel quantity temp model ngspice rel_err tol status bench`.
- Sign-off: one file per step in `build/signoff/` (`drc_magic.tsv`, `drc_klayout.tsv`,
  `lvs.tsv`, `lef.tsv`, `area.tsv`, `ideal.tsv`), `quantity value` a line (`drc_magic_errors`,
  `drc_klayout_errors`, `lvs_errors`, `lvs_port_order_errors`, `lef_pin_errors`, `area_mm2`,
  `ideal_elements`). A step that fails to run leaves no file behind.
- Limits: the specification's rows in `spec/specification.tsv`; the project's own design targets
  (limits the project sets itself, not rows of the specification) in `spec/targets.tsv`, same
  columns, class `target`; the rows and targets found met in `spec/met.txt` (a row found met at
  review, listed outside the project, must stay there: tests/test_met_rows.tcl).

## Tests
Each `tests/test_*.tcl` is a standalone `tclsh` script using `tests/harness.tcl`; it prints one
line per case, `PASS name`, `FAIL name: why` or `MISS name: why` (a listed miss: a failing case
that stays in and does not fail CI), and exits non-zero if any case failed. `tests/run.tcl`
runs them all and closes with `N passed, N failed`.
The gate tests (layout, DRC, LVS, ideal elements, netlister) share their helpers in
`tests/gate_helpers.tcl` (sourced after `tests/harness.tcl`; it holds no case).
A planted fault is a patch in `tests/faults/`, applied by a test to a copy of the design under
`build/`; its first lines say it is a deliberate test bug.

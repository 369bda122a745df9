# Conventions of the flow

Shared by every script of the project; change them only here and in the code together.

## Names
- Cell: `nabra_ptat`, pins in this order: `VDD VSS IOUT`, declared once as data in
  `spec/pins.tsv` (header `cell<TAB>ports`, one line per cell, ports separated by spaces). LVS
  holds the schematic's and the layout's `.subckt` lines to it as well as to each other, the
  R+C extraction its netlist's ports, the LEF check its pin names. IOUT sources the master
  current into a load held at 0.9 V by the bench.
- Corners: `tt ff ss` at `-20 27 85` C, supply 1.8 to 3.6 V (`spec/corners.tsv`). The
  temperature sweep runs `-20` to `85` C in 5 C steps (`temperature_sweep`, each judged) and
  also `-40` and `125` C (`temperature_reported`) and the kit's resistor corners `hh` and `ll`
  (`process_reported`: library sections with tt MOS), which are printed and never judged.
- Resistor models: `kit` (res_xhigh_po as the kit ships it: ngspice drops its tc1/tc2) and `tc`
  (the kit's own declared tc1/tc2 restored in a model copy made at run time under `build/`).
- Views: `sch` (xschem netlist) and `pex` (Magic R+C extraction). One variable, `VIEW`, selects
  the netlist a bench runs on.
- Loop break (the loop-gain bench): the gain stage is the kit nfet whose gate is `E` and one of
  whose diffusion terminals is `O` (an extracted netlist may call the drain the source), found
  by connection in either view, exactly once (none or two fail the bench), together with every
  capacitor between `E` and `O` (the Miller capacitor and, extracted, the parasitic capacitance
  between the two nets). `bench::loop_break` in `bench/bench_lib.tcl` moves the gain stage's
  terminals on `O` to a new node of the bench's copy of the DUT and joins it to `O` through the
  injection sources `Vlginj` and `Ilginj` (ideal sources in the bench's copy only).
- Start-up: the start-up capacitor's node is `X`; the start-up devices are the MOS with a gate,
  drain or source on `X` (the ramp benches find them by that connection in either view and
  report their own current). The DC bench's nodesets name nodes of the block (`x1.E` ...); every
  one must exist in the netlist a bench runs on, or the bench fails.
- Loads: the DC and ramp benches hold IOUT at 0.9 V with a voltage source; the re-arm bench
  (`tb_nabra_ptat_brownout`) loads it with a diode-connected nfet_g5v0d10v5 (W 4 L 4) to ground
  through a 0 V ammeter `VOUT`, a load that cannot drive current back into IOUT when the rail
  falls below the output (the decisions log, entry "the re-arm bench").
- Outputs: every port of `spec/pins.tsv` but VDD and VSS, named in lower case in the results and
  the check: `iout` (the master output), `isrc1..4` (the tree's sources), `isnk1..4` (its sinks)
  (`nabra::outputs` in `lib/nabra.tcl`, shared by the benches and the check). The DC and ramp
  benches hold each at 0.9 V with its own voltage source, its ammeter: `VOUT`, `VSRC1..4`,
  `VSNK1..4` (a bench lacking one fails). An output's current is positive: what IOUT or a source
  delivers (`i(VOUT)`, `i(VSRCk)`), what a sink draws (`-i(VSNKk)`: it enters the block at the
  sink's pin). Its results quantities (`nabra::output_quantity`): IOUT keeps `imaster`,
  `compliance` and `tsettle`; a tree output is named by its pin: `isrc1`, `compliance_isrc1`,
  `tsettle_isrc1`. The rows line_sensitivity, settle_time and compliance are judged over every
  output and name the worst one in the location (`kit:isnk3:ss/85C/3.6V`,
  `tc:ramp1u:isrc1:ss/-20C/1.8V`); master_current stays IOUT's.

## Folders
`spec/` specification as data, `sizing/` Tcl sizing, `xschem/` schematic, symbol and benches,
`bench/` ngspice control files (measurements) and the bench runner, `layout/` Magic scripts,
`signoff/` DRC, LVS, extraction, LEF and the check, `views/` hand-over views, `datasheet/`,
`tests/` (test scripts, `cases/` inputs the project writes, `fixtures/` files taken from
elsewhere, `faults/` planted-fault patches), `lib/` Tcl shared by the scripts, `mk/` one Make
fragment per area, included by the top Makefile. Everything generated goes under `build/`.

## Model library
- Every bench loads a slice of the kit's combined model library, one file per library section:
  `build/models/<section>.lib.spice`, written by `bench/slice.tcl` from the kit at build time
  (`make slices`; generated, never committed) for the process corners of `spec/corners.tsv`
  (`tt ff ss`), their mismatch sections (`tt_mm ff_mm ss_mm`) and the resistor corners `hh ll`.
  A deck loads it as it loads the full library: `.lib build/models/tt.lib.spice tt`. The kit's
  `spinit` is still copied to `.spiceinit` in each run folder.
- A slice holds the kit's own text (comment lines dropped, the kit's order) of the subcircuits
  the block instantiates (`nfet_g5v0d10v5`, `pfet_g5v0d10v5`, `pnp_05v5_W3p40L3p40` and
  `_W0p68L0p68`, `res_xhigh_po` with its `_0p35` to `_5p73` wrappers, `cap_mim_m3_1`), the
  subcircuits and models they call, every parameter they use, the section's options, and every
  top-level parameter that draws a random number directly or through another parameter (so that
  a Monte Carlo with `setseed` and `mc_source` draws the same samples as the full library). What
  each card needs is found by parsing; the generator fails on a kit it cannot parse or that lacks
  a needed subcircuit, model or parameter. Its header lists the kit files the section reads.
- `bench/run.tcl -lib slice` (the default) loads the slice of its corner, `-lib full` the kit's
  full library, `-lib FILE` a given slice file. A deck that calls a kit device (`sky130_fd_pr__...`)
  its slice lacks is refused and the device named: a device added to the block is added to the
  list in `bench/slice.tcl`. `tests/test_slice.tcl` holds the slice equal to the full library.
- A bench rule depends on the slice of its section: `$(call slice_of,SECTION)` (top Makefile).

## Results files
- Simulation: `build/sim/<view>/results.tsv`, tab-separated, one measured value a line:
  `view corner resmodel bench quantity temp vdd value`. Values in SI units (A, s, % as
  named by the quantity; deg and dB for the loop's margins). A value that ngspice could not
  measure is written `nan` and fails.
  Quantities: bench `dc`: every output's current (`imaster` for IOUT, `isrc1..4`, `isnk1..4`)
  and `iq` (the quiescent current: the supply current excluding the nine delivered outputs; IOUT
  and the sources are fed from the supply and taken out of it, the sinks' current comes from
  their loads and is never in it) at every 50 mV step of the supply staircase; bench `comp`:
  every output's compliance (%; `compliance` for IOUT, `compliance_isrc1` ...) at each end of
  the supply range, all nine outputs' voltages stepped together over the window (bench/dc.control
  says why that is each output's own measurement); benches `ramp1u`, `ramp1m`
  (vdd = the ramp's final supply: both ends of the range and the quiescent row's 3.3 V):
  every output's `tsettle` (`tsettle_isrc1` ... for the tree; s, against the output's own DC
  current at that supply; `inf` never settled, `nan` unmeasured), `ifinal`, `ipeak` (IOUT's),
  `iq` (as in bench `dc`, at the end of the run) and `istartup` (the start-up devices' own
  current at the end of the run). Bench `mc` (the Monte Carlo bench of the master current, bench/mc.tcl;
  run folder `<corner>_<resmodel>_mc`; vdd = the supply the block was ramped to from 0 V; one
  group of lines per temperature and supply): `inom` (A, the no-mismatch current of the same
  deck, mismatch_factor 0), `imaster_s<k>` (A, the master current of sample k, k = 1..N, the
  current into the load held at 0.9 V at the end of the hold), `state_s<k>` (1: sample k in the
  intended state, settled (moved at most 0.1 % over the last 100 us of its 500 us hold) and
  within 0.5 to 1.5 times `inom`; 0: a zero-current, intermediate
  or spurious state, not settled, or unmeasured), `mean_master` (A, the mean over every sample),
  `sigma_master` (%, the sample standard deviation over n - 1 divided by the mean; no sample is
  left out) and `nbad_master` (the count of samples with state 0). The distribution tree, read
  in the same transient at the same time as `imaster_s<k>`: `isrc1_s<k>` .. `isrc4_s<k>` (A, the
  current 20 nA source j delivers into its load held at 0.9 V, i(VSRCj)) and `isnk1_s<k>` ..
  `isnk4_s<k>` (A, the current 20 nA sink j draws from its load held at 0.9 V, -i(VSNKj); both
  positive), and per temperature and supply, computed by bench/mc.tcl from those lines:
  `mismatch_isrc1` .. `mismatch_isnk4` (%, each output's figure: 100 times the root mean square
  over every sample of (I - m) / m, m the mean of the eight outputs of the same sample, so that a
  systematic error counts as well as the random one), `mismatch_worst` (%, the greatest of the
  eight) and `dev_iout_5m` (%, the 100 nA output's root mean square deviation from 5 m,
  reported, never judged). Sample k always uses line k
  of `bench/mc_seeds.tsv` (its seed). The CI form (N = mc_samples_ci of spec/corners.tsv, tt,
  27 C, both supply ends, resistor model `kit`) joins each view's results; `make mc-full`
  writes `build/mc-full/<view>/<corner>_<resmodel>/results.tsv` (N = mc_samples_full, every
  corner and temperature) and `build/mc-full/summary.tsv` (`view resmodel corner temp vdd
  mean_nA sigma_pct nbad mismatch_worst_pct mismatch_worst_output dev_iout_5m_pct`), apart from
  the check's results.
  Each run folder also keeps `deck.spice`, `ngspice.log` (standard output, where the RESULT
  lines are read; the Monte Carlo bench also prints `MCSAMPLE <k> <seed>` there) and
  `ngspice.err`.
  the end of the run); bench `loopgain` (vdd = each end of the supply range): `phase_margin`
  (deg), `gain_margin` (dB; `inf` when the phase never reaches -180 deg in the sweep and |T| is
  at most -40 dB at its top), `unity_gain_freq` (Hz) and `dc_loop_gain` (dB, |T| at 0.01 Hz) of
  the PTAT regulation loop; bench `railstep` (vdd = the supply a step goes to from 3.3 V: 3.31,
  3.29, 3.4 and 3.2 V): `deviation` (%, the greatest excursion of the output current from its
  value at the start of the step, signed) and `trecover` (s, from the start of the step's edge
  until the output is back within 1 % of the DC bench's current at the step's supply for good;
  `inf`: not back by the end of the 200 us hold). Each run folder also keeps `deck.spice`, `ngspice.log` (standard output,
  where the RESULT lines are read) and `ngspice.err`.
  the end of the run). Bench `brownout` (the re-arm bench, one run folder
  `<corner>_<resmodel>_brownout` per view, corner and resistor model) writes one bench name per
  case of `spec/rearm.tsv`: `ramp<N>m` (a slow ramp from 0 V to the supply in N ms) and
  `dip<V>_<H>u` (a brown-out from the supply to V volts held H us; a '.' in a number is written
  'v': `dip1v2_20u`), vdd = the case's supply (3.3 V); quantities `trearm` (s, the time to
  re-arm after the end of the rail's return or of the ramp; `inf` never back, `nan`
  unmeasured), `ifinal` (A, the output at the end of the run) and, for a brown-out, `ibefore`
  (A, the output just before the dip). Each run folder also keeps `deck.spice`, `ngspice.log`
  (standard output, where the RESULT lines are read) and `ngspice.err`.
  the end of the run); bench `tsweep` (the temperature sweep, `bench/tsweep.tcl`): `imaster` at
  every temperature of `temperature_sweep` and every supply step of the range (0.6 V in the
  flow's CI form, `TSWEEP_VSTEP`; 50 mV in `make tsweep-full`). Each run folder also keeps
  `deck.spice`, `ngspice.log` (standard output, where the RESULT lines are read) and
  `ngspice.err`.
- Reported, not judged: `build/sim/<view>/reported.tsv`, the same columns (bench `tsweep`,
  quantity `imaster`), holds what the sweep bench prints and the check never judges: the
  reported temperatures (-40 and 125 C) at the process corners, and every temperature of the
  sweep and the reported ones at the resistor corners `hh` and `ll` (a corner results.tsv may
  not hold). Each sweep run folder writes its part (`reported.tsv`; the resistor corners write
  no `results.tsv`). The check requires the file for every view, complete (both supply ends at
  each of those temperatures, corners and resistor models) and measured (a nan is a hard
  failure), and prints it in its own section, "Reported, not judged"; a value of a process
  corner at the specified conditions in it is an error (it belongs in results.tsv).
- Every point of the sweep bench is the end of a step of a settled supply staircase started by a
  power-up from 0 V (no 'dc' sweep: it landed on the core's intermediate state), validated: a
  point that is not physical (a DUT node more than 0.1 V outside the rails, the OTA inputs A and
  B more than 30 mV apart, which clears the OTA's designed offset of about 9 to 13 mV, or the
  master current outside 10 nA..1 uA) is written `nan` and printed as a `NOTPHYSICAL` line of
  the run's `ngspice.log` (`bench/tsweep.control`).
- Sizing: `build/sizing/sizes.tsv` (sizing/size.tcl), tab-separated `instance model param
  value`, every instance of the schematic with its W, L, nf and m as the netlist names them; each
  resistor segment also has a `role` line (`ptat`: B to C, `ctat_a`: A to VSS, `ctat_b`: B to
  VSS), which tells the Tcl model which resistor it belongs to; each MOS of the distribution
  tree has a `role` line naming its unit (`src1`..`src4`: the stack from the output ISRCk to VDD,
  `feed`: from G to VDD, `diode`: from G to VSS, `snk1`..`snk4`: from ISNKk to VSS; the sizing
  test finds the units by these connections). `build/sizing/compare.tsv`
  (sizing/compare.tcl): `resmodel quantity temp model ngspice rel_err tol status bench`.
- Sign-off: one file per step in `build/signoff/` (`drc_magic.tsv`, `drc_klayout.tsv`,
  `lvs.tsv`, `lef.tsv`, `area.tsv`, `ideal.tsv`), `quantity value` a line (`drc_magic_errors`,
  `drc_klayout_errors`, `lvs_errors`, `lvs_port_order_errors`, `lef_pin_errors`, `area_mm2`,
  `ideal_elements`). A step that fails to run leaves no file behind.
- Limits: the specification's rows in `spec/specification.tsv`; the project's own design targets
  (limits the project sets itself, not rows of the specification) in `spec/targets.tsv`, same
  columns, class `target` (`master_mismatch`: the greatest `sigma_master` over views and
  supplies, with every sample present, no sample in a wrong state, and the mean and sigma equal
  to those of the printed samples); the specification's mismatch rows (`mismatch_20n`,
  `stretch_mismatch`) take, per view, the greatest `mismatch_<output>` over the eight outputs and
  both supplies, with every output of every sample present and positive and each figure equal to
  the one its samples give (check::judge_mc_tree); the rows and targets found met in `spec/met.txt` (a row
  found met at review, listed outside the project, must stay there: tests/test_met_rows.tcl).
  columns, class `target`; the cases of the design target `rearm_time` (temperatures, supply,
  slow ramps, brown-out depths and holds, edge, band) in `spec/rearm.tsv`, the columns of
  `spec/corners.tsv`, read by `check::read_rearm` for the bench and the check alike; the rows and targets found met in `spec/met.txt` (a row found met at
  review, listed outside the project, must stay there: tests/test_met_rows.tcl).

## Tests
Each `tests/test_*.tcl` is a standalone `tclsh` script using `tests/harness.tcl`; it prints one
line per case, `PASS name`, `FAIL name: why` or `MISS name: why` (a listed miss: a failing case
that stays in and does not fail CI), and exits non-zero if any case failed. `tests/run.tcl`
runs them all and closes with `N passed, N failed`.
The gate tests (layout, DRC, LVS, ideal elements, netlister) share their helpers in
`tests/gate_helpers.tcl` (sourced after `tests/harness.tcl`; it holds no case). The tests of
the tree's Monte Carlo figures share `tests/mc_helpers.tcl` (planted tree results whose figures
are known exactly, and an independent recomputation of the figures).
A planted fault is a patch in `tests/faults/`, applied by a test to a copy of the design under
`build/`; its first lines say it is a deliberate test bug.

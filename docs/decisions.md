# Design decisions (dated log)

## 2026-12-17: the PTAT core of the master reference (the spine)

- **Forcing loop: a PMOS-input OTA, not the classic NMOS pair on the emitters.** In the classic
  self-biased loop (NMOS pair with sources on the pnp emitters, PMOS mirror above) the NMOS sit
  in the substrate, so their sources, one VBE above ground, add body effect, and the branch with
  the PMOS diode needs VSG(p) + VEB + VDS(sat) with the body effect on top. A development run of
  that loop at ss, -20 C, 1.8 V lost regulation (the run is not kept, so its voltages are not
  given here). A PMOS input pair in its own n-well (body on the tail node) with its gates on the
  emitters needs VEB + VSG(p) + VSD(tail) instead. With the pair at W 20 L 1 the tail keeps
  VDD - V(T) = 0.171 V (`kit`) and 0.178 V (`tc`) at ss, -20 C, 1.8 V, the same to 1 mV on the
  schematic and the extracted netlist. Run on commit 68c5611 after `make -j2 all`: for each
  view and resistor model, `tclsh bench/run.tcl -view V -corner ss -resmodel M -bench dc
  -temps -20 -vdds 1.8 -vcomp 1.8 -tb build/xschem/tb_nabra_ptat_dc.spice -dut N -out D`, then
  ngspice on D/deck.spice with its `.control` block replaced by `.temp -20`, `op` and
  `print v(vdd)-v(x1.t)`.
  A single-stage OTA driving the PMOS gate line could not follow the supply up the range in a
  development run (not kept): its output cannot rise above the tail node. So the OTA drives an
  NMOS gain stage (ME) into a diode-connected PMOS leg that sets the gate line O. Miller
  capacitor XCC from E to O.
- **pnp_05v5_W3p40L3p40** units rather than W0p68L0p68: 50.7 to 60.5 mV less VBE at the same
  current (12.5 and 100 nA, -20 and 27 C, tt; the table "pnp_05v5, diode-connected, tt" of the
  shared note "SKY130 device facts for a nanopower reference"), which is headroom for the OTA
  tail, and less mismatch.
- **PMOS legs are self-cascoded** (top W=4 L=10, cascode W=4 L=1; L in [2, 4) um avoided for the
  substrate-current artefact of the ss pfet model). Line sensitivity is at most 0.068 %/V and
  compliance at most 1.0 % over every corner, temperature and resistor model, on both views
  (build/check/table.tsv of `make -j2 all` on commit 68c5611).
- **Start-up with no static current**: MS1 injects into the OTA output E while the capacitor CX
  is low; MS2, a weak copy of the core current, charges CX to the rail, which turns MS1 off.
  Development runs with a stronger injector, a faster CX or a small compensation capacitor fell
  into the zero-current state after a 1 us ramp (overshoot, then the OTA slewed E to ground after
  CX was already charged); MS1 = MS2 = W 0.42 L 20, CX 200 fF and XCC 800 fF started in every
  ss/ff case tried at 1.8 and 3.6 V, -20/27/85 C, 1 us and 1 ms ramps. The start-up does not
  re-arm if the core is later pushed to zero with the rail still up; this is not tested yet.
- **Master current centred at about 91.5 nA at tt, 27 C, not at 100 nA.** The PTAT current rises
  with temperature; with the kit's own resistor coefficients restored (the `tc` model) the run of
  `.ci/run` on commit 85407e5 gave 69.06, 91.30 and 125.17 nA at -20, 27 and 85 C (tt, 1.8 V),
  -24.4 % to +37.1 % around the 27 C value, so a 100 nA centre would put 85 C at about 137 nA,
  outside the +/-35 % row. `make sizing` (sizing/size.tcl) centres the window for the worse
  resistor model with an equal ratio margin at both ends, and prints it: 6.88 %. The CTAT branch
  of a later issue is what brings the typical value to 100 nA with a flat temperature curve.
- **PTAT resistor**: four series segments of res_xhigh_po_0p35, 81.4 um each (2.40 Mohm), the
  value sizing/size.tcl derives from the kit's sheet resistance and the pnp model's delta-VBE.
- **Two resistor models in every temperature result**: `kit` (the body's tc1/tc2 dropped by
  ngspice) and `tc` (the kit's declared coefficients restored in a run-time copy of its model,
  bench/tcmodel.tcl). The check takes the worse of the two.
- **Matching is not met yet**: the sizing script reports 4.8 % (leg pair) and 3.8 % (output
  copy) 1-sigma estimates at 20 nA against the 3 % row, and an OTA offset worth about 9 % of the
  master current. Common-centroid layout and larger mirror units are for the tree issue; the
  mismatch rows stay on the unmet list until a Monte Carlo bench measures them.
- **Layout of the spine** (layout/nabra_ptat.tcl): PMOS row on top (one n-well per body net, the
  OTA pair in its own well on T), one metal3 track per net in a channel, NMOS, the four resistor
  segments and the nine pnp units in a row below; device sizes read per instance from the
  schematic netlist, so a size change reaches the layout without editing it. No common
  centroid, dummies or guard rings around the arrays yet (later issue, on the unmet list).
  Internal nets carry labels so that the extracted netlist names them as the schematic does.
- **pex view: R networks of VDD, VSS and the pnp collector/base rings are left out**
  (capacitance of every net is kept). Extracting every net (`tclsh signoff/extract.tcl -ignore ""
  -out build/measure/pex_all/nabra_ptat.pex.spice` on commit 68c5611) gave 7081 resistors, 7009
  of them on those four nets (VSS 3377, Collector 2097, Base 1287, VDD 248), against 72 in the
  flow's netlist. The DC bench at tt, `kit` (`tclsh bench/run.tcl -view pex -corner tt -resmodel
  kit -bench dc -tb build/xschem/tb_nabra_ptat_dc.spice -dut NETLIST -out DIR`, one ngspice
  thread, on this shared machine) took 272 s on the full netlist and 24 s on the flow's; its 30
  results agreed within 0.002 %, and the master current at 27 C, 1.8 V read 90.8543 nA on both
  (the six digits the bench prints). `make pex LAYOUT_PEX_IGNORE=` extracts every net.
- **DC bench nodesets**: the core has a zero-current DC solution (the start-up acts on a supply
  ramp only; in DC its capacitor node is free). One DC sweep of the extracted netlist (ff, tc,
  85 C, 3.6 V, compliance), in a development run of the flow before the nodesets that was not
  kept, fell into it; the DC bench now starts the solver
  near the running state with `.nodeset` on E, D1, A, B and T, the loop nodes that sit at about
  the same voltage at every supply. The start-up itself is judged only by the ramp benches.

## 2026-12-17: results of the spine (`.ci/run` of commit 85407e5 on a clean clone)

Figures from that run's `build/check/table.tsv` (make all inside `.ci/run`, 196 s on 8 cores with
make -j4, 311 test cases passed, 0 failed):
- master current 69.03 to 125.34 nA over tt/ff/ss, -20/27/85 C, 1.8 to 3.6 V and both resistor
  models, on the schematic and on the extracted netlist alike (least: `tc`, ff, -20 C, 1.8 V;
  greatest: `tc`, ss, 85 C, 3.6 V); at tt, 27 C, 1.8 V 90.85 nA (`kit`) and 91.30 nA (`tc`).
  The DC currents of the two views agree to 0.01 nA: the extracted resistors are the same
  devices and the wiring carries nanoamps.
- line sensitivity at most 0.068 %/V; quiescent current at most 125.3 nA at 3.3 V; compliance at
  most 1.0 %; settling at most 86.2 us (schematic) and 98.9 us (extracted), both on the 1 us
  ramp at tt, -20 C, `tc`; DRC 0 (Magic) and 0 (KLayout), LVS clean, ports in order, LEF pins
  equal to the schematic's; cell 190.6 x 52.0 um (0.0099 mm2).
- The layout's channel tracks follow the order of the nets in the schematic netlist: the
  schematic redraw of commit ebeaa3f (same connectivity, another instance order) moved the
  extracted settling time at that corner from 122.62 us to 98.9 us. The 122.62 us is from
  `make -j2 build/sim/pex/tt_tc_ramp1u_1.8/results.tsv` on an export (git archive) of commit
  407dfd5, the one before the redraw; `make -j2 all` on commit 68c5611 gave 98.87 us again.

## 2026-12-17: gates hardened (the review's holes closed)

- **The DC bench reads a settled staircase, not a 'dc' sweep.** Judging the master current at
  every 50 mV step of 1.8 to 3.6 V (not at four points read with meas) showed that the 'dc' sweep
  landed on non-physical solutions at isolated points: at ff, -20 C, 3.1 V (`kit`, schematic) the
  output read 0.018 nA with node C of the resistor chain at -1.5e8 V and the supply sinking 1.18
  mA, and at ff, -20 C, 3.45 to 3.55 V on the extracted netlist (`tc`), in a `make -j4 all` of the
  working tree during this change (bench/dc.control with a 'dc' sweep read at every step; that
  version was not committed). A plain `op` with the bench's nodesets, and with nodesets on the
  resistor chain too, landed on the same solution at 3.1 V. The kit's res_xhigh_po body (combined
  library) has a resistance that falls to zero some hundreds of volts across it, so a Newton step
  that overshoots can converge there. The bench now holds each supply step for 0.5 ms in a
  transient (gear) and reads the end of the step; at ff, -20 C this gave the same currents as `op`
  to the six printed digits wherever `op` was physical (3.05 V: 77.0686 nA both; 3.6 V: 77.0829 nA
  by `op`, 77.0826 nA by the staircase), and no jump anywhere. The compliance sweep of the load is
  stepped the same way: run after the supply staircase, a 'dc' sweep of the load started on
  another solution at its first point (104 nA against 90 nA, ss, 27 C). No simulator tolerance was
  changed.
- **Ramps also end at 3.3 V**, the supply of the quiescent row: the supply current less the output
  at the end of every ramp run is judged against the quiescent row beside the DC value, so a
  start-up that never switched off would show there.
- **Design targets of the project** (spec/targets.tsv, printed apart from the specification's
  rows, gated once in spec/met.txt): `startup_current`, the start-up devices' own current at the
  end of every ramp run, at most 1 nA (under 2 % of the master current's low end of 65 nA; the
  claim "no static current once settled" made a figure). The start-up devices are found by
  connection, as the MOS with a gate, drain or source on node X (docs/conventions.md). First
  figure: 1.51e-6 nA at most (ff, 85 C, 3.6 V), `make -j6 all` on commit c7fedd1. And
  `ideal_elements`, the count of signoff/ideal.tcl, at most 0.
- **Coverage**: every row is judged over the full grid of process corners and temperatures of
  spec/corners.tsv, with both supply ends at each corner (master current, line sensitivity) and
  both final supplies at each corner (settling, compliance); anything missing fails and is named.
- **Settling** is decided from the waveform: 0 only when every point from the end of the ramp on
  is inside the band, inf when the last point is outside, otherwise the last crossing found with
  meas, and nan (a failure) when meas finds none or contradicts the waveform.
- **The benches refuse a DUT that lacks a node they name** (the nodesets), and fail when ngspice
  says it ignored a nodeset: the review's fault "label T removed" had passed every figure with the
  nodeset on T silently dropped.

## 2026-12-17: the benches load a slice of the kit's model library

- **Why**: every ngspice run of the flow loaded the kit's whole combined library (section `tt`
  reads 2.9 MB of model text in 119 files, 2.0 MB of it the MOS models of every device of the
  kit) to simulate a block of four device types. `make all` makes 84 bench runs (3 corners, 2
  resistor models, 2 views, a DC and six ramp benches), `tests/test_independent.tcl` some twenty
  more, and the Monte Carlo benches to come loop over `mc_source`.
- **What**: `bench/slice.tcl` writes `build/models/<section>.lib.spice` (`make slices`) from the
  kit at build time for `tt ff ss`, `tt_mm ff_mm ss_mm`, `hh` and `ll`: the kit's own text of the
  subcircuits the block instantiates, what they call, every parameter they use, the section's
  options and the parameters that draw random numbers (the conventions of the flow, section
  "Model library").
  Section `tt`: 76 of its 1981 cards, 0.5 MB. Only the list of the block's devices is written
  by hand: what each card needs is found by parsing, and a kit that lacks one of them, or that
  the parser cannot read, stops the generator. `bench/run.tcl` loads the slice by default (`-lib full` the kit's library) and
  refuses a deck that calls a kit device its slice lacks; each bench rule depends on its slice.
- **The Monte Carlo draws depend on parameters the block does not use.** In development runs
  (a deck of one nfet, one pfet, both pnp, two res_xhigh_po and a MiM capacitor at `tt_mm`,
  `setseed` 1 to 3 and `mc_source` per sample; the decks were not kept), a slice with only the
  parameters the devices use and the 36 that call agauss or gauss themselves drew other samples
  than the full library (seed 1: supply current 3.94108 uA against 3.94764 uA). Keeping also the
  parameters that draw through another parameter (`sw_func_rdn = sw_rdn/120`,
  `sw_func_pw_dnw_cj`, `sw_func_dnw_sub_cj`; 43 in all in `tt_mm`) gave the full library's samples
  at `tt_mm`, `ff_mm` and `ss_mm`; so the slice keeps them, found to a fixed point.
- **The same results**: the 84 bench runs of `make -j2 all` on the working tree of commit aed018a
  (the committed generator writes byte-identical slices), re-run with `-lib full` (the commands
  of the make log with another run folder, two at a time): all 84 results.tsv byte-identical,
  3816 values on both views. `tests/test_slice.tcl` keeps the check in a short form: the real DC
  bench (27 C) and the 1 us ramp at tt (both resistor models), ff and ss with both libraries,
  every value equal to 1e-6 relative (it finds them identical); a `tt_mm` Monte Carlo of the
  block's DC point, seeds 1 to 3, the same three master currents (91.7647, 77.1869, 91.9005 nA)
  with both libraries (`tclsh tests/run.tcl tests/test_slice.tcl` on commit aed018a), and other
  samples from a slice copy without `sw_func_rdn`; slices that lack
  a device (a planted fault in a copy of the generator, a subcircuit deleted from a copy) or a
  parameter fail the run; the generator fails on garbled copies of the kit's files (truncated, a
  parameter, model, called subcircuit or instantiated subcircuit renamed, a section missing) in a
  fake `PDK_ROOT` and on the kit name `nokit`.
- **Time** (commit aed018a, one ngspice thread per run, on this shared machine at a load average
  of about 14 on 8 cores, so absolute times are above a quiet machine's): `tclsh bench/run.tcl
  -view sch -corner tt -resmodel kit -bench dc -temps "-20 27 85" -vcomp "1.8 3.6" -tb
  build/xschem/tb_nabra_ptat_dc.spice -dut build/xschem/tb_nabra_ptat_dc.spice -out DIR -lib L`,
  three runs each: 11.3 to 11.8 s with `-lib full`, 3.9 to 4.0 s with the slice; the same with
  `-bench ramp1u -vfin 1.8 -iref build/sim/sch/tt_kit_dc/results.tsv` and the ramp netlist: 8.0 to
  8.9 s against 0.9 to 1.0 s. The 84 runs above, two at a time: 7 min 19 s with the full library,
  2 min 18 s with the slices. `tclsh tests/test_independent.tcl` (181 cases, the same figures):
  102 s as of commit d6a2af4 (full library) against 15.5 s with the slices. The new test itself
  took 81 and 116 s in two runs, most of it its full-library runs (61 and 69 s of bench runs
  against 4 and 5 s for the same runs on the slices).
## 2026-12-17: Monte Carlo bench of the master current (issue 6, item 3)

- **What is judged, and why this measure.** The master current (the current IOUT delivers into a
  load held at 0.9 V, as the DC bench reads it) over samples of device mismatch: its mean and its
  sample standard deviation over the mean, per view, corner, temperature and supply. Every output
  of the distribution tree copies the master current, so its spread from mismatch adds directly to
  the +/-35 % master current row; a review put it at 10.3 % (200 samples, 27 C, 1.8 V). The design
  target `master_mismatch` (at most 3 %, spec/targets.tsv) is the project's own: the statement of
  work's mismatch rows (section Specification) are output-to-output at 20 nA and belong to the
  distribution tree; they stay NOT BUILT. The target is not in the met list.
- **Method** (bench/mc.tcl, bench/mc.control). The kit's `<corner>_mm` section of the combined
  library (tt_mm, ff_mm, ss_mm; each mismatch term of the kit is `mismatch_factor*MC_MM_SWITCH*AGAUSS`).
  One ngspice run (one thread) per view, corner and resistor model, every temperature and supply in
  it. First a no-mismatch pass (`alterparam mismatch_factor=0`, `mc_source`; in a one-transistor
  check this gave the plain `tt` section's voltage to the six printed digits), then for each
  sample `alterparam mismatch_factor=1`, `setseed <seed>`, `mc_source`, then at each temperature
  and supply one transient (gear) that ramps the supply from 0 V in 1 us (the fast ramp of
  spec/corners.tsv) and holds it 500 us; the current is read 1 us before the end. The circuit as
  parsed before the loop (an unseeded draw) is never measured; `op` is not used (extra DC states,
  and the non-physical solutions of the kit resistor). Each supply is reached from 0 V: one
  transient stepping the no-mismatch core from 1.8 V to 3.6 V in 10 us (tried first, not kept)
  left it at 0.26 nA instead of 90.9 nA (tt, 27 C, schematic), the rail-step weakness of this issue.
- **Seeds**: `bench/mc_seeds.tsv`, 500 fixed six-digit seeds (a Park-Miller sequence from
  20261217, made once; six digits because ngspice prints numbers to six significant digits). Sample
  k uses seed k in every run, so the 40 samples of CI are the first 40 of `make mc-full`'s 500 and
  a sample is the same draw at every temperature and supply of its run. ngspice echoes each
  sample's seed (`MCSAMPLE`) and the runner holds them to its list. Without `setseed` two runs
  drew differently (two runs of a one-transistor deck); tests/test_mc.tcl plants that fault.
- **State check.** A sample is in the intended state when its current moved by at most 0.1 % over
  the last 100 us of the hold and lies within 0.5 to 1.5 times the no-mismatch current of the same
  run at the same temperature and supply; otherwise its state is 0 (zero-current, intermediate or
  spurious state, not settled by the end of the hold, or unmeasured). Bad samples stay in the mean
  and the sigma and are counted (`nbad_master`); any count above 0 fails the target. The hold of
  500 us is 2.5 times the settling row's 200 us: a sample still moving then is a failing block,
  even if it would settle later. The no-mismatch current itself must agree within 1 % with the DC
  bench's current of the same view, corner and resistor model, or the run fails (a reference in a
  wrong state would make the window meaningless). The 0.5 bound is 5 sigma at today's 10 %; once
  the sigma is near 3 % a narrower window would catch intermediate states nearer the nominal.
- **Statistics**: mean and sample standard deviation (over n - 1) are computed in ngspice; the
  check recomputes both from the printed per-sample currents and fails on a difference of more
  than 1e-4 relative (plus 1e-4 % absolute, for the six printed digits); over n instead of n - 1
  differs by 1.3 % at 40 samples. It also requires every sample 1..N once (N = mc_samples_ci),
  the states' count of 0 equal to `nbad_master`, and both supply ends on every view (a view
  without results is NOT BUILT).
- **Resistor model**: `kit` only, in CI and by default in `make mc-full` (`MC_FULL_RESMODELS="kit
  tc"` runs both). The `tc` copy only restores the resistor's declared temperature coefficients;
  its mismatch terms are the kit's, so it moves the mean with temperature, not the spread.
- **Views.** The schematic draws the output as one device with `m=4 mult=4` (the kit scales its
  mismatch by 1/sqrt(mult)), the extracted netlist as four devices; the draws of a seed differ
  between the views (other devices, other order), so their sigmas differ by sampling noise: 40
  samples give a sigma to about +/-11 % of itself (1/sqrt(2(n - 1))), 500 samples to about 3 %.
- **First figures, CI form** (commit 88a241f, `make build/sim/sch/tt_kit_mc/results.tsv` and the
  same for pex, one at a time on this shared machine): tt, 27 C, 40 samples: schematic 11.29 %
  (1.8 V) and 11.31 % (3.6 V), mean 90.45 and 90.54 nA; extracted 9.22 % and 9.23 %, mean 90.32
  and 90.38 nA; no sample in a wrong state. The target fails, as the review's figure said it would.
  CPU time 12.6 s (schematic) and 11.4 s (extracted), about 4 s of each loading the library.
- **`make mc-full`** (commit 88a241f, `make -j2 mc-full`: six runs, one a view and corner, 657 s
  wall and 1048 s CPU in all, about 175 s CPU a run; 500 samples): sigma 7.7 % (extracted, 85 C)
  to 12.0 % (schematic, -20 C) wherever every sample was in the intended state; at tt, -20 C,
  1.8 V 20 of 500 samples on each view had not settled by the end of the 500 us hold (schematic:
  10 of them below 1 nA, the others 1 to 67 nA; extracted: 2 below 1 nA, the others 2.5 to 80 nA),
  which puts the sigma there at 20.8 % (schematic) and 17.0 % (extracted); at ss, -20 C, 1.8 V one
  sample on the schematic; none at ff. Samples 12, 18 and 85 of the schematic (0.42 to 66.8 nA at
  500 us) held 2 ms instead (`tclsh bench/mc.tcl -view sch -corner tt -resmodel kit -temps -20
  -vdds 1.8 -thold 2e-3` with their three seeds) settled at 57.5, 68.6 and 66.8 nA: the start-up is
  slow at the cold, low-supply end under mismatch. The greatest sigma: 20.83 % (schematic, tt,
  -20 C, 1.8 V). The summary: `build/mc-full/summary.tsv`.
## 2026-12-17: loop-gain and rail-step benches (issue 6, item 4)

- **Loop gain by Middlebrook's double injection, at the gate line O split at the gain stage's
  output** (bench/loopgain.tcl, bench/loopgain.control; the procs `loop_break`, `middlebrook`
  and `loop_margins` in bench/bench_lib.tcl). Two AC runs per point at one operating point: a
  1 V series source between the two sides of the break (Tv = -v(x)/v(y)) and a 1 A current into
  the load side (Ti = -ix/iy), combined as T = (Tv Ti - 1)/(Tv + Ti + 2). This is the loop's
  return ratio at the break whatever the impedances on either side: no ratio of them has to be
  large. That matters here: on the gain stage's side the NMOS's output and the Miller capacitor,
  on the other the diode-connected PMOS and about ten PMOS gates. In the test circuit of
  tests/test_loopgain.tcl (impedance ratio 1), either injection alone reads about 1000 where the
  loop gain is 500.
- **Where to break, and why the result is the loop's margin.** The loop runs from O through the
  PMOS legs to A and B, through the OTA to E, and back to O by two parallel paths: the gain-stage
  NMOS (gate E, drain O, inverting) and the Miller capacitor from E to O (non-inverting, and
  dominant at high frequency). The NMOS and the capacitor also form a local loop of their own
  (E, NMOS, O, capacitor, back to E). No split of a single node cuts all three loops: each way of
  splitting the connections at E or at O leaves one of them whole. The bench therefore cuts both
  global paths. It splits O between the gain stage's output (the NMOS's drain and every
  capacitor between E and O: the MiM capacitor and, in the extracted netlist, the 36.9 fF
  parasitic between the two nets) and the rest of the gate line (the PMOS gates, the diode and
  the start-up's sense device MS2). The local Miller loop stays closed inside T, as in any
  Miller-compensated amplifier. On its own it is a two-node stage, one transconductance with a
  capacitor across it, whose characteristic polynomial has only positive coefficients. So it is
  stable, and the Nyquist criterion on T decides the block's stability. The start-up path
  (O, MS2, X, MS1, E) passes through the break as well.
  Breaking at the NMOS's drain alone, with the capacitor left across the break, measures another
  function. At tt, kit, 27 C, 1.8 V (schematic) it gave a unity-gain frequency of 79 kHz and a
  phase margin of 85 deg, and its phase never reached -180 deg: it flattened at -179.3 deg and
  -33 dB up to 1 GHz, the capacitor's path around the break, so it has no gain margin.
  Breaking at the NMOS's gate alone gave the same function. Both figures come from a working
  copy of bench/bench_lib.tcl with the capacitor rule removed, run with `tclsh
  bench/loopgain.tcl -view sch -corner tt -resmodel kit -temps 27 -vdds 1.8 ...` before commit
  8e9e0ab; that copy is not kept. The same loop cut on the other side of the gain stage (split
  E: the NMOS's gate and the capacitors' E plates moved, `-break E`) gives the bench's loop gain
  to the digits printed: PM 62.110 deg, GM 8.871 dB, fu 23.12 kHz, 40.603 dB at DC. This holds
  when the loop is computed by the test's own closed form of the two runs, 1 + T = 1/(a + b + 2),
  with a = v(x) in the voltage run and b the current from x to y in the current run. tests/test_loopgain.tcl keeps that comparison as the independent check. A loop gain off
  by a factor of 2 would move PM by 32 deg and GM by 6.0 dB there, and a sign error is refused.
- **The gain stage is found by connection** (docs/conventions.md, Names): the kit nfet with gate
  E and a diffusion terminal on O, exactly once. In the extracted netlist, Magic names that
  terminal the source. None or two fail the bench. A redesign that splits that NMOS into
  parallel instances would fail the extracted view until the rule takes them together.
- **Operating point.** ngspice's own DC solution, from the DC bench's nodesets, at each
  temperature and supply end. The bench then holds its master current to the DC bench's settled
  value (a staircase transient) within 1 %, or the run fails. A zero-current or intermediate
  state is never measured. It is not a transient start: an AC analysis linearises around a DC
  solution it solves itself, and ngspice's control language cannot turn the end of a transient
  into nodesets within the same run. In the run below the 72 points sat -0.001 % to +0.018 %
  from the DC bench.
- **Margins decided explicitly** (`bench::loop_margins`). The sweep runs from 0.01 Hz to 1 GHz at
  20 points a decade, and crossings are interpolated in log frequency. T must lie within 5 deg
  of 0 at 0.01 Hz (negative feedback at DC), or the run fails. PM is the least over every
  unity-gain crossing; no crossing fails the run. GM is the least of -|T| over every crossing of
  the phase through an odd multiple of 180 deg, so a crossing below fu gives a negative margin.
  When the phase never reaches -180 deg in the sweep, GM is written `inf` only if |T| at 1 GHz
  is at most -40 dB (30 dB past the target); otherwise the run fails as undecided. The check
  judges `inf` above the limit and names it in the note. Today's circuit crosses -180 deg at
  every point, so no `inf` appears. The DC loop gain is |T| at 0.01 Hz.
- **Rail-step bench** (bench/railstep.tcl, bench/railstep.control, on the ramp bench's
  stimulus). The supply ramps from 0 to 3.3 V in 1 us, so the block starts physically, and is
  held there to 600 us. Then come steps of +10, -10, +100 and -100 mV, each from 3.3 V with 1 us
  edges, held 200 us, back to 3.3 V in 1 us and held 200 us. Before every step the output must
  be within 1 % of the DC bench's value at 3.3 V (settled and in the running state), or the run
  fails. The bench measures two things per step. The deviation is the larger in magnitude of the
  highest and lowest output current over the step's hold, relative to the value at the start of
  its edge, in %, signed. The recovery is the time from the start of the edge to the output's
  last return into +/-1 % of the DC bench's current at the step's supply; `inf` if it is not
  back by the end of the hold. The 1 % band is a third of the specification's 3 % mismatch row,
  so what is left of a step is below the error the consumers already tolerate between outputs.
  The stand-in DUT of tests/test_railstep.tcl checks the bench against closed forms: the sign,
  a step down that moves nothing while its return edge does (swapped edges), the recovery, and
  a recovery past the hold.
- **Design targets of item 4** (spec/targets.tsv). `phase_margin` >= 45 deg and `gain_margin`
  >= 10 dB, the issue's limits. `railstep_deviation` <= 5 % and `railstep_recovery` <= 25 us,
  the greatest over every step, corner, temperature, resistor model and view.
  Why these two, from the client's use. The reader talks to the tag by switching its carrier
  off and on: the dissertation "Contributions to the Design of the Energy Recovery and
  Stabilization System for Long Range Passive Wireless Sensors", section 4.3.1, gives Tari
  6.25 to 25 us and pulses of at most 0.525 Tari, so absences of RF power of up to 13.125 us.
  During each absence the storage capacitor alone carries the tag. With that work's own
  figures, a tag current of about 25 uA (90 kOhm at 2.25 V, section 4.5.1) on its 1.2 nF supply
  capacitor (Table 4.6), one absence drops the rail by about 25 uA x 13.125 us / 1.2 nF = 270
  mV, and the rail recovers when the carrier returns. The bias currents therefore see
  rail steps of tens to a few hundred mV with edges of a microsecond, at the symbol rate.
  Deviation: the consumers (the regulators' error amplifiers, the power-up voltage sensor and the
  over-voltage limiter of the statement of work's supply chain, whose thresholds and speed
  depend on these currents) are designed for the specification's window of +/-35 % around 100 nA. The static spread
  already takes part of it: about +/-6 to 8 % over temperature, process and supply with both
  resistor models (issue 6's review), and 9 % for three sigma of the 3 % mismatch row. That
  leaves about 18 %. A 270 mV droop is 2.7 times the 100 mV step. If the deviation grows in
  proportion, 5 % at 100 mV puts the longest absence at about 13.5 %, inside what is left, while
  10 % would put it at 27 %, outside. Recovery: the longest Tari is 25 us, and at the reader's
  lowest data rate (20 kbit/s, the dissertation's Table 4.3, the case it calls most restrictive
  for the supply) its pulses come every 25 to 50 us. Recovering within 25 us brings the bias
  back before the next pulse in that case. At shorter Tari the pulses come faster than any
  nanopower loop recovers, and the deviation target is the one that holds the current.
  These targets are set by what the consumers need, not by today's circuit, which misses them
  by far (below). They are not in spec/met.txt.
- **Figures of today's circuit**: `make -j2 loopgain railstep` on commit 8e9e0ab (run folders
  removed first), then `make -j2 report`. The figures below are least or greatest over tt/ff/ss,
  -20/27/85 C and both resistor models.
  - Loop gain, schematic: PM 61.58 to 62.81 deg and GM 8.72 to 9.05 dB, both least at ss, tc,
    -20 C, 3.6 V. Unity-gain frequency 20.8 to 26.5 kHz; DC loop gain 37.6 to 42.7 dB.
  - Loop gain, extracted: PM 57.85 to 59.17 deg and GM 8.13 to 8.43 dB, both least at ss, tc,
    -20 C, 3.6 V. Unity-gain frequency 19.2 to 24.5 kHz; DC loop gain 37.6 to 42.7 dB.
  - `phase_margin` is met on both views. `gain_margin` fails on both (8.13 dB extracted against
    10 dB), which confirms the review's "about 9 dB".
  - Rail steps, tt, 27 C (schematic / extracted): +100 mV +179.5 / +159.4 %, -100 mV -59.5 /
    -58.4 %, +10 mV +9.95 / +9.50 %, -10 mV -8.99 / -8.64 %. Recovery of the 100 mV steps 33.2
    to 34.2 us, of the 10 mV steps 10.1 to 13.3 us.
  - Rail steps, worst over the grid (ff, tc, -20 C): deviation +247.5 % schematic and +213.8 %
    extracted on the +100 mV step; recovery 60.7 us schematic and 51.4 us extracted.
  - Both rail-step targets fail.
  - CPU time, on this shared machine at a load average of 13 to 15 on 8 cores: the 12
    loop-gain runs took 97.5 s of user CPU (60 s wall at make -j2) and the 12 rail-step runs
    159.8 s (109 s wall). tests/test_loopgain.tcl runs in about 18 s and tests/test_railstep.tcl
    in about 30 s.
## 2026-12-17: the re-arm bench (slow supply ramps and brown-outs) and the design target rearm_time

- **Cases** (spec/rearm.tsv, read by the bench and by the check alike): slow supply ramps from 0 V
  to 3.3 V in 10 ms and in 100 ms; brown-outs in which the rail, brought from 0 V to 3.3 V by a 1
  us ramp and held there 2 ms, falls in 1 us to 1.2, 0.8 or 0.3 V, stays there 20 us or 2 ms, and
  returns in 1 us to 3.3 V. Every case runs on 1 ms past the end of the ramp or of the return edge
  (the time to re-arm is measured from there; the target's limit is 200 us). Corners tt/ff/ss, -20
  and 27 C, both resistor models, schematic and extracted netlist. Each case is its own transient
  from 0 V, so that no state carries from one case to the next; all cases and both temperatures
  share one ngspice run per view, corner and resistor model (12 runs).
- **Final supply 3.3 V**: the supply of the quiescent row, the rail the brown-outs start from and
  return to, and a supply at which the DC bench reads its reference current. A slow ramp passes
  through every lower supply, the 1.8 V bottom of the range included, at 33 or 330 V/s, so the
  block goes through them close to its DC state; slow ramps ending at 1.8 or 3.6 V were not run
  (the 1 us and 1 ms ramp benches end at all three).
- **2 ms at 3.3 V before the dip**: the start-up capacitor's node X read 3.300 V already 1 ms
  after the 1 us ramp (sch and pex, tt and ss, kit, -20 and 27 C; the bench of commit ab88757 with
  v(x1.x) saved and read with meas), so the block is settled, start-up included, when the rail
  falls. A redesigned start-up with a slower capacitor needs a longer lead (bench option -lead).
- **Load: a diode-connected nfet_g5v0d10v5 (W 4 L 4) to ground**, through the 0 V ammeter VOUT
  (xschem/tb_nabra_ptat_brownout.sch). It only sinks current out of IOUT and stores no energy
  beyond its node capacitance, so when the rail falls below the output it cannot push current back
  into the block. A 0.9 V voltage source, as in the DC and ramp benches, could: with the rail at
  0.3 V the output PMOS drain's junction to its n-well (on VDD) is forward-biased, and an ideal
  source would feed the block through it and hold its nodes up (reasoned, not simulated). It is
  also what the master output drives in use, the input of a current mirror. Its voltage is 0.72 to
  0.88 V at 65 to 135 nA (tt/ff/ss, -20 and 27 C; ngspice op of the device alone), inside the
  compliance window, where the output moves at most 1.0 %, so the DC bench's current at 0.9 V
  stays the reference: the final currents of the slow ramps equal it to 0.03 % (tt, kit, 27 C:
  90.9506 nA against 90.9293 nA).
- **Time to re-arm** (bench/brownout.control): from the end of the return edge (or of the slow
  ramp) to the last exit from the band of +/-10 % around the DC bench's master current at the same
  view, corner, resistor model, temperature and 3.3 V; 'inf' when the run ends outside the band,
  'nan' when unmeasured. The band is around the DC current and not around the run's own final
  value, so a block stuck at zero or at an intermediate current is never its own reference. State
  check in the check (check::rearm_lines): the final current and, for a brown-out, the current
  just before the dip must be within the same band of the DC current; a brown-out of a block that
  was not running proves nothing, and a settled 50 % state fails even where its time is finite.
  The check takes the greatest time over every case; a missing case, corner, temperature, quantity
  or DC current fails, and a view or resistor model without re-arm data is NOT BUILT.
- **Steps**: ngspice keeps one step limit per transient, so the run's limit is 50 us and three 0 V
  pulse sources (each tied only to its own resistor) put a breakpoint every 0.5 us from 5 us
  before each edge to 20 us after it, and over 220 us after the return (200 us and 10 % margin).
  Steps there are at most 0.5 us: ngspice cuts the step to a tenth after each breakpoint, and the
  longest step found in a window was 0.267 us (every run of `make brownout`; 0.133 us at half the
  spacing). The bench fails a case (nan) if a step in the window after the return is longer than
  0.5 us, and if the supply read back at three points of the case is off by more than 1 mV. That
  read-back is there because ngspice 45 drops an `alter` of a long PWL without a word: in a test
  deck (a 1 kohm/1 nF RC driven by a PWL source, `alter @V1[pwl] = [ ... ]`, then `tran`) 480
  points took and 500 did not, and the run went on with the netlist's waveform; the fine grid is
  therefore not written into the supply's PWL.
- **Step check** (`make -j2 brownout-halfstep` on commit ab88757: every run again at 0.25 us and
  25 us, compared by bench/brownout_steps.tcl): no verdict changed among the 192 figures (every
  'inf' stayed 'inf', every finite figure stayed finite, none crossed the 200 us limit). Within
  the fine window the greatest change was 6.1 us (pex, ss, tc, 0.8 V for 20 us at 27 C: 40.0 to
  33.8 us; on the schematic at most 5.5 us, sch tt tc 1.2 V for 2 ms at -20 C: 16.0 to 21.4 us), 3
  % of the 200 us limit: the output comes back with a ringing tail close to the band edge, and the
  last crossing moves with it. Recoveries later than the window move more (pex ss tc 1.2 V for 2
  ms at -20 C: 541.5 to 520.0 us, in the 50 us steps after the window); they are far past the
  limit either way. A run limit of 20 us instead of 50 us moved no figure by more than 0.03 us at
  tt, kit, -20 and 27 C, on the schematic, nor did 10 us instead of 20 us with 0.25 us windows
  (development runs of the bench, not kept).
- **CPU time of the CI form** (`/usr/bin/time` around each of the 12 bench commands of `make
  brownout`, two at a time, on commit ab88757, on this shared 8-core machine): schematic 15.0 to
  19.9 s a run, extracted netlist 25.6 to 28.7 s, 272.9 s in all; about 140 s of wall time at make
  -j2. The fine windows are about three quarters of it (some 2000 of the 2500 time points of a
  brown-out case). A breakpoint every 0.9 us instead of every 0.5 us would cut about 40 % (the
  longest step was 0.53 times the breakpoint spacing in the runs measured, at 0.5 and 1 us), but
  would leave the step guard 4 % of margin; not done.
- **Results on the spine's start-up** (`make -j2 all` on the tree of commit ab88757): the slow
  ramps pass everywhere (0: inside the band from the end of the ramp on). A dip to 1.2 V for 20 us
  leaves the block in the zero-current state at every corner, resistor model, temperature and view
  (final current 0.09 to 0.14 % of the DC current at tt, -20 C), as does a dip to 0.8 V for 20 us
  at -20 C; at 27 C that dip recovers in 17.3 to 20.3 us (sch) and 28.0 to 40.0 us (pex). A dip to
  1.2 V for 2 ms recovers at 27 C (11.9 to 19.5 us sch, 27.6 to 43.0 us pex) and at -20 C in 16.0
  to 23.9 us on the schematic but in 92.5 (ff) to 541.5 us (ss, tc) on the extracted netlist, past
  the limit at tt and ss. Dips to 0.8 V for 2 ms recover in 15.8 to 44.8 us, dips to 0.3 V in 17
  to 28 us, everywhere. rearm_time is FAIL on both views (inf); it is not in spec/met.txt.
- **Junction geometry of the schematic view**: the schematic view is simulated from the benches'
  xschem netlists, which carry every MOS's ad, as, pd and ps (the kit symbols' expressions: an
  area of W x 0.29 um2 and a perimeter of 2 (W + 0.29) um per side); only the LVS netlist
  (`lvs_netlist`) leaves them out, and it is not simulated. The geometry decides the brown-out:
  with ad/as/pd/ps removed from every MOS of the block in the bench netlist (sed on
  build/xschem/tb_nabra_ptat_brownout.spice, the bench of commit ab88757 with the ramp of 10 ms
  and the 20 us dips, tt, kit), every 20 us dip recovers in 16.0 to 21.2 us, where the netlist as
  netlisted stays at zero after 1.2 V (-20 and 27 C) and 0.8 V (-20 C). Removing them from MS2
  alone (drain on X, source and body on VDD) gives the same recoveries (16.1 to 21.2 us); removing
  them from any one of the other 16 MOS leaves the block at zero after 1.2 V at 27 C (a
  development run of the same bench before that commit, one run per device, 1.2 V for 20 us only).
  So a schematic without junction geometry passes a brown-out the layout fails: the schematic must
  keep the symbols' ad/as/pd/ps on every MOS (tests/test_brownout.tcl holds every MOS of the block
  in the re-arm bench netlist to ad, as, pd and ps above 0). Nothing in xschem/nabra_ptat.sch
  needs to change for it today.
- **Not run**: 85 C, supplies other than 3.3 V for the brown-outs and the slow ramps, repeated
  dips, dips from 1.8 V, the resistor corners. The check judges -20 and 27 C only (the
  temperatures of spec/rearm.tsv).
## 2026-12-17: the temperature sweep bench, and the master current judged over it (issue 6, item 2)

- **What runs.** `bench/tsweep.tcl` with `bench/tsweep.control` (`mk/tsweep.mk`): one ngspice run
  per view, corner and resistor model, every temperature batched in it: the 22 temperatures of
  `temperature_sweep` (-20 to 85 C in 5 C steps; 27 C is not one of them, the DC bench keeps it),
  and -40 and 125 C; the kit's resistor corners hh and ll (library sections with tt MOS) run the
  same temperatures. The master current into the load held at 0.9 V is read at every supply
  step of 1.8 to 3.6 V: 0.3 V steps in the flow (CI form, 7 supplies including 2.4 and 3.3 V),
  50 mV in `make tsweep-full` (the long form, in `build/tsweep-full/`, with the check run on it).
  The CI form judges every temperature at both supply ends and five supplies between; the DC
  bench still judges every 50 mV step at -20, 27 and 85 C.
- **Method: a 'dc' sweep of the supply at each temperature, every point validated, the settled
  staircase where one is not physical.** A point is physical when every plain-named node of the
  DUT (the schematic's nets; an extracted sub-node such as `XQ1/Emitter.n1` sits within ohms of
  its net) is within 0.1 V of the rails, |V(A) - V(B)| is at most 5 mV (0.37 mV at ss, 45 C,
  2.4 V, `tc`, in the test's own deck) and the master current is within 10 nA..1 uA (the
  zero-current and non-physical solutions read about 0.02 nA; the band is wide enough that a
  value outside the row's 65..135 nA is still written and judged, not hidden as nan). If any
  point fails, the whole temperature is solved again by the DC bench's staircase (each step held
  0.5 ms), validated step by step; a step still not physical is written nan, which fails the
  check. The long form on commit 3c1e0df (`make -j2 tsweep-full`) caught 27 points in 7 of its 20
  runs, every one solved again physically (no nan): currents of 0.0146 to 0.0207 nA with 8 limits
  broken (the non-physical solution of the DC bench's header: sch `tt tc` 5 C, 2.5 to 3.05 V,
  12 points; pex `ll kit` -40 C, 2.75 to 3 V; pex `ff tc` -20 C, 3.45 to 3.55 V; single points
  elsewhere) and 117.7 uA and 121.2 uA with 7 and 6 broken (sch `ff tc` 0 C, 3.6 V; sch `hh kit`
  -20 C, 3.6 V). The CI form of the same commit (`make -j2 all`) caught 2 (sch `tt tc` 10 C,
  3.3 V; sch `ff tc` 0 C, 3.6 V). Planted in a copy of the bench (tests/test_tsweep.tcl), a point
  lost at 2.4 V is caught and solved again within 0.05 % of the bench without the fault, and a
  point no method solves is written nan and fails the check.
- **A fresh circuit before each analysis (`reset`).** Without it, the operating point of the next
  temperature started from the state the staircase left and landed on a solution no node limit
  shows: on the working tree before that change (CI form, sch `tt tc`), after the staircase at
  10 C every later temperature read 211.7 to 225.0 nA at 1.8 V instead of 85.2 to 125.2 nA, the
  pnp at node C carrying 56 nA at a VBE of 0.487 V at 1.8 V and 21 nA at 0.553 V at 3.6 V in the
  same sweep (`make model-compare` on it failed 16 of its 46 checks); in a 50 mV run of the same
  tree, after the staircase at 5 C, 10 to 85 C read 7.6 to 16.7 % high (96.57 nA at 10 C, 134.68
  nA at 85 C), within the row, which the check would have passed. With `reset`, 15 C and 85 C read 85.2281 and 125.167 nA,
  as a single `dc TEMP -40 125 5` sweep at 1.8 V on a fresh circuit gives (8.522808e-08 and
  1.251671e-07 A). bench/dc.control and bench/ramp.control also run several temperatures in one
  run with no reset between their analyses; they are not changed here.
- **Why not a nested sweep.** `dc VDD 1.8 3.6 0.05 TEMP -40 125 5` on sch `tt tc` took 76 s for its
  1258 points in a development run (not kept), against 50 to 56 s for the 24 per-temperature
  sweeps with their validation; a `dc TEMP` sweep alone is fast (34 points in under 1 s) but holds
  one supply.
- **Cold temperatures cost most.** Below 0 C every point of a supply sweep needed gmin stepping:
  at sch `tt tc`, -20 C, a 37-point sweep took 44544 Newton iterations (about 5 s, against 0.1 s
  for a sweep above 0 C); with the start-up devices MS1 and MS2 deleted from a copy of the deck it
  took 2783, with MS1 alone deleted 7768 (development runs, not kept): MS2 sits at VDS = 0 (X at
  the rail) and MS1 at VGS = 0. A redesigned start-up changes this cost.
- **CPU per run** (one thread, shared 8-core machine, from the runner's own figure: the run's
  child CPU time): CI form 12.4 to 19.6 s, 311 s for the 20 runs (`make -j2 all` on commit
  3c1e0df; about 6.5 s of each run is ngspice loading the kit's library); long form 41.9 to 69.7
  s, 1142 s for the 20 runs, 10 min 20 s wall with `make -j2 tsweep-full`. The 8 runs of the
  resistor corners are 132 s of the CI form's 311 s; `TSWEEP_VSTEP` sets the CI step.
- **The check** judges `master_current` and `stretch_spread` over the DC bench and the sweep: a
  part per bench and resistor model, each with its own coverage (the sweep: every corner at every
  one of its temperatures with both supply ends; a missing temperature fails). What is printed and
  never judged has its own file, `build/sim/<view>/reported.tsv` (the results file admits only
  tt, ff and ss, and a value there within the conditions is judged); the check requires it
  complete and measured and prints it under "Reported, not judged", after a table of the master
  current per corner and resistor model with its spread in % of the tt, 27 C, 1.8 V value.
- **Figures** (`make -j2 all` on commit 3c1e0df, CI form; the long form gave the same to the
  printed digits except sch `tt kit` least 77.041 nA, see below): master current 77.015 to 108.05
  nA with the kit's resistor as shipped (-15.2 to +18.9 % of 90.853 nA) and 69.03 to 125.34 nA with
  its coefficients restored (-24.4 to +37.3 % of 91.301 nA), on both views; the three corners
  differ by under 0.1 %. Reported, not judged (`tc`): 60.8 nA at -40 C, 153.3 nA at 125 C;
  hh 59.87 to 110.24 nA and ll 81.49 to 145.68 nA over -20..85 C (`kit`: 67.19 to 94.05 and 90.38
  to 126.88 nA). The Tcl model (`make model-compare`, now on the sweep's 22 temperatures at tt,
  1.8 V): ngspice reads 0.61 to 0.92 % below the model at every temperature for both resistor
  models, and its 85 C / -20 C ratio within 0.31 % of the model's.
- **Points of a 'dc' sweep converged by gmin stepping can sit up to 0.1 % off their neighbours**
  (long form, sch `tt kit`, -20 C: 77.041 nA at 2.35 V and 77.155 nA at 2.45 V between 77.077 and
  77.085 nA); they are physical and judged as they are. No simulator tolerance was changed.
## 2026-12-17: the CTAT-to-PTAT ratio of the Banba core (sizing)

Figures from `make sizing` (sizing/size.tcl) on commit da2c6b2, unless a line names another run.
- **The ratio is chosen by the worse resistor model.** Both CTAT resistors (A to VSS, B to VSS)
  are nc segments of the PTAT resistor's segment (6 segments from B to C), so one integer sets the
  ratio. For each nc from 12 to 48 the script re-centres the segment length and takes the spread
  of the master current, (max - min) / I(27 C), over -20..85 C in 5 C steps and the corners tt,
  ff and ss, for each resistor model. More CTAT current tilts the `kit` model (resistor constant
  in temperature) down with temperature, less tilts the `tc` model (the kit's declared tc1 =
  -2.47e-3/K restored) up, so the worse of the two is least where they meet:

  | nc | CTAT:PTAT at 27 C | spread `kit` | spread `tc` |
  |---|---|---|---|
  | 24 | 2.145 | 16.07 % | 10.70 % |
  | 26 | 1.987 | 14.73 % | 12.06 % |
  | 27 | 1.917 | 14.09 % | 12.72 % |
  | **28** | **1.851** | **13.47 %** | **13.35 %** |
  | 29 | 1.790 | 12.86 % | 13.97 % |
  | 30 | 1.733 | 12.27 % | 14.56 % |
  | 34 | 1.537 | 10.06 % | 16.81 % |

  nc = 28 (the schematic's), CTAT:PTAT = 1.851 at 27 C (I_ctat = V(A)/R_CA against I_ptat, the
  current of Q2 and the PTAT resistor). With the rounded segment length the Tcl model gives
  92.16..107.64 nA over both models, tt/ff/ss and -20..85 C, inside the specification's master
  current row and its stretch row (it leaves out mismatch, the supply and the mirrors' VDS).
  With this resistor, whose temperature coefficient the kit declares and ngspice drops, about
  13.4 % is the least spread that the ratio can give under both models at once.
- **Segment length**: 86.911 um puts the geometric mean of the two models at 100 nA at tt, 27 C
  (they differ by about 0.5 % at 27 C), rounded to 86.9 um (kit 99.76 nA, tc 100.27 nA in the
  model). The schematic has 87.2 um, where `make -j2 sim-sch` on commit 15bfa61 gave 99.32 nA
  (`kit`) and 99.83 nA (`tc`) at tt, 27 C, 1.8 V. The schematic is not changed by the sizing:
  the tests that hold it to build/sizing/sizes.tsv fail until one of the two is changed.
- **The OTA's designed offset is part of the model**: V(B) - V(A) = n kT/q ln(5/4) with the
  loads MC (5 units) and MD (4 units); n = 1.83 is the input pair's slope factor as ngspice gives
  it (operating points of the schematic of commit 15bfa61, tt, 1.8 V, output at 0.9 V: the DC
  bench's build/sim/sch/tt_kit_dc/deck.spice with its .control block replaced by `op` and a print
  at -20, 27 and 85 C gave 9.01, 10.56 and 12.55 mV with the loads at 13.77 and 11.01 nA, n =
  1.85 / 1.83 / 1.82). The same operating points (tests/cases/sizing/core_op_ngspice.tsv, `kit`
  and `tc`) agree with the model within 0.13 mV on V(A), 0.6 % on the pnp currents and 0.11 % on
  the master current; `tclsh sizing/compare.tcl -lseg 87.2` on the results of that
  `make -j2 sim-sch` agreed within 0.13 % on each point and within 0.11 % on the ratio
  I(85 C)/I(-20 C), so the comparison's tolerances are 2 % on each point and on each ratio. The
  DC bench (tt, 1.8 V, -20 / 27 / 85 C, run by tests/test_sizing.tcl on commit da2c6b2) on the
  schematic with the CTAT resistors cut off (tests/faults/ctat_removed.patch) gave 28.7 / 33.9 /
  40.4 nA (`kit`) against the model's 105.5 / 99.8 / 92.2 nA, and with each CTAT resistor at 14
  segments (tests/faults/ctat_doubled.patch) 181.9 / 165.0 / 143.5 nA: both fail the comparison;
  the model given the cut-off circuit (nc = 0) follows it within 0.31 %.
- **Mismatch budget (first-order estimate, not a measurement)**: from the notes' Pelgrom
  figures and the model's sensitivities at tt, 27 C: leg ratio M2/M1 1.58 % (sensitivity -1.49),
  output MO against M1 1.36 %, OTA offset 1.36 mV (7.2 /V: 0.98 %), pnp and resistors under
  0.25 %; together 2.16 % of the master current, M1 counted once in both copies. The Monte Carlo
  bench decides the design target of 3 %.

## 2026-12-17: the master reference (issue 6): Banba core, designed OTA offset, pole on E, re-arming start-up

Figures below are from `make -j7 all` on commit 1d4dc8c (the check's table), unless a line
names another run.

### Circuit
- **Topology.** CTAT current in Banba form: two equal CTAT resistors, from A (emitter of Q1) and
  from B to VSS, 28 res_xhigh_po_0p35 segments each. The PTAT resistor is 6 segments from B to
  C. Every segment is 86.9 um long (`sizing/size.tcl`), so that the next issue can interdigitate
  PTAT and CTAT segments.
- **Leg current.** The leg current is (dVBE + Vos)/R_ptat + V(A)/R_ctat. The legs run 2 units,
  the output 4, so IOUT is twice a leg.
- **Ratio.** CTAT to PTAT is 1.85 at 27 C, the count at which the two resistor models' spreads
  over -20..85 C are equal: 13.47 % (kit) and 13.35 % (tc) in `size.tcl`'s model. A ngspice
  sweep of the count gave 13.2 / 13.5 % at 28, 15.6 / 11.0 % at 24 and 10.0 / 16.8 % at 34 (tt,
  1.8 V; scratch decks outside the project).
- **Why a designed OTA offset.** With the pnps off, V(A) = V(B) for any leg current, because the
  CTAT resistors are equal. An OTA without offset then leaves a continuum of low-current states.
  - In scratch runs the core decayed to about 0.5 nA after the start-up kick.
  - The NMOS loads are 5:4 (diode to output), so E is pushed up wherever V(A) = V(B). B sits
    about 9-13 mV above A at balance.
  - The offset is PTAT (n VT ln 1.25), so it only adds to the PTAT voltage, and the sizing model
    carries it.
- **Why the dominant pole is on E.** The spine's Miller capacitor from E to O tied the gate line
  O to the ground-referenced node E, so O followed only part of a rail edge: +178 % on a 100 mV
  step.
  - The dominant pole is now on E: seven 30x30 um MiM, about 12.6 pF, to VSS.
  - O has no capacitor to ground. Its capacitance is the PMOS gates' own, to VDD, so O follows
    the rail.
  - The diode leg MD has 2 units, so that the pole on O stays above the unity-gain frequency.
- **Start-up.** The spine's injector MS1 charges E through the 12.6 pF. MS2 (W 2, L 20) charges
  CX (20x20) once the core runs.
  - In a dip, CX follows the rail down through the junction of MS2's drain in the VDD n-well, so
    the kick comes again on the rail's return.
  - With no intermediate state, the core cannot fall back after the kick.
- **Matching.**
  - The mirror units are W10/L20 with a W4/L1 cascode; a W10 cascode read worse in Monte Carlo.
    m = mult on every MOS, so the schematic's mismatch scales like the layout's separate
    devices.
  - The OTA pair is W60/L3, the loads W6/L20.
  - Scratch Monte Carlo (80 samples, tt_mm): 2.19 % at 27 C and 2.62 % at -20 C.

### Figures (check table, commit 1d4dc8c; schematic / extracted)
- Master current 92.05..107.61 nA over tt/ff/ss, -20..85 C in 5 C steps and 1.8-3.6 V, both
  resistor models; the stretch spread row (90..110 nA) passes.
  - kit: 92.05..105.6 nA (-7.6..+6.0 % of 99.67 nA at tt/27 C);
  - tc: 94.27..107.61 nA (-5.9..+7.4 % of 100.18 nA).
- Line sensitivity 0.047 %/V; quiescent current 188.2 nA; compliance 0.895 %; start-up current
  1.55e-6 nA.
- Settling 126.5 / 136.4 us (ss, -20 C, 1.8 V, 1 us ramp).
- Phase margin 56.8 / 53.1 deg and gain margin 15.4 / 12.5 dB, both worst at ss, -20 C, 3.6 V.
- Rail step: deviation 3.08 / 5.12 %, recovery 4.5 / 7.4 us.
  - The extracted netlist's 5.12 % (tc, ss, -20 C, +100 mV) misses the project's 5 % target. It
    stays on the unmet list.
  - Adding 0.2 or 0.45 pF from O to VDD moved the schematic's figure only from 3.08 to 2.96 and
    2.83 % (scratch runs) and cost about 1.4 deg of phase margin, so it was not kept.
- Master current's mismatch 1.45 / 2.19 % (40 samples, tt, 27 C); re-arm within 43.4 / 46.3 us in
  every brown-out case.

### Benches
- **Power-up transients start with `uic`.** An operating point at 0 V landed on a non-physical
  solution of the kit resistor (tt, tc, 25 C: -17 uA). Under `uic`, ngspice starts a node that
  has a nodeset at the nodeset's value, so `bench::run_deck` adds an `.ic` at 0 V for every such
  node.
- **The DC bench starts the block on a 1 us ramp from 0 V**, no longer from an operating point.
  The extracted netlist's operating point at tt/kit/-20 C/1.8 V had been in the zero state.
- **The temperature sweep solves every temperature by the settled staircase.** The 'dc' sweep
  landed on the intermediate state (27-31 nA at -20 C, tc) inside every validation limit.
- **Temperature sweep and Monte Carlo rerun a non-physical run once.** A temperature or sample
  with a non-physical point is run once more at a 1 us step limit. A transient can reach the kit
  resistor's non-physical solution: hh, kit, 20 C on the extracted netlist; 3 of 500 Monte Carlo
  samples at pex/-20 C/1.8 V.
- **The loop-gain operating point takes its nodesets from a settled transient at the same
  point** (alterparam + reset). Without them the AC solution of the new core came out on another
  branch, with the phase at 171 deg at 0.01 Hz.

## 2026-12-17: CI time (issue 6, item 7)

`.ci/run` of commit 1801a98 did not finish within 72 minutes on 2 cores of this machine (it was
stopped in the tests); the landing's CI took 1568 s. The issue asks for under 20 minutes on 2
cores. Where the time went (`make -j2 all` of commit 1801a98 pinned to 2 cores, each recipe timed
by a wrapper shell; ngspice CPU seconds summed per bench): re-arm 1030 s (12 runs), 1 ms ramp 680
s (36), temperature sweep 508 s (20), rail step 335 s (12), DC 300 s (12), 1 us ramp 227 s (36),
Monte Carlo 63 s, loop gain 51 s; 1616 s of wall time. The tests took 582 s one after another
(test_independent 152 s, test_slice 97 s, test_drc_gates 59 s, test_tsweep 54 s, ...).

What changed, and what each change was held against:
- **Tests two at a time** (`tests/run.tcl`: as many at once as the machine has cores, at most 4;
  NABRA_TEST_JOBS sets it; the longest first, from tests/durations.tsv). Each test file has its
  own folder under build/tests/; none writes the flow's files (each ends with that check). The
  same 875 cases passed, in 296 s on 2 cores.
- **The 1 ms ramp's step limit is 2 us** (0.5 us before; the 1 us ramp keeps 0.5 us). Against
  0.5 us on all 18 schematic runs of commit 1801a98: ifinal and iq unchanged (< 0.05 %), tsettle
  within 0.5 % (24.03 -> 24.16 us at ss, kit, -20 C, 1.8 V; the 1 ms ramp's settling is 0 or
  about 24-27 us, the row's worst comes from the 1 us ramp), ipeak within 2 %; a third of the
  time. A 5 us limit moved ipeak by up to 22 % and tsettle by 2-3 %, so it was not taken.
- **Re-arm bench: breakpoints every 1.7 x the step limit** (0.85 us) in the fine windows, not
  every 0.5 us. ngspice starts every interval between breakpoints at a tenth of it, so a 0.5 us
  spacing gave steps of at most 0.27 us and about four points per interval. At 0.9 us spacing
  (sch, tt, kit, 27 C, all 8 cases) the longest step in a window was 0.48 us and every time to
  re-arm moved by at most 0.03 % (42.17 -> 42.17 us, 41.50 -> 41.52 us); 1.0 us spacing gave
  0.53 us steps, which the bench's own step guard rejects (nan). 0.85 us keeps 10 % margin on the
  guard, which stays: a step over 0.5 us in the window after the return fails the case. About a
  third less time (43 -> 28 s for that run).
- **Rail-step bench: fine windows only after each step's edge.** The run had a 0.5 us limit over
  all 2.2 ms. Now its limit is 10 us, with breakpoints every 0.85 us over the first 21 us and
  from 5 us before each step's edge to 60 us after it; a step over 0.5 us in that window, or a
  recovery that ends after it, makes the step's figures nan (unmeasured, a failure). Held against
  a 0.25 us limit over the whole run (pex, ff, kit, the 12 figures of -20/27/85 C): the windowed
  run was within 0.7 % of it in deviation (4.861 against 4.893 % at -20 C, +100 mV) and 1.2 % in
  recovery, closer than the old 0.5 us run (up to 4 % off: 0.510 against 0.531 % at -20 C,
  +10 mV). A 20 us limit outside the windows left 0.05 % of error in the stand-in's flat step
  (tests/test_railstep.tcl, closed form 0) after the exponential tail of the previous step; 10 us
  left none.
- **Temperature sweep: the reported resistor corners hh and ll at the binding temperatures**
  (-20, 27, 85 C) and -40/125 C in CI, not at every 5 C step; `make tsweep-full` still sweeps
  them whole. They are printed and not judged.
- **test_slice** compares the two libraries on a 0.6 V supply staircase (4 points) instead of the
  bench's 50 mV one.
- **The DC bench's compliance staircase in 0.1 V steps** (0.05 V before; the window's ends, 0.4 V
  and the rail less 0.5 V at 1.8 and 3.6 V, are steps of both). On the extracted netlist at ss,
  kit (every output, -20/27/85 C, 1.8 and 3.6 V: 54 figures) 50 were equal to the six digits
  printed and 4 moved by at most 0.04 % of the figure; the run took 30 s instead of 43 s (one
  core, scratch runs of bench/run.tcl on the tree's netlist, commit 5200afa). The compliance
  staircase is about two thirds of the DC bench's time.

`.ci/run` of commit bc0fb67 (the first four changes; clean clone, empty HOME, `taskset -c 0,1`):
1369 s, 878 passed, 1 failed (the rail-step stand-in's 0.05 %, fixed by the 10 us limit above):
make all 1086 s, tests 283 s.

## 2026-12-17: the specification rows of every output (line sensitivity, settling, compliance)

The statement of work's rows for compliance, line sensitivity and settling are held for every
output, not the master output alone: IOUT, ISRC1..4 and ISNK1..4.

- **What the benches measure.** The DC bench reads all nine outputs' currents at every step of
  its supply staircase (dc/imaster for IOUT, dc/isrc1 ... dc/isnk4); the ramp bench gives every
  output its own settling time against that output's own DC current at the ramp's final supply
  (tsettle, tsettle_isrc1 ...); the compliance run gives every output its own figure
  (compliance, compliance_isrc1 ...). A sink's current is read as -i(VSNKk), positive. One
  ngspice run per view, corner and resistor model, as before.
- **The quiescent current excludes exactly the nine delivered outputs.** IOUT and the four
  sources are fed from VDD: their currents are in the supply current and are taken out of it.
  The four sinks draw their current from their loads, and it leaves the block at VSS, so it
  never passes through VDD and nothing is taken out for it. The 40 nA feed of the sinks' NMOS
  diode is drawn from VDD inside the block, so it counts as quiescent current. The check's note
  on every quiescent line says so.
- **The nine outputs are stepped together in one compliance staircase**, not one output at a
  time. Nine staircases would have cost nine times the compliance time in CI. Stepping them
  together measures the same thing because in DC no output shares a node with another. The
  sources' gates (O) are set by the core's loop and the sinks' gates (G) by the feed into the
  NMOS diode; neither passes through an output, and the gates draw no DC current.
- **Stepping together against one output at a time, in scratch runs.** These were not flow
  jobs. The runs used this bench on the netlists of the first build below, at ff, 85 C, 3.6 V,
  `kit`. For each output, a copy of `dc.control` stepped only that output, with the other eight
  held at 0.9 V, and every step was printed.
  - Schematic: the nine figures were equal to the six digits printed. A held output moved by at
    most 0.0003 %.
  - Extracted netlist, from the second step on: each output alone and all nine together agree
    to 0.00054 %, the resolution of the printed current. A held output differs from a run with
    nothing stepped by at most 0.00054 %.
  - Extracted netlist, first step: this step is read 480 us after the 1 us power-up. There,
    with nothing stepped, the outputs read 0.06 to 0.09 % above their settled value: the last
    of the power-up's settling.
  - That tail is in every output's figure, and it was in IOUT's before the tree as well. It
    differs between the two ways of stepping: IOUT 0.5119 % together against 0.5027 % alone;
    sources 0.2076-0.2078 % against 0.1900-0.2041 %; sinks 0.1992-0.1993 % against 0.1992 %.
  - In the worst case of the table it is far below the limit. `tests/test_independent.tcl`
    sweeps the worst output alone with a `dc` sweep, which has no power-up tail, and agrees
    with the table within 0.05 %. The hold time is left as it was, as the issue asked; this is
    named here rather than changed.
- **`tests/test_independent.tcl` follows the worst output.** It measures the output the table
  names: its current at both supply ends, its settling against its own DC current, and its own
  voltage swept with the other eight held at 0.9 V. During that sweep the held outputs moved by
  4.6e-6 % on the schematic and not at all on the extracted netlist (equal to 16 digits).
  - Two holes were closed. First, an `op` of the schematic at ss, kit, -20 C, 1.8 V landed on a
    3.7 pA state with the OTA's inputs inside their window, and the test had taken it as
    physical. The output current is now held to 10 nA..1 uA, so the point goes through the
    transient route.
  - Second, the tolerance of an infinite independent value was infinite, so it accepted any
    figure (a finite table figure "agreed" with inf). Now either value being infinite is
    rejected.
- **Figures, first build** (schematic / extracted). `make -k -j2 all` on commit cadcda9 of
  branch h7b. The build was started from a copy of the issue7 build whose xschem netlists had
  been written from issue7's later schematic, which has the diode leg MD at 4 units (commit
  a093f4a). Make did not rewrite those netlists, so this build simulated that design. Every job
  passed and the check exited 0.
  - Line sensitivity: 0.18668 / 0.18908 %/V, ISNK1, ss, -20 C, `kit`. IOUT alone:
    0.0466 / 0.0472 %/V.
  - Settling: 141.55 us (ISNK1) / 178.3 us (IOUT), ss, -20 C, 1 us ramp to 1.8 V, `tc`.
  - Compliance: 0.89487 / 0.89497 %, IOUT, ss, -20 C, 3.6 V, `kit`. The worst source is
    0.208 %, the worst sink 0.398 %.
  - Quiescent current: 284.37 nA, ff, 85 C, 3.3 V.
- **Second build**, on the branch's own schematic (issue7 at a78100c, MD at 2 units), with
  `build/xschem` removed and the rest rebuilt. It fails where that design fails: the rail-step
  bench (every run: the output at 2 nA before the step), Monte Carlo at tt/kit on both views (a
  no-mismatch current of 7 and 10 nA), and the loop gain at pex/ss/tc (an operating point at
  22 pA).
  - Run on the benches that passed, the check gives settling `inf` after the 1 us ramps to 3.3
    and 3.6 V, and compliance of IOUT up to 11296 %. The power-up lands in a zero-current or
    intermediate state there: the state a093f4a fixed on issue7.
  - Line sensitivity in that build is 0.1995 / 0.2022 %/V.
- **CI time.** Extracted netlist, tt, `kit`, one run each, CPU seconds. The DC bench took
  31.5 s before and 33.4 s after. The 1 us ramp to 1.8 V took 7.6 s before and 9.1 s after.
  The run count is unchanged. `tests/test_check.tcl` grew from 34 s to about 75 s of CPU: its
  planted set has the tree's lines, and it has the one-output cases.

## 2026-12-17: Monte Carlo of the distribution tree, the mismatch rows, and the doubled-width fault

- **What is measured.** The Monte Carlo bench (bench/mc.tcl, bench/mc.control) reads, in each
  sample's transient and at the same time as the master current, the current each of the four
  20 nA sources delivers into its load held at 0.9 V (i(VSRCk)) and each of the four 20 nA sinks
  draws from its load (-i(VSNKk)). No ngspice run is added: the CI runs (40 samples, tt, 27 C,
  1.8 and 3.6 V, both views) measure the master current and the tree together.
- **The figure.** Per temperature and supply, each output's figure is 100 times the root mean
  square over every sample of (I - m) / m, m the mean of the eight outputs of the same sample
  (no sample left out). The reference is each sample's own mean, not a nominal value, so that
  the master current's own spread (1.4 to 2 %, the design target master_mismatch) does not count
  as output-to-output mismatch, while a systematic error of one output (a sink reading 2 % above
  the sources in every sample) counts in full. The row takes the worst output. The 100 nA
  output's deviation from 5 m is printed the same way, reported and not judged. The runner
  computes the figures from the per-sample lines it writes; the check recomputes them from the
  same lines and fails on a difference above 1e-4 relative (the figure over the mean of every
  sample together differed by far more in every case tried, and a factor of 2 by far more still).
- **State.** A sample the bench's state check puts in a wrong state (state 0) fails the mismatch
  rows too: its eight outputs scale with the master current, so their spread around their own
  mean looks normal while none of them is at 20 nA (the extracted netlist at 3.6 V, scratch run
  with a 10 ms hold: samples 11 and 13 at 7 nA, the outputs' figures unchanged at 1.05 %).
- **CI form only.** The check judges tt, 27 C at both supply ends (the grid of master_mismatch);
  the other corners and temperatures are make mc-full's, whose summary judges them.
- **Independent estimate.** From the device notes (section "Mismatch (tt_mm, 1:1 mirror at
  20 nA, 27 C)") and the netlist's sizes: one W15/L40 pfet mirror device 0.91 %, one W8/L40 nfet
  0.85 %, the 40 nA feed (m = 2) 0.64 % and the NMOS diode (m = 2) 0.60 %, the last two common to
  the four sinks; against the mean of the eight a source should read about 0.95 % and a sink about
  0.91 %. tests/test_mc.tcl holds every CI figure within a factor of 2 of that.
- **Figures** (`make -j7 all` on branch issue7 at commit 5200afa, the CI form: 40 samples, tt,
  27 C, kit, the CI seeds). Schematic, 1.8 V: sources 0.885 / 0.881 / 0.932 / 0.843 %, sinks
  0.802 / 0.887 / 0.846 / 0.999 %; 3.6 V within 0.001 % of these; worst 0.999 % (sink 4); the
  100 nA output 0.84 / 0.97 % from 5 m. Extracted, 1.8 V: sources 0.845 / 0.932 / 0.860 /
  0.726 %, sinks 0.940 / 1.012 / 0.667 / 0.723 %; worst 1.013 % (sink 2, 3.6 V); the 100 nA
  output 0.99 / 1.14 %. The binding 3 % holds with a margin of about 3; the stretch 1 % passes
  on the schematic and is missed on the extracted netlist by its sink 2 (on the unmet list).
- **Scratch runs before the diode leg had 4 units.** On the tree's first commit (a78100c, MD at
  2 units) the block powered up by the bench's 1 us ramp to 3.6 V was not in its running state
  at the end of the 500 us hold (6.9 nA schematic, 10.5 nA extracted, against 99.7 nA), and
  bench/mc.tcl refused the run, as it must. Commit a093f4a (MD at 4 units, the entry "the
  distribution tree" below) removed it.
- **make mc-full** (`make -j6 mc-full` on branch issue7 at commit db62e0c, whose circuit and
  benches are main's; 500 samples, tt/ff/ss, -20/27/85 C, 1.8 and 3.6 V, both views, kit;
  bench/mc_summary.tcl): mismatch_20n 1.086 % on the schematic (source 3, ff, -20 C, 3.6 V) and
  1.108 % on the extracted netlist (sink 2, ff, -20 C, 3.6 V), PASS; at 27 C 0.93-0.96 %, at
  85 C 0.82-0.83 %, at -20 C 1.08-1.11 % (the worst output's figure per group). The stretch 1 %
  is missed at -20 C on both views (42 and 36 of 144 output figures above it). The 100 nA
  output's deviation from 5 m: 0.94-2.07 % (greatest at -20 C, 3.6 V). master_mismatch 2.28 %
  (sch, ff, -20 C, 3.6 V) and 2.37 % (pex, ff, -20 C, 1.8 V). No sample ended in a wrong state;
  12 of the 18000 sample runs were run again at the 1 us step limit (sch ff 6, sch tt 3, sch ss
  2, pex tt 1), each then in its state.
- **The fault "one mirror output device doubled in width"** (tests/faults/mirror_width_doubled.patch):
  the mirror device of source 2, its series pair MP2A and MP2B, at W 30 instead of 15 (the
  cascode kept). tests/test_faults.tcl runs the Monte Carlo bench on the patched copy at tt,
  27 C, 1.8 V with 2 samples, the fewest the bench takes: a doubled output reads about
  2 / (9/8) - 1 = +78 % from the mean of the eight in every sample, far above any random part,
  so more samples would change nothing. Scratch run of the test: source 2 delivers 1.997 times
  source 1, its figure 77.4 %, the other seven 10.2 to 11.4 %, mismatch_20n FAIL at 77.4 %; the
  real design's first 2 samples read at most 1.35 %.

## 2026-12-17: the distribution tree (issue 7): topology, sizes, the diode leg at 4 units

Figures are from `make -j7 all` on branch issue7 at commit 5200afa (the check's table), unless a
line names another run.

- **Topology.** The tree hangs on the core's gate line O: the four 20 nA sources directly, the
  four 20 nA sinks through a 40 nA feed MF (2 units) into an NMOS diode MG (2 units) whose gate G
  drives them. IOUT (100 nA, 4 of the core's output units) is unchanged. Each tree unit is a
  self-cascode: two long devices in series under a wide L 1 cascode on the same gate. A copy of
  the gate line through a second PMOS diode for the sources was considered and not taken: the
  sources' node would be charged by 20-40 nA only, and the settling row (200 us) has no room
  for a second slow node after the core's start-up (134 us on the schematic before the tree).
- **Unit sizes** (`sizing/size.tcl`, its tree section). Sources and the feed: two pfet W15/L20
  in series (W from the 20:25 current ratio to the core's W10/L20 unit with a measured series
  correction k = 0.941) under a W32/L1 cascode; sinks and the diode: two nfet W6.5/L20 under a
  W16/L1 cascode, the least gate area that gives the source unit's sigma. Target: the
  specification's 3 % over a margin of 3. The predicted figure (the rms deviation from the mean
  of the eight, with the feed's and the diode's errors common to the sinks) is 0.90 % for a
  source and 0.89 % for a sink at 27 C; the CI Monte Carlo reads 0.84-0.93 % (sources) and
  0.80-1.00 % (sinks) on the schematic.
- **Why two devices in series and a wide cascode** (scratch Monte Carlo, 200 samples, tt_mm,
  27 C, 1.8 V, outside the flow): one W8/L20 pfet under a W3.2/L1 cascode read 1.8-2.2 % per
  output; two in series 1.0-1.6 %; with the wide cascode 0.83-0.92 %. A narrow L 1 cascode's
  own mismatch moves a self-cascode's current: the bottom device sits only about 2 kT/q into
  saturation, so its current follows the cascode's threshold.
- **The 1 % stretch row** would cost, sized the same way (margin 3): a source unit of 6 x W45/L20
  under W32 (5400 um2 of gate, today 600) and a sink unit of 4 x W29/L20 under W32 (2320 um2,
  today 260): 0.047 mm2 of tree gate area against 0.0054 mm2 today (x 8.6), more than the
  stretch area row's 0.04 mm2 for the whole block (`sizing/size.tcl`'s estimate; k beyond two
  devices in series is extrapolated).
- **The diode leg MD at 4 units (was 2).** The tree's gates on O (about 3800 um2 of gate, 1.6
  times the core's) moved the pole on O down. With MD at 2 units the extracted netlist had 40
  deg of phase margin (ss, tc, -20 C) and powered up into zero or intermediate states (rail-step
  runs at -20 C at 2.7 nA; the Monte Carlo no-mismatch run at 27 C, 3.6 V at 10 nA). Scratch
  loop-gain runs (bench/loopgain.tcl on edited netlists, schematic, ss, tc, -20 C, 3.6 V): the
  tree as drawn 44.2 deg; a quarter of its gate area (L 10 instead of 20) 52.8 deg, but about
  twice the mismatch; MD at 4 units 53.2 deg at full area. MD at 4 doubles the diode's gm at a
  cost of 50 nA of quiescent current. Now: phase margin 52.8 / 48.9 deg, gain margin 14.0 /
  11.1 dB (both worst at ss, kit, -20 C, 3.6 V; schematic / extracted).
- **Figures of the rows** (schematic / extracted, worst output): master current 91.85..107.36 nA
  (both views); line sensitivity 0.186 / 0.189 %/V (ISNK1, ss, kit, -20 C); quiescent current
  284.4 nA (ff, tc, 85 C, 3.3 V; 188 nA before the tree: the 40 nA feed and 50 nA more in MD);
  settling 140.3 / 181.0 us (ISNK1, ss, tc, -20 C, 1 us ramp to 1.8 V); compliance 0.895 /
  0.895 % (IOUT; the worst source about 0.21 %, the worst sink about 0.40 %); mismatch 0.999 /
  1.013 % (40 samples). Design targets: master_mismatch 2.51 % (pex, 3.6 V; 2.19 % before the
  tree); rail-step deviation 2.62 / 5.60 % (the extracted figure still misses the project's 5 %,
  as before the tree: 5.12 %); recovery 4.7 / 15.0 us; time to re-arm 53.1 / 65.9 us.
- **The settling margin is thin on the extracted netlist**: 181 us against the 200 us row, at
  ss, tc, -20 C, 1.8 V after the 1 us ramp (sink 1; IOUT 178 us). The layout is a functional
  strip 2 mm long whose O track loads the gate line; the matched layout of the next issue is
  compact and should give some of it back. Not changed here.
- **Layout.** The tree's devices are drawn by the same generator script. PMOS are grouped by body
  net and width, each group under one painted n-well: a rectangle over devices of unequal height
  left a strip of parent-only n-well that Magic's nwell.4 check reads as a well without a tap.
  Magic and KLayout DRC 0, LVS 0 (11 ports, in spec/pins.tsv's order), LEF 0; 0.355 mm2.
- **Bench loads of the tree.** DC and ramp benches hold every output at 0.9 V with its own
  source (VSRC1..4, VSNK1..4). The re-arm bench loads each source output with a diode-connected
  nfet (W4 L4) and each sink with a diode-connected pfet (W4 L4) from the rail, through 0 V
  ammeters, like IOUT's load: none of them can push current back into the block while the rail
  is low.
- **Re-arm bench retry.** One case of the extracted netlist (ff, kit, 27 C, the 100 ms ramp) did
  not start with the bench's 50 us step limit: it ended at 19 pA (`.ci/run` of commit 0072a66,
  and a run of bench/brownout.tcl there at 27 C alone), and in an earlier build of the branch on
  the kit resistor's non-physical branch at 82 uA. The same case with a 5 us limit ended at
  99.6 nA, time to re-arm 0. The bench now runs a case once more at a tenth of the step limit
  when it does not end within the band of its DC reference (RETRY in the log), and measures the
  second run, whatever it reads: a finer run is never the less accurate one, and a block that
  truly stays off ends outside the band again (the stand-ins stuck at zero and at 82 uA in
  tests/test_brownout.tcl do). It costs time only where the first run missed (133 s instead of
  about 60 s for that run). A start-up that needs a 5 us step to be seen is close to the edge:
  the slow-ramp start-up of the extracted block at ff is one to watch in the matched layout.


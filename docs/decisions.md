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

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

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

# Design decisions (dated log)

## 2026-12-17: the PTAT core of the master reference (the spine)

- **Forcing loop: a PMOS-input OTA, not the classic NMOS pair on the emitters.** A run of the
  classic self-biased loop (NMOS pair with sources on the pnp emitters, PMOS mirror above) at
  ss, -20 C, 1.8 V put the NMOS gate line at 1.67 V: the NMOS sit in the substrate, so their
  sources at about 0.68 V add body effect, and the branch with the PMOS diode needs
  VSG(p) + VEB + VDS(sat) of about 1.85 V. It lost regulation at 1.8 V. A PMOS input pair in its
  own n-well (body on the tail node) with its gates on the emitters needs VEB + VSG(p) + VSD(tail)
  instead; with W/L = 20 the development run left the tail 0.12 to 0.17 V at ss, -20 C, 1.8 V.
  A single-stage OTA driving the PMOS gate line could not follow the supply above about 2.6 V
  (its output cannot rise above the tail node), so the OTA drives an NMOS gain stage (ME) into
  a diode-connected PMOS leg that sets the gate line O. Miller capacitor XCC from E to O.
- **pnp_05v5_W3p40L3p40** units rather than W0p68L0p68: about 50 mV less VBE at the same current
  (headroom of the OTA tail) and less mismatch.
- **PMOS legs are self-cascoded** (top W=4 L=10, cascode W=4 L=1; L in [2, 4) um avoided for the
  substrate-current artefact of the ss pfet model). Line sensitivity came out near 0.06 %/V and
  compliance near 1 % over the window (bench runs of this log's date).
- **Start-up with no static current**: MS1 injects into the OTA output E while the capacitor CX
  is low; MS2, a weak copy of the core current, charges CX to the rail, which turns MS1 off.
  Development runs with a stronger injector, a faster CX or a small compensation capacitor fell
  into the zero-current state after a 1 us ramp (overshoot, then the OTA slewed E to ground after
  CX was already charged); MS1 = MS2 = W 0.42 L 20, CX 200 fF and XCC 800 fF started in every
  ss/ff case tried at 1.8 and 3.6 V, -20/27/85 C, 1 us and 1 ms ramps. The start-up does not
  re-arm if the core is later pushed to zero with the rail still up; this is not tested yet.
- **Master current centred at about 91.5 nA at tt, 27 C, not at 100 nA.** The PTAT current rises
  with temperature; with the kit's own resistor coefficients restored (the `tc` model) the
  current spans about -24 % to +38 % around its 27 C value, so a 100 nA centre would put 85 C at
  about 138 nA, outside the +/-35 % row. The sizing script centres the window for the worse
  resistor model (equal margin at both ends, about 6.9 %). The CTAT branch of a later issue is
  what brings the typical value to 100 nA with a flat temperature curve.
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
  (capacitance of every net is kept). With every net, the extracted netlist had 7081 resistors,
  7009 of them on those four nets, and each simulation ran about 5 times longer; IOUT moved by
  0.0001 % (one operating point at tt, 1.8 V, measured while the flow was built). `make pex
  LAYOUT_PEX_IGNORE=` extracts every net.
- **DC bench nodesets**: the core has a zero-current DC solution (the start-up acts on a supply
  ramp only; in DC its capacitor node is free). One DC sweep of the extracted netlist (ff, tc,
  85 C, 3.6 V, compliance) fell into it and reported 4.4e5 %; the DC bench now starts the solver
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
- The layout's channel tracks follow the order of the nets in the schematic netlist: when the
  schematic was redrawn (same connectivity, another instance order) the extracted settling time
  at that corner moved from 122.6 us to 98.9 us.

# Nabra

A nanopower current reference and bias distribution block on SkyWater SKY130 for a
battery-free 868 MHz UHF sensor tag, built to the client's statement of work (its section
Specification is the binding table; `spec/specification.tsv` holds it as data).

## On a fresh machine

Main job: size, netlist, simulate the corners, lay out, sign off, simulate the extracted
netlist, print the specification table and the unmet list:

    bash lib/install.sh && make -j2 all

Tests (what `.ci/run` calls; it runs the main job first):

    bash lib/install.sh && make -j2 test

`lib/install.sh` installs the Debian packages the scripts use that the machine lacks (tcl,
tcllib, make, patch) and checks the rest: ngspice, xschem, Magic, Netgen, KLayout and the
sky130A kit under `$PDK_ROOT` come with the machine (kind `chip`) and are not installable from
Debian at these versions; a missing one fails with its name. CI: `bash .ci/run` on a clean
clone with an empty HOME; it closes with `N passed, N failed`.

## What is built (this stage: the master reference and the distribution tree, `nabra_ptat`)

| folder | what |
|---|---|
| `spec/` | the specification as data (`specification.tsv`: binding, stretch and sign-off rows), the project's own design targets (`targets.tsv`: limits the project sets itself, printed apart), corners and conditions (`corners.tsv`), the block's declared port order (`pins.tsv`), the rows and targets met so far (`met.txt`), the statement of work's items and their state (`scope.tsv`) |
| `sizing/` | `size.tcl` reads the kit's resistor and pnp models, derives the CTAT resistor (the CTAT-to-PTAT ratio of least spread under both resistor models) and the segment length, sizes the distribution tree's cascoded units for the mismatch row (gate area from the Monte Carlo mismatch coefficient and the row's limit over a margin of 3, the source unit's width from the current ratio, the cascode from the saturation ratio) with each output's predicted figure, and prints every device size with its reason; `model.tcl` is the Tcl model of the master current (PTAT + CTAT, with the OTA's designed offset) against temperature; `compare.tcl` holds it against ngspice |
| `xschem/` | schematic `nabra_ptat.sch`, symbol, benches `tb_nabra_ptat_dc.sch`, `tb_nabra_ptat_ramp.sch` and `tb_nabra_ptat_brownout.sch` (stimulus only); `netlist.tcl` netlists in batch and fails on a missing symbol |
| `bench/` | measurements (`dc.control`: every output's current (IOUT and the tree's eight) and the supply current at every 50 mV step of a settled supply staircase, every output's compliance over a settled staircase of the outputs' voltages; `ramp.control`: every output's settling decided from the waveform against its own DC current, supply current and the start-up devices' own current at the end of each ramp), the runner `run.tcl` (one run folder per corner, resistor model and bench; `-view sch` or `-view pex` selects the netlist; it fails when a node the bench names is missing from the netlist or ngspice drops a nodeset), `tcmodel.tcl` (the kit's resistor with its declared tc1/tc2 restored, made at run time), the temperature sweep `tsweep.tcl` with `tsweep.control` (-20 to 85 C in 5 C steps over the supply range, every point validated; -40 and 125 C and the resistor corners hh and ll reported, not judged); the Monte Carlo bench of the master current and of the distribution tree's eight 20 nA outputs (each output's rms deviation from the mean of the eight in the same sample): `mc.tcl` (its runner), `mc.control` (its measurements), `mc_seeds.tsv` (the fixed seed list), `mc_summary.tcl` (the summary of `make mc-full`); `slice.tcl` (the slice of the kit's model library per section that the benches load, `make slices`); the loop-gain bench `loopgain.tcl` with `loopgain.control` (phase and gain margin of the PTAT loop by Middlebrook's double injection at the gain stage's output) and the rail-step bench `railstep.tcl` with `railstep.control` (output deviation and recovery after 10 mV and 100 mV supply steps on 3.3 V), each with its own make fragment in `mk/`; the re-arm bench `brownout.tcl` with `brownout.control` (slow supply ramps of 10 and 100 ms and brown-outs to 1.2, 0.8 and 0.3 V, the cases of `spec/rearm.tsv`, one ngspice run per view, corner and resistor model: the time until the output is back within 10 % of its DC value, and its state) |
| `layout/` | `nabra_ptat.tcl`, the Magic layout script (kit device generators, sizes read from the schematic netlist) |
| `signoff/` | Magic DRC (style verified as `drc(full)`) and KLayout DRC (the whole deck proved to have run), Netgen LVS with a per-segment resistor check and a port-order check against the declared order, R+C extraction with a device count check, LEF (pins with a metal shape each), the ideal-element gate `ideal.tcl`, the specification check `check.tcl` (rows and design targets) and the unmet list `unmet.tcl` |
| `views/` | `nabra_ptat.lef` written by Magic |
| `tests/` | one `test_*.tcl` per area; `cases/` planted inputs the project writes, `faults/` planted-fault patches, `fixtures/` files taken from elsewhere |
| `docs/` | `conventions.md` (names, formats), `decisions.md` (dated design log) |

The circuit (a Banba reference): a 1:8 pnp_05v5 pair with the PTAT resistor (six
res_xhigh_po_0p35 segments) and two equal CTAT resistors (28 segments each, from A and from B to
VSS), summed into a 100 nA master at tt, 27 C; a PMOS-input OTA (its own n-well) with a designed
offset (NMOS loads 5:4, so that no intermediate state holds) and an NMOS gain stage into a
diode-connected PMOS leg sets the gate line of the self-cascoded PMOS legs; the dominant pole is
on the OTA output (seven MiM to VSS), so the gate line follows the rail; a start-up that injects
while a capacitor is low, is switched off by a copy of the core current (no static current once
settled) and re-arms after a dip of the rail. The distribution tree: the 100 nA output IOUT (4
units on the gate line), four 20 nA sources ISRC1..4 (each two pfet W15/L20 in series under a
W32/L1 cascode on the gate line) and four 20 nA sinks ISNK1..4 (each two nfet W6.5/L20 under a
W16/L1 cascode, on the gate of an NMOS diode fed 40 nA from the gate line), sized for the
mismatch row by `sizing/size.tcl`; ports `VDD VSS IOUT ISRC1..4 ISNK1..4` (`spec/pins.tsv`).
Why each choice: `docs/decisions.md`.

## Jobs

`make sizing`, `make netlist`, `make slices`, `make sim-sch`, `make layout`, `make drc`,
`make lvs`, `make pex`, `make lef`, `make ideal`, `make signoff`, `make sim-pex`, `make tsweep`
(the temperature sweep, CI form), `make loopgain`, `make railstep`, `make brownout` (the re-arm
bench), `make check`, `make unmet`, `make report` (check, then the unmet list),
`make model-compare`, `make test`. Long forms, not part of `make all`: `make mc-full` (500
Monte Carlo samples at every corner and temperature, both views), `make tsweep-full` (the sweep
in 50 mV supply steps, and the check on it), `make brownout-halfstep` (the re-arm runs again at
half the step limits, compared with the flow's).
Corners, temperatures, supplies, ramps and the compliance window are read from
`spec/corners.tsv`; every temperature result is simulated with both resistor models (`kit`:
ngspice drops the body's tc1/tc2; `tc`: the kit's declared coefficients restored) and the
check takes the worse.

## Not done yet

Everything the statement of work asks that is not built, and every figure not met, is printed
by CI as THE UNMET LIST (`make unmet`, from `spec/scope.tsv` and the check's table). In short:
the noise bench, the common-centroid and dummy layout with its check (the layout is a one-row
strip, so the stretch area row fails), the Verilog-A model, the datasheet, the start-up-drain
fault, trim and the LDO; the stretch mismatch row on the extracted netlist; the design target
railstep_deviation on the extracted netlist. The Monte Carlo bench measures the tree's eight
20 nA outputs in the same runs as the master current, and the check judges the mismatch rows
from them in CI form (40 samples, tt, 27 C, 1.8 and 3.6 V); `make mc-full` runs every corner
and temperature.

* Stand-in DUT for tests/test_brownout.tcl (written by the project; never signed off): the output
* current is 100 nA from the start and jumps to 82 uA just after 101.5 us and stays there, as the
* kit resistor's non-physical branch did once on the extracted netlist (pex, ff, kit, 27 C, 100 ms
* ramp): the bench must run each case once more at a tenth of its step limit (RETRY in the log),
* and, the second run ending there too, measure it as never back (inf). Run with
* tests/cases/brownout/rearm_short.tsv and -lead 1e-4 (see standin_zero.spice).
.subckt nabra_ptat VDD VSS IOUT ISRC1 ISRC2 ISRC3 ISRC4 ISNK1 ISNK2 ISNK3 ISNK4
* the tree's eight outputs: ports only (the bench's loads and sources hold them; the stand-in drives IOUT)
IOUT1 VSS IOUT pwl(0 100n 101.5u 100n 102u 82u)
RV VDD VSS 1e9
.ends

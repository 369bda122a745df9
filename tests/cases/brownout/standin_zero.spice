* Stand-in DUT for tests/test_brownout.tcl (written by the project; never signed off): the output
* current is a piecewise-linear source of time, 100 nA from the start; it drops to zero just after
* 101.5 us and stays there: a block held in the zero-current state, never back (inf). Run with
* tests/cases/brownout/rearm_short.tsv and -lead 1e-4: the 1 us ramp from 0 V ends at 1 us, the
* rail falls from 101 us to 102 us and returns from 122 us to 123 us.
.subckt nabra_ptat VDD VSS IOUT ISRC1 ISRC2 ISRC3 ISRC4 ISNK1 ISNK2 ISNK3 ISNK4
* the tree's eight outputs: ports only (the bench's loads and sources hold them; the stand-in drives IOUT)
IOUT1 VSS IOUT pwl(0 100n 101.5u 100n 102u 0)
RV VDD VSS 1e9
.ends

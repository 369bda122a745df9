* Stand-in DUT for tests/test_brownout.tcl (written by the project; never signed off): the output
* current is a piecewise-linear source of time, 100 nA from the start; it drops to zero just after
* 101.5 us, stays at zero to 163 us and rises linearly to 100 nA at 263 us: it crosses 90 nA (the
* lower edge of the 10 % band around the 100 nA DC reference) at 253 us, which is 130 us after the
* end of the brown-out's return edge (123 us) and 153 us after the end of the 0.1 ms ramp (100
* us). Run with tests/cases/brownout/rearm_short.tsv and -lead 1e-4: the 1 us ramp from 0 V ends
* at 1 us, the rail falls from 101 us to 102 us and returns from 122 us to 123 us.
.subckt nabra_ptat VDD VSS IOUT ISRC1 ISRC2 ISRC3 ISRC4 ISNK1 ISNK2 ISNK3 ISNK4
* the tree's eight outputs: ports only (the bench's loads and sources hold them; the stand-in drives IOUT)
IOUT1 VSS IOUT pwl(0 100n 101.5u 100n 102u 0 163u 0 263u 100n)
RV VDD VSS 1e9
.ends

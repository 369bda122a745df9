* A stand-in for nabra_ptat whose output current answers a supply step in a way known in closed
* form, for tests/test_railstep.tcl (written by the project for the test; never part of the
* block). Ports as nabra_ptat's.
*   H: a high-pass of the supply, 20 pF into 1 Mohm (tau = 20 us)
*   IOUT: 100 nA * (1 + 5/V * h), sourced from VDD into the bench's load, where h depends on
*   the simulated temperature, so that one run holds three known cases:
*     below 0 C: h = v(H)            (the current rises with the supply)
*     0 to 50 C: h = -v(H)           (the sense inverted)
*     above 50 C: h = max(v(H), 0)   (it answers rising edges only: a step down moves nothing,
*                                     its return edge does, after the step's hold)
* A step dV with a linear edge of tr = 1 us gives v(H) = dV (tau/tr) (1 - exp(-tr/tau)) at the
* end of the edge, decaying as exp(-(t - tr)/tau) after it (the test computes the expected
* deviation and recovery from these values).
.subckt nabra_ptat VDD VSS IOUT ISRC1 ISRC2 ISRC3 ISRC4 ISNK1 ISNK2 ISNK3 ISNK4
* the tree's eight outputs: ports only (the bench's loads and sources hold them; the stand-in drives IOUT)
Chp VDD H 20p
Rhp H VSS 1meg
B1 VDD IOUT I = 1e-7 * (1 + 5 * (temper < 0 ? v(H) : (temper < 50 ? -v(H) : max(v(H), 0))))
.ends

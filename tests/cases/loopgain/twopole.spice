* A loop of ideal elements with a loop gain known in closed form, standing in for nabra_ptat in
* tests/test_loopgain.tcl (written by the project for the test; never part of the block).
* Its ports and its node names E and O are those of nabra_ptat, and its gain stage is a card
* like the block's (a gain device with gate E and drain O), so that the loop-gain bench's break
* finds it by connection. The gain device is the subcircuit below, an ideal transconductor of
* 10 uS with 1 Mohm across drain and source; the test deck loads no model library, so this is
* the only definition of that name in it.
*   load side of the break (node O): 1 Mohm and 3.18310 pF to VSS
*   forward path O -> E: a gain of 100, then two buffered RC sections (poles at 10 Hz and 10 kHz)
*   gain stage E -> O: -10 uS into (1 Mohm of the device) in parallel with the load
* Loop gain (return ratio of the transconductor):
*   T(f) = 500 / ((1 + j f/10) (1 + j f/1e4) (1 + j f/1e5))
*   (500 = 10 uS * 100 * 0.5 Mohm; the third pole is the load capacitance on 0.5 Mohm)
* The 1 Mohm of the device against the 1 Mohm load (an impedance ratio of 1 at DC) makes either
* injection alone wrong by a factor of about 2: only the double injection recovers T.
* IOUT: 9 Mohm from VDD, so 100 nA into the bench's 0.9 V load at a 1.8 V supply.
.subckt sky130_fd_pr__nfet_g5v0d10v5 d g s b
Gm d s g s 10u
Rds d s 1meg
.ends

.subckt nabra_ptat VDD VSS IOUT
Rout VDD IOUT 9meg
RL O VSS 1meg
CL O VSS 3.18310p
E1 A VSS O VSS 100
R1 A B 1meg
C1 B VSS 15.9155n
E2 T VSS B VSS 1
R2 T E 1meg
C2 E VSS 15.9155p
XME O E VSS VSS sky130_fd_pr__nfet_g5v0d10v5
.ends

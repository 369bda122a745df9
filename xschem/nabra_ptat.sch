v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nabra_ptat: master reference of Nabra (PTAT + CTAT, Banba form)} -120 -600 0 0 0.5 0.5 {}
T {1:8 pnp_05v5 pair Q1/Q2; PTAT resistor R1..R6 (B to C); CTAT resistors RA1..RA28 (A to VSS) and RB1..RB28 (B to VSS), equal;} -120 -535 0 0 0.3 0.3 {}
T {the PMOS-input OTA (MA, MB; loads MC, MD with MD/MC = 4/5, a designed offset that pushes E up wherever V(A) = V(B) with the pnps off)} -120 -510 0 0 0.3 0.3 {}
T {and the gain stage ME into the diode leg MDT/MDC set the gate line O so that V(B) - V(A) = the OTA offset; CE1..CE7 (E to VSS) set the dominant pole;} -120 -485 0 0 0.3 0.3 {}
T {O has no capacitor to ground (its gate capacitance is to VDD), so the gate line follows the rail. Start-up: MS1 injects into E while X is low;} -120 -460 0 0 0.3 0.3 {}
T {MS2, a copy of the core current, charges CX and turns MS1 off (no static current once settled); a dip of the rail pulls X down through the} -120 -435 0 0 0.3 0.3 {}
T {junction of MS2's drain in the VDD n-well, which re-arms the start-up. MO: the master output. Sizes: sizing/size.tcl.} -120 -410 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -300 0 0 {name=M1T W=10 L=20 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -270 2 0 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=O}
C {lab_pin.sym} 20 -330 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -300 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -180 0 0 {name=M1C W=4 L=1 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 -150 2 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 -180 0 0 {name=l6 sig_type=std_logic lab=O}
C {lab_pin.sym} 20 -210 2 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 -180 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -300 0 0 {name=M2T W=10 L=20 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -270 2 0 {name=l9 sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 -300 0 0 {name=l10 sig_type=std_logic lab=O}
C {lab_pin.sym} 220 -330 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -300 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -180 0 0 {name=M2C W=4 L=1 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 -150 2 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 180 -180 0 0 {name=l14 sig_type=std_logic lab=O}
C {lab_pin.sym} 220 -210 2 0 {name=l15 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 -180 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -300 0 0 {name=MTT W=10 L=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -270 2 0 {name=l17 sig_type=std_logic lab=NT}
C {lab_pin.sym} 380 -300 0 0 {name=l18 sig_type=std_logic lab=O}
C {lab_pin.sym} 420 -330 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 -300 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 -180 0 0 {name=MTC W=4 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 -150 2 0 {name=l21 sig_type=std_logic lab=T}
C {lab_pin.sym} 380 -180 0 0 {name=l22 sig_type=std_logic lab=O}
C {lab_pin.sym} 420 -210 2 0 {name=l23 sig_type=std_logic lab=NT}
C {lab_pin.sym} 420 -180 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -300 0 0 {name=MDT W=10 L=20 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -270 2 0 {name=l25 sig_type=std_logic lab=ND}
C {lab_pin.sym} 580 -300 0 0 {name=l26 sig_type=std_logic lab=O}
C {lab_pin.sym} 620 -330 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -300 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 -180 0 0 {name=MDC W=4 L=1 nf=1 mult=2 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 -150 2 0 {name=l29 sig_type=std_logic lab=O}
C {lab_pin.sym} 580 -180 0 0 {name=l30 sig_type=std_logic lab=O}
C {lab_pin.sym} 620 -210 2 0 {name=l31 sig_type=std_logic lab=ND}
C {lab_pin.sym} 620 -180 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -300 0 0 {name=MOT W=10 L=20 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -270 2 0 {name=l33 sig_type=std_logic lab=NO}
C {lab_pin.sym} 780 -300 0 0 {name=l34 sig_type=std_logic lab=O}
C {lab_pin.sym} 820 -330 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -300 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -180 0 0 {name=MOC W=4 L=1 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 -150 2 0 {name=l37 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 780 -180 0 0 {name=l38 sig_type=std_logic lab=O}
C {lab_pin.sym} 820 -210 2 0 {name=l39 sig_type=std_logic lab=NO}
C {lab_pin.sym} 820 -180 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pnp_05v5.sym} 0 500 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 470 2 0 {name=l41 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 500 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 530 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 200 500 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 220 470 2 0 {name=l44 sig_type=std_logic lab=C}
C {lab_pin.sym} 180 500 0 0 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 530 2 0 {name=l46 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 0 0 0 {name=R1 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 2 0 {name=l47 sig_type=std_logic lab=R1}
C {lab_pin.sym} 400 30 2 0 {name=l48 sig_type=std_logic lab=B}
C {lab_pin.sym} 380 0 0 0 {name=l49 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 100 0 0 {name=R2 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 70 2 0 {name=l50 sig_type=std_logic lab=R2}
C {lab_pin.sym} 400 130 2 0 {name=l51 sig_type=std_logic lab=R1}
C {lab_pin.sym} 380 100 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 200 0 0 {name=R3 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 170 2 0 {name=l53 sig_type=std_logic lab=R3}
C {lab_pin.sym} 400 230 2 0 {name=l54 sig_type=std_logic lab=R2}
C {lab_pin.sym} 380 200 0 0 {name=l55 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 300 0 0 {name=R4 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 2 0 {name=l56 sig_type=std_logic lab=R4}
C {lab_pin.sym} 400 330 2 0 {name=l57 sig_type=std_logic lab=R3}
C {lab_pin.sym} 380 300 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 400 0 0 {name=R5 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 370 2 0 {name=l59 sig_type=std_logic lab=R5}
C {lab_pin.sym} 400 430 2 0 {name=l60 sig_type=std_logic lab=R4}
C {lab_pin.sym} 380 400 0 0 {name=l61 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 500 0 0 {name=R6 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 470 2 0 {name=l62 sig_type=std_logic lab=C}
C {lab_pin.sym} 400 530 2 0 {name=l63 sig_type=std_logic lab=R5}
C {lab_pin.sym} 380 500 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 0 0 0 {name=RA1 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 2 0 {name=l65 sig_type=std_logic lab=A}
C {lab_pin.sym} 600 30 2 0 {name=l66 sig_type=std_logic lab=RA1}
C {lab_pin.sym} 580 0 0 0 {name=l67 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 100 0 0 {name=RA2 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 70 2 0 {name=l68 sig_type=std_logic lab=RA1}
C {lab_pin.sym} 600 130 2 0 {name=l69 sig_type=std_logic lab=RA2}
C {lab_pin.sym} 580 100 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 200 0 0 {name=RA3 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 170 2 0 {name=l71 sig_type=std_logic lab=RA2}
C {lab_pin.sym} 600 230 2 0 {name=l72 sig_type=std_logic lab=RA3}
C {lab_pin.sym} 580 200 0 0 {name=l73 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 300 0 0 {name=RA4 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 270 2 0 {name=l74 sig_type=std_logic lab=RA3}
C {lab_pin.sym} 600 330 2 0 {name=l75 sig_type=std_logic lab=RA4}
C {lab_pin.sym} 580 300 0 0 {name=l76 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 400 0 0 {name=RA5 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 370 2 0 {name=l77 sig_type=std_logic lab=RA4}
C {lab_pin.sym} 600 430 2 0 {name=l78 sig_type=std_logic lab=RA5}
C {lab_pin.sym} 580 400 0 0 {name=l79 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 500 0 0 {name=RA6 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 470 2 0 {name=l80 sig_type=std_logic lab=RA5}
C {lab_pin.sym} 600 530 2 0 {name=l81 sig_type=std_logic lab=RA6}
C {lab_pin.sym} 580 500 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 600 0 0 {name=RA7 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 570 2 0 {name=l83 sig_type=std_logic lab=RA6}
C {lab_pin.sym} 600 630 2 0 {name=l84 sig_type=std_logic lab=RA7}
C {lab_pin.sym} 580 600 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 700 0 0 {name=RA8 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 2 0 {name=l86 sig_type=std_logic lab=RA7}
C {lab_pin.sym} 600 730 2 0 {name=l87 sig_type=std_logic lab=RA8}
C {lab_pin.sym} 580 700 0 0 {name=l88 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 800 0 0 {name=RA9 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 770 2 0 {name=l89 sig_type=std_logic lab=RA8}
C {lab_pin.sym} 600 830 2 0 {name=l90 sig_type=std_logic lab=RA9}
C {lab_pin.sym} 580 800 0 0 {name=l91 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 900 0 0 {name=RA10 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 870 2 0 {name=l92 sig_type=std_logic lab=RA9}
C {lab_pin.sym} 600 930 2 0 {name=l93 sig_type=std_logic lab=RA10}
C {lab_pin.sym} 580 900 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1000 0 0 {name=RA11 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 970 2 0 {name=l95 sig_type=std_logic lab=RA10}
C {lab_pin.sym} 600 1030 2 0 {name=l96 sig_type=std_logic lab=RA11}
C {lab_pin.sym} 580 1000 0 0 {name=l97 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1100 0 0 {name=RA12 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1070 2 0 {name=l98 sig_type=std_logic lab=RA11}
C {lab_pin.sym} 600 1130 2 0 {name=l99 sig_type=std_logic lab=RA12}
C {lab_pin.sym} 580 1100 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1200 0 0 {name=RA13 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 2 0 {name=l101 sig_type=std_logic lab=RA12}
C {lab_pin.sym} 600 1230 2 0 {name=l102 sig_type=std_logic lab=RA13}
C {lab_pin.sym} 580 1200 0 0 {name=l103 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1300 0 0 {name=RA14 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1270 2 0 {name=l104 sig_type=std_logic lab=RA13}
C {lab_pin.sym} 600 1330 2 0 {name=l105 sig_type=std_logic lab=RA14}
C {lab_pin.sym} 580 1300 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1400 0 0 {name=RA15 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 2 0 {name=l107 sig_type=std_logic lab=RA14}
C {lab_pin.sym} 600 1430 2 0 {name=l108 sig_type=std_logic lab=RA15}
C {lab_pin.sym} 580 1400 0 0 {name=l109 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1500 0 0 {name=RA16 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1470 2 0 {name=l110 sig_type=std_logic lab=RA15}
C {lab_pin.sym} 600 1530 2 0 {name=l111 sig_type=std_logic lab=RA16}
C {lab_pin.sym} 580 1500 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1600 0 0 {name=RA17 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1570 2 0 {name=l113 sig_type=std_logic lab=RA16}
C {lab_pin.sym} 600 1630 2 0 {name=l114 sig_type=std_logic lab=RA17}
C {lab_pin.sym} 580 1600 0 0 {name=l115 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1700 0 0 {name=RA18 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1670 2 0 {name=l116 sig_type=std_logic lab=RA17}
C {lab_pin.sym} 600 1730 2 0 {name=l117 sig_type=std_logic lab=RA18}
C {lab_pin.sym} 580 1700 0 0 {name=l118 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1800 0 0 {name=RA19 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1770 2 0 {name=l119 sig_type=std_logic lab=RA18}
C {lab_pin.sym} 600 1830 2 0 {name=l120 sig_type=std_logic lab=RA19}
C {lab_pin.sym} 580 1800 0 0 {name=l121 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 1900 0 0 {name=RA20 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1870 2 0 {name=l122 sig_type=std_logic lab=RA19}
C {lab_pin.sym} 600 1930 2 0 {name=l123 sig_type=std_logic lab=RA20}
C {lab_pin.sym} 580 1900 0 0 {name=l124 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2000 0 0 {name=RA21 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 1970 2 0 {name=l125 sig_type=std_logic lab=RA20}
C {lab_pin.sym} 600 2030 2 0 {name=l126 sig_type=std_logic lab=RA21}
C {lab_pin.sym} 580 2000 0 0 {name=l127 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2100 0 0 {name=RA22 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2070 2 0 {name=l128 sig_type=std_logic lab=RA21}
C {lab_pin.sym} 600 2130 2 0 {name=l129 sig_type=std_logic lab=RA22}
C {lab_pin.sym} 580 2100 0 0 {name=l130 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2200 0 0 {name=RA23 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2170 2 0 {name=l131 sig_type=std_logic lab=RA22}
C {lab_pin.sym} 600 2230 2 0 {name=l132 sig_type=std_logic lab=RA23}
C {lab_pin.sym} 580 2200 0 0 {name=l133 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2300 0 0 {name=RA24 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2270 2 0 {name=l134 sig_type=std_logic lab=RA23}
C {lab_pin.sym} 600 2330 2 0 {name=l135 sig_type=std_logic lab=RA24}
C {lab_pin.sym} 580 2300 0 0 {name=l136 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2400 0 0 {name=RA25 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2370 2 0 {name=l137 sig_type=std_logic lab=RA24}
C {lab_pin.sym} 600 2430 2 0 {name=l138 sig_type=std_logic lab=RA25}
C {lab_pin.sym} 580 2400 0 0 {name=l139 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2500 0 0 {name=RA26 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2470 2 0 {name=l140 sig_type=std_logic lab=RA25}
C {lab_pin.sym} 600 2530 2 0 {name=l141 sig_type=std_logic lab=RA26}
C {lab_pin.sym} 580 2500 0 0 {name=l142 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2600 0 0 {name=RA27 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2570 2 0 {name=l143 sig_type=std_logic lab=RA26}
C {lab_pin.sym} 600 2630 2 0 {name=l144 sig_type=std_logic lab=RA27}
C {lab_pin.sym} 580 2600 0 0 {name=l145 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 600 2700 0 0 {name=RA28 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 600 2670 2 0 {name=l146 sig_type=std_logic lab=RA27}
C {lab_pin.sym} 600 2730 2 0 {name=l147 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 2700 0 0 {name=l148 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 0 0 0 {name=RB1 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 2 0 {name=l149 sig_type=std_logic lab=B}
C {lab_pin.sym} 800 30 2 0 {name=l150 sig_type=std_logic lab=RB1}
C {lab_pin.sym} 780 0 0 0 {name=l151 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 100 0 0 {name=RB2 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 70 2 0 {name=l152 sig_type=std_logic lab=RB1}
C {lab_pin.sym} 800 130 2 0 {name=l153 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 780 100 0 0 {name=l154 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 200 0 0 {name=RB3 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 170 2 0 {name=l155 sig_type=std_logic lab=RB2}
C {lab_pin.sym} 800 230 2 0 {name=l156 sig_type=std_logic lab=RB3}
C {lab_pin.sym} 780 200 0 0 {name=l157 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 300 0 0 {name=RB4 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 2 0 {name=l158 sig_type=std_logic lab=RB3}
C {lab_pin.sym} 800 330 2 0 {name=l159 sig_type=std_logic lab=RB4}
C {lab_pin.sym} 780 300 0 0 {name=l160 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 400 0 0 {name=RB5 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 370 2 0 {name=l161 sig_type=std_logic lab=RB4}
C {lab_pin.sym} 800 430 2 0 {name=l162 sig_type=std_logic lab=RB5}
C {lab_pin.sym} 780 400 0 0 {name=l163 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 500 0 0 {name=RB6 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 470 2 0 {name=l164 sig_type=std_logic lab=RB5}
C {lab_pin.sym} 800 530 2 0 {name=l165 sig_type=std_logic lab=RB6}
C {lab_pin.sym} 780 500 0 0 {name=l166 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 600 0 0 {name=RB7 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 2 0 {name=l167 sig_type=std_logic lab=RB6}
C {lab_pin.sym} 800 630 2 0 {name=l168 sig_type=std_logic lab=RB7}
C {lab_pin.sym} 780 600 0 0 {name=l169 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 700 0 0 {name=RB8 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 670 2 0 {name=l170 sig_type=std_logic lab=RB7}
C {lab_pin.sym} 800 730 2 0 {name=l171 sig_type=std_logic lab=RB8}
C {lab_pin.sym} 780 700 0 0 {name=l172 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 800 0 0 {name=RB9 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 770 2 0 {name=l173 sig_type=std_logic lab=RB8}
C {lab_pin.sym} 800 830 2 0 {name=l174 sig_type=std_logic lab=RB9}
C {lab_pin.sym} 780 800 0 0 {name=l175 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 900 0 0 {name=RB10 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 2 0 {name=l176 sig_type=std_logic lab=RB9}
C {lab_pin.sym} 800 930 2 0 {name=l177 sig_type=std_logic lab=RB10}
C {lab_pin.sym} 780 900 0 0 {name=l178 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1000 0 0 {name=RB11 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 970 2 0 {name=l179 sig_type=std_logic lab=RB10}
C {lab_pin.sym} 800 1030 2 0 {name=l180 sig_type=std_logic lab=RB11}
C {lab_pin.sym} 780 1000 0 0 {name=l181 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1100 0 0 {name=RB12 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1070 2 0 {name=l182 sig_type=std_logic lab=RB11}
C {lab_pin.sym} 800 1130 2 0 {name=l183 sig_type=std_logic lab=RB12}
C {lab_pin.sym} 780 1100 0 0 {name=l184 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1200 0 0 {name=RB13 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 2 0 {name=l185 sig_type=std_logic lab=RB12}
C {lab_pin.sym} 800 1230 2 0 {name=l186 sig_type=std_logic lab=RB13}
C {lab_pin.sym} 780 1200 0 0 {name=l187 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1300 0 0 {name=RB14 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1270 2 0 {name=l188 sig_type=std_logic lab=RB13}
C {lab_pin.sym} 800 1330 2 0 {name=l189 sig_type=std_logic lab=RB14}
C {lab_pin.sym} 780 1300 0 0 {name=l190 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1400 0 0 {name=RB15 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1370 2 0 {name=l191 sig_type=std_logic lab=RB14}
C {lab_pin.sym} 800 1430 2 0 {name=l192 sig_type=std_logic lab=RB15}
C {lab_pin.sym} 780 1400 0 0 {name=l193 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1500 0 0 {name=RB16 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1470 2 0 {name=l194 sig_type=std_logic lab=RB15}
C {lab_pin.sym} 800 1530 2 0 {name=l195 sig_type=std_logic lab=RB16}
C {lab_pin.sym} 780 1500 0 0 {name=l196 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1600 0 0 {name=RB17 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1570 2 0 {name=l197 sig_type=std_logic lab=RB16}
C {lab_pin.sym} 800 1630 2 0 {name=l198 sig_type=std_logic lab=RB17}
C {lab_pin.sym} 780 1600 0 0 {name=l199 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1700 0 0 {name=RB18 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1670 2 0 {name=l200 sig_type=std_logic lab=RB17}
C {lab_pin.sym} 800 1730 2 0 {name=l201 sig_type=std_logic lab=RB18}
C {lab_pin.sym} 780 1700 0 0 {name=l202 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1800 0 0 {name=RB19 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1770 2 0 {name=l203 sig_type=std_logic lab=RB18}
C {lab_pin.sym} 800 1830 2 0 {name=l204 sig_type=std_logic lab=RB19}
C {lab_pin.sym} 780 1800 0 0 {name=l205 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 1900 0 0 {name=RB20 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1870 2 0 {name=l206 sig_type=std_logic lab=RB19}
C {lab_pin.sym} 800 1930 2 0 {name=l207 sig_type=std_logic lab=RB20}
C {lab_pin.sym} 780 1900 0 0 {name=l208 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 2000 0 0 {name=RB21 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 1970 2 0 {name=l209 sig_type=std_logic lab=RB20}
C {lab_pin.sym} 800 2030 2 0 {name=l210 sig_type=std_logic lab=RB21}
C {lab_pin.sym} 780 2000 0 0 {name=l211 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 2100 0 0 {name=RB22 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2070 2 0 {name=l212 sig_type=std_logic lab=RB21}
C {lab_pin.sym} 800 2130 2 0 {name=l213 sig_type=std_logic lab=RB22}
C {lab_pin.sym} 780 2100 0 0 {name=l214 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 2200 0 0 {name=RB23 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2170 2 0 {name=l215 sig_type=std_logic lab=RB22}
C {lab_pin.sym} 800 2230 2 0 {name=l216 sig_type=std_logic lab=RB23}
C {lab_pin.sym} 780 2200 0 0 {name=l217 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 2300 0 0 {name=RB24 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2270 2 0 {name=l218 sig_type=std_logic lab=RB23}
C {lab_pin.sym} 800 2330 2 0 {name=l219 sig_type=std_logic lab=RB24}
C {lab_pin.sym} 780 2300 0 0 {name=l220 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 2400 0 0 {name=RB25 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2370 2 0 {name=l221 sig_type=std_logic lab=RB24}
C {lab_pin.sym} 800 2430 2 0 {name=l222 sig_type=std_logic lab=RB25}
C {lab_pin.sym} 780 2400 0 0 {name=l223 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 2500 0 0 {name=RB26 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2470 2 0 {name=l224 sig_type=std_logic lab=RB25}
C {lab_pin.sym} 800 2530 2 0 {name=l225 sig_type=std_logic lab=RB26}
C {lab_pin.sym} 780 2500 0 0 {name=l226 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 2600 0 0 {name=RB27 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2570 2 0 {name=l227 sig_type=std_logic lab=RB26}
C {lab_pin.sym} 800 2630 2 0 {name=l228 sig_type=std_logic lab=RB27}
C {lab_pin.sym} 780 2600 0 0 {name=l229 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 800 2700 0 0 {name=RB28 L=86.9 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 800 2670 2 0 {name=l230 sig_type=std_logic lab=RB27}
C {lab_pin.sym} 800 2730 2 0 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 780 2700 0 0 {name=l232 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 0 0 0 {name=MA W=60 L=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 30 2 0 {name=l233 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1080 0 0 0 {name=l234 sig_type=std_logic lab=A}
C {lab_pin.sym} 1120 -30 2 0 {name=l235 sig_type=std_logic lab=T}
C {lab_pin.sym} 1120 0 2 0 {name=l236 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 0 0 0 {name=MB W=60 L=3 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 30 2 0 {name=l237 sig_type=std_logic lab=E}
C {lab_pin.sym} 1280 0 0 0 {name=l238 sig_type=std_logic lab=B}
C {lab_pin.sym} 1320 -30 2 0 {name=l239 sig_type=std_logic lab=T}
C {lab_pin.sym} 1320 0 2 0 {name=l240 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1100 300 0 0 {name=MC W=6 L=20 nf=1 mult=5 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 270 2 0 {name=l241 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1080 300 0 0 {name=l242 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1120 330 2 0 {name=l243 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1120 300 2 0 {name=l244 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1300 300 0 0 {name=MD W=6 L=20 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 270 2 0 {name=l245 sig_type=std_logic lab=E}
C {lab_pin.sym} 1280 300 0 0 {name=l246 sig_type=std_logic lab=D1}
C {lab_pin.sym} 1320 330 2 0 {name=l247 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1320 300 2 0 {name=l248 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1500 300 0 0 {name=ME W=10 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1520 270 2 0 {name=l249 sig_type=std_logic lab=O}
C {lab_pin.sym} 1480 300 0 0 {name=l250 sig_type=std_logic lab=E}
C {lab_pin.sym} 1520 330 2 0 {name=l251 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 300 2 0 {name=l252 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 300 0 0 {name=CE1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1700 270 2 0 {name=l253 sig_type=std_logic lab=E}
C {lab_pin.sym} 1700 330 2 0 {name=l254 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 300 0 0 {name=CE2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 270 2 0 {name=l255 sig_type=std_logic lab=E}
C {lab_pin.sym} 1800 330 2 0 {name=l256 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 300 0 0 {name=CE3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 270 2 0 {name=l257 sig_type=std_logic lab=E}
C {lab_pin.sym} 1900 330 2 0 {name=l258 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 300 0 0 {name=CE4 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 2 0 {name=l259 sig_type=std_logic lab=E}
C {lab_pin.sym} 2000 330 2 0 {name=l260 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 300 0 0 {name=CE5 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 270 2 0 {name=l261 sig_type=std_logic lab=E}
C {lab_pin.sym} 2100 330 2 0 {name=l262 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 300 0 0 {name=CE6 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2200 270 2 0 {name=l263 sig_type=std_logic lab=E}
C {lab_pin.sym} 2200 330 2 0 {name=l264 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2300 300 0 0 {name=CE7 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 2300 270 2 0 {name=l265 sig_type=std_logic lab=E}
C {lab_pin.sym} 2300 330 2 0 {name=l266 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1100 -300 0 0 {name=MS2 W=2 L=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1120 -270 2 0 {name=l267 sig_type=std_logic lab=X}
C {lab_pin.sym} 1080 -300 0 0 {name=l268 sig_type=std_logic lab=O}
C {lab_pin.sym} 1120 -330 2 0 {name=l269 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1120 -300 2 0 {name=l270 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1300 -300 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1320 -270 2 0 {name=l271 sig_type=std_logic lab=E}
C {lab_pin.sym} 1280 -300 0 0 {name=l272 sig_type=std_logic lab=X}
C {lab_pin.sym} 1320 -330 2 0 {name=l273 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1320 -300 2 0 {name=l274 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -300 0 0 {name=CX model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 1500 -330 2 0 {name=l275 sig_type=std_logic lab=X}
C {lab_pin.sym} 1500 -270 2 0 {name=l276 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -420 2 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -380 2 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -340 2 0 {name=p3 lab=IOUT}

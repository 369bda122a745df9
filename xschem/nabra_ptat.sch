v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nabra_ptat: PTAT core of the Nabra master reference} -120 -460 0 0 0.5 0.5 {}
T {1:8 pnp_05v5 pair (Q1, Q2) with the PTAT resistor R1..R4; a PMOS-input OTA (MA, MB, loads MC, MD, own n-well on T) and the gain stage ME} -120 -420 0 0 0.3 0.3 {}
T {set the gate line O of the self-cascoded PMOS legs so that V(A) = V(B); CC compensates. Start-up: MS1 injects into E while CX is low;} -120 -395 0 0 0.3 0.3 {}
T {MS2, a copy of the core current, charges CX and turns MS1 off (no static current once settled). MO: the 4-unit master output. Sizes: sizing/size.tcl.} -120 -370 0 0 0.3 0.3 {}
N 20 -270 20 -300 {lab=VDD}
N 20 -210 20 -170 {lab=N1}
N -20 -270 -20 -240 {lab=O}
N -20 -240 -20 -140 {lab=O}
N 20 -240 50 -240 {lab=VDD}
N 20 -140 50 -140 {lab=VDD}
N 220 -270 220 -300 {lab=VDD}
N 220 -210 220 -170 {lab=N2}
N 180 -270 180 -240 {lab=O}
N 180 -240 180 -140 {lab=O}
N 220 -240 250 -240 {lab=VDD}
N 220 -140 250 -140 {lab=VDD}
N 520 -270 520 -300 {lab=VDD}
N 520 -210 520 -170 {lab=NT}
N 480 -270 480 -240 {lab=O}
N 480 -240 480 -140 {lab=O}
N 520 -240 550 -240 {lab=VDD}
N 520 -140 550 -140 {lab=VDD}
N 820 -270 820 -300 {lab=VDD}
N 820 -210 820 -170 {lab=ND}
N 780 -270 780 -240 {lab=O}
N 780 -240 780 -140 {lab=O}
N 820 -240 850 -240 {lab=VDD}
N 820 -140 850 -140 {lab=VDD}
N 1020 -270 1020 -300 {lab=VDD}
N 1020 -210 1020 -170 {lab=NO}
N 980 -270 980 -240 {lab=O}
N 980 -240 980 -140 {lab=O}
N 1020 -240 1050 -240 {lab=VDD}
N 1020 -140 1050 -140 {lab=VDD}
N -120 -300 1120 -300 {lab=VDD}
N 20 -110 20 -60 {lab=A}
N 20 -60 20 370 {lab=A}
N -20 400 -20 440 {lab=VSS}
N -20 440 20 440 {lab=VSS}
N 20 430 20 440 {lab=VSS}
N 20 440 20 470 {lab=VSS}
N 200 -20 170 -20 {lab=VSS}
N 200 80 170 80 {lab=VSS}
N 200 180 170 180 {lab=VSS}
N 200 280 170 280 {lab=VSS}
N 220 -110 220 -80 {lab=B}
N 220 -80 220 -50 {lab=B}
N 220 10 220 50 {lab=R1}
N 220 110 220 150 {lab=R2}
N 220 210 220 250 {lab=R3}
N 220 310 220 370 {lab=C}
N 180 400 180 440 {lab=VSS}
N 180 440 220 440 {lab=VSS}
N 220 430 220 440 {lab=VSS}
N 220 440 220 470 {lab=VSS}
N 520 -110 520 -40 {lab=T}
N 420 -40 520 -40 {lab=T}
N 520 -40 620 -40 {lab=T}
N 420 -40 420 -10 {lab=T}
N 620 -40 620 -10 {lab=T}
N 420 20 450 20 {lab=T}
N 620 20 650 20 {lab=T}
N 380 20 350 20 {lab=A}
N 580 20 550 20 {lab=B}
N 420 50 420 200 {lab=D1}
N 420 200 420 300 {lab=D1}
N 380 200 420 200 {lab=D1}
N 380 200 380 330 {lab=D1}
N 420 200 500 200 {lab=D1}
N 500 200 500 260 {lab=D1}
N 500 260 560 260 {lab=D1}
N 560 260 580 260 {lab=D1}
N 580 260 580 330 {lab=D1}
N 620 50 620 150 {lab=E}
N 620 150 620 300 {lab=E}
N 420 360 420 470 {lab=VSS}
N 420 330 450 330 {lab=VSS}
N 620 360 620 470 {lab=VSS}
N 620 330 650 330 {lab=VSS}
N 820 -110 820 -80 {lab=O}
N 820 -80 820 300 {lab=O}
N 780 -140 780 -80 {lab=O}
N 780 -80 820 -80 {lab=O}
N 780 330 740 330 {lab=E}
N 820 360 820 470 {lab=VSS}
N 820 330 850 330 {lab=VSS}
N 900 120 900 100 {lab=E}
N 900 180 900 200 {lab=O}
N 1020 -110 1020 -60 {lab=IOUT}
N 1020 -60 1080 -60 {lab=IOUT}
N 1220 -170 1220 -300 {lab=VDD}
N 1220 -140 1250 -140 {lab=VDD}
N 1420 -170 1420 -300 {lab=VDD}
N 1420 -140 1450 -140 {lab=VDD}
N 1120 -300 1420 -300 {lab=VDD}
N 1180 -140 1150 -140 {lab=O}
N 1220 -110 1220 0 {lab=X}
N 1220 0 1220 90 {lab=X}
N 1220 0 1340 0 {lab=X}
N 1340 0 1340 -140 {lab=X}
N 1340 -140 1380 -140 {lab=X}
N 1220 150 1220 470 {lab=VSS}
N 1420 -110 1420 0 {lab=E}
N -120 470 1420 470 {lab=VSS}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -240 0 0 {name=M1T W=4 L=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 -140 0 0 {name=M1C W=4 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -240 0 0 {name=M2T W=4 L=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 -140 0 0 {name=M2C W=4 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -240 0 0 {name=MTT W=4 L=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 -140 0 0 {name=MTC W=4 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -240 0 0 {name=MDT W=4 L=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 -140 0 0 {name=MDC W=4 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -240 0 0 {name=MOT W=4 L=10 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 -140 0 0 {name=MOC W=4 L=1 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pnp_05v5.sym} 0 400 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 -20 0 0 {name=R1 L=81.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 80 0 0 {name=R2 L=81.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 180 0 0 {name=R3 L=81.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 220 280 0 0 {name=R4 L=81.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {sky130_fd_pr/pnp_05v5.sym} 200 400 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 20 0 0 {name=MA W=20 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 20 0 0 {name=MB W=20 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 330 0 0 {name=MC W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 330 0 0 {name=MD W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 330 0 0 {name=ME W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 150 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 -140 0 0 {name=MS2 W=0.42 L=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 -140 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1220 120 0 0 {name=CX model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {iopin.sym} -120 -300 2 0 {name=p1 lab=VDD}
C {iopin.sym} -120 470 2 0 {name=p2 lab=VSS}
C {iopin.sym} 1080 -60 0 0 {name=p3 lab=IOUT}
C {lab_pin.sym} 20 -210 2 0 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 -270 0 0 {name=l2 sig_type=std_logic lab=O}
C {lab_pin.sym} 50 -240 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 50 -140 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -210 2 0 {name=l5 sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 -270 0 0 {name=l6 sig_type=std_logic lab=O}
C {lab_pin.sym} 250 -240 2 0 {name=l7 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 250 -140 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 520 -210 2 0 {name=l9 sig_type=std_logic lab=NT}
C {lab_pin.sym} 480 -270 0 0 {name=l10 sig_type=std_logic lab=O}
C {lab_pin.sym} 550 -240 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 550 -140 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -210 2 0 {name=l13 sig_type=std_logic lab=ND}
C {lab_pin.sym} 780 -270 0 0 {name=l14 sig_type=std_logic lab=O}
C {lab_pin.sym} 850 -240 2 0 {name=l15 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 850 -140 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 -210 2 0 {name=l17 sig_type=std_logic lab=NO}
C {lab_pin.sym} 980 -270 0 0 {name=l18 sig_type=std_logic lab=O}
C {lab_pin.sym} 1050 -240 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1050 -140 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -60 2 0 {name=l21 sig_type=std_logic lab=A}
C {lab_pin.sym} 170 -20 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 80 0 0 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 180 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 170 280 0 0 {name=l25 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 -80 2 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 220 10 2 0 {name=l27 sig_type=std_logic lab=R1}
C {lab_pin.sym} 220 110 2 0 {name=l28 sig_type=std_logic lab=R2}
C {lab_pin.sym} 220 210 2 0 {name=l29 sig_type=std_logic lab=R3}
C {lab_pin.sym} 220 310 2 0 {name=l30 sig_type=std_logic lab=C}
C {lab_pin.sym} 520 -40 2 0 {name=l31 sig_type=std_logic lab=T}
C {lab_pin.sym} 450 20 2 0 {name=l32 sig_type=std_logic lab=T}
C {lab_pin.sym} 650 20 2 0 {name=l33 sig_type=std_logic lab=T}
C {lab_pin.sym} 350 20 0 0 {name=l34 sig_type=std_logic lab=A}
C {lab_pin.sym} 550 20 0 0 {name=l35 sig_type=std_logic lab=B}
C {lab_pin.sym} 500 200 2 0 {name=l36 sig_type=std_logic lab=D1}
C {lab_pin.sym} 620 150 2 0 {name=l37 sig_type=std_logic lab=E}
C {lab_pin.sym} 450 330 2 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 650 330 2 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 740 330 0 0 {name=l40 sig_type=std_logic lab=E}
C {lab_pin.sym} 850 330 2 0 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 900 100 2 0 {name=l42 sig_type=std_logic lab=E}
C {lab_pin.sym} 900 200 2 0 {name=l43 sig_type=std_logic lab=O}
C {lab_pin.sym} 1250 -140 2 0 {name=l44 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1450 -140 2 0 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1150 -140 0 0 {name=l46 sig_type=std_logic lab=O}
C {lab_pin.sym} 1340 0 2 0 {name=l47 sig_type=std_logic lab=X}
C {lab_pin.sym} 1420 0 2 0 {name=l48 sig_type=std_logic lab=E}

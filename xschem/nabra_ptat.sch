v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {nabra_ptat: PTAT core of the Nabra master reference (1:8 pnp pair, PTAT resistor, PMOS-input OTA forcing loop,
self-cascoded PMOS legs, zero-static-current start-up, one 4-unit PMOS output). Sizes: sizing/size.tcl.} -60 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1T W=4 L=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 30 2 0 {name=l1 sig_type=std_logic lab=N1}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=O}
C {lab_pin.sym} 20 -30 2 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 0 2 0 {name=l4 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 120 0 0 {name=M1C W=4 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 20 150 2 0 {name=l5 sig_type=std_logic lab=A}
C {lab_pin.sym} -20 120 0 0 {name=l6 sig_type=std_logic lab=O}
C {lab_pin.sym} 20 90 2 0 {name=l7 sig_type=std_logic lab=N1}
C {lab_pin.sym} 20 120 2 0 {name=l8 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=M2T W=4 L=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 30 2 0 {name=l9 sig_type=std_logic lab=N2}
C {lab_pin.sym} 180 0 0 0 {name=l10 sig_type=std_logic lab=O}
C {lab_pin.sym} 220 -30 2 0 {name=l11 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 0 2 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 120 0 0 {name=M2C W=4 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 220 150 2 0 {name=l13 sig_type=std_logic lab=B}
C {lab_pin.sym} 180 120 0 0 {name=l14 sig_type=std_logic lab=O}
C {lab_pin.sym} 220 90 2 0 {name=l15 sig_type=std_logic lab=N2}
C {lab_pin.sym} 220 120 2 0 {name=l16 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=MTT W=4 L=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 30 2 0 {name=l17 sig_type=std_logic lab=NT}
C {lab_pin.sym} 380 0 0 0 {name=l18 sig_type=std_logic lab=O}
C {lab_pin.sym} 420 -30 2 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 420 0 2 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 120 0 0 {name=MTC W=4 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 420 150 2 0 {name=l21 sig_type=std_logic lab=T}
C {lab_pin.sym} 380 120 0 0 {name=l22 sig_type=std_logic lab=O}
C {lab_pin.sym} 420 90 2 0 {name=l23 sig_type=std_logic lab=NT}
C {lab_pin.sym} 420 120 2 0 {name=l24 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 0 0 0 {name=MDT W=4 L=10 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 30 2 0 {name=l25 sig_type=std_logic lab=ND}
C {lab_pin.sym} 580 0 0 0 {name=l26 sig_type=std_logic lab=O}
C {lab_pin.sym} 620 -30 2 0 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 0 2 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 120 0 0 {name=MDC W=4 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 620 150 2 0 {name=l29 sig_type=std_logic lab=O}
C {lab_pin.sym} 580 120 0 0 {name=l30 sig_type=std_logic lab=O}
C {lab_pin.sym} 620 90 2 0 {name=l31 sig_type=std_logic lab=ND}
C {lab_pin.sym} 620 120 2 0 {name=l32 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=MOT W=4 L=10 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 30 2 0 {name=l33 sig_type=std_logic lab=NO}
C {lab_pin.sym} 780 0 0 0 {name=l34 sig_type=std_logic lab=O}
C {lab_pin.sym} 820 -30 2 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 0 2 0 {name=l36 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 120 0 0 {name=MOC W=4 L=1 nf=1 mult=4 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 820 150 2 0 {name=l37 sig_type=std_logic lab=IOUT}
C {lab_pin.sym} 780 120 0 0 {name=l38 sig_type=std_logic lab=O}
C {lab_pin.sym} 820 90 2 0 {name=l39 sig_type=std_logic lab=NO}
C {lab_pin.sym} 820 120 2 0 {name=l40 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 300 280 0 0 {name=MA W=20 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 310 2 0 {name=l41 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 280 0 0 {name=l42 sig_type=std_logic lab=A}
C {lab_pin.sym} 320 250 2 0 {name=l43 sig_type=std_logic lab=T}
C {lab_pin.sym} 320 280 2 0 {name=l44 sig_type=std_logic lab=T}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 500 280 0 0 {name=MB W=20 L=1 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 310 2 0 {name=l45 sig_type=std_logic lab=E}
C {lab_pin.sym} 480 280 0 0 {name=l46 sig_type=std_logic lab=B}
C {lab_pin.sym} 520 250 2 0 {name=l47 sig_type=std_logic lab=T}
C {lab_pin.sym} 520 280 2 0 {name=l48 sig_type=std_logic lab=T}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 300 440 0 0 {name=MC W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 320 410 2 0 {name=l49 sig_type=std_logic lab=D1}
C {lab_pin.sym} 280 440 0 0 {name=l50 sig_type=std_logic lab=D1}
C {lab_pin.sym} 320 470 2 0 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 440 2 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 500 440 0 0 {name=MD W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 520 410 2 0 {name=l53 sig_type=std_logic lab=E}
C {lab_pin.sym} 480 440 0 0 {name=l54 sig_type=std_logic lab=D1}
C {lab_pin.sym} 520 470 2 0 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 520 440 2 0 {name=l56 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 700 440 0 0 {name=ME W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 720 410 2 0 {name=l57 sig_type=std_logic lab=O}
C {lab_pin.sym} 680 440 0 0 {name=l58 sig_type=std_logic lab=E}
C {lab_pin.sym} 720 470 2 0 {name=l59 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 440 2 0 {name=l60 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pnp_05v5.sym} 0 600 0 0 {name=Q1 model=pnp_05v5_W3p40L3p40 m=1 spiceprefix=X}
C {lab_pin.sym} 20 630 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 600 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 570 2 0 {name=l63 sig_type=std_logic lab=A}
C {sky130_fd_pr/pnp_05v5.sym} 200 600 0 0 {name=Q2 model=pnp_05v5_W3p40L3p40 m=8 spiceprefix=X}
C {lab_pin.sym} 220 630 2 0 {name=l64 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 600 0 0 {name=l65 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 220 570 2 0 {name=l66 sig_type=std_logic lab=C}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 400 600 0 0 {name=R1 L=81.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 2 0 {name=l67 sig_type=std_logic lab=B}
C {lab_pin.sym} 400 630 2 0 {name=l68 sig_type=std_logic lab=R1}
C {lab_pin.sym} 380 600 0 0 {name=l69 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 520 600 0 0 {name=R2 L=81.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 520 570 2 0 {name=l70 sig_type=std_logic lab=R1}
C {lab_pin.sym} 520 630 2 0 {name=l71 sig_type=std_logic lab=R2}
C {lab_pin.sym} 500 600 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 640 600 0 0 {name=R3 L=81.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 640 570 2 0 {name=l73 sig_type=std_logic lab=R2}
C {lab_pin.sym} 640 630 2 0 {name=l74 sig_type=std_logic lab=R3}
C {lab_pin.sym} 620 600 0 0 {name=l75 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 760 600 0 0 {name=R4 L=81.4 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 760 570 2 0 {name=l76 sig_type=std_logic lab=R3}
C {lab_pin.sym} 760 630 2 0 {name=l77 sig_type=std_logic lab=C}
C {lab_pin.sym} 740 600 0 0 {name=l78 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 440 0 0 {name=CC model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 410 2 0 {name=l79 sig_type=std_logic lab=E}
C {lab_pin.sym} 900 470 2 0 {name=l80 sig_type=std_logic lab=O}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 280 0 0 {name=MS1 W=0.42 L=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1020 310 2 0 {name=l81 sig_type=std_logic lab=E}
C {lab_pin.sym} 980 280 0 0 {name=l82 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 250 2 0 {name=l83 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1020 280 2 0 {name=l84 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 280 0 0 {name=MS2 W=0.42 L=20 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1220 310 2 0 {name=l85 sig_type=std_logic lab=X}
C {lab_pin.sym} 1180 280 0 0 {name=l86 sig_type=std_logic lab=O}
C {lab_pin.sym} 1220 250 2 0 {name=l87 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1220 280 2 0 {name=l88 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 440 0 0 {name=CX model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 410 2 0 {name=l89 sig_type=std_logic lab=X}
C {lab_pin.sym} 1200 470 2 0 {name=l90 sig_type=std_logic lab=VSS}
C {iopin.sym} -200 -120 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -80 0 0 {name=p2 lab=VSS}
C {iopin.sym} -200 -40 0 0 {name=p3 lab=IOUT}

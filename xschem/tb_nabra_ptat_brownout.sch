v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_nabra_ptat_brownout: re-arm bench: slow supply ramps and brown-outs; the supply waveform of each case is set by bench/brownout.control.} -200 -290 0 0 0.3 0.3 {}
T {Load: the ammeter VOUT (0 V) in series with a diode-connected nfet_g5v0d10v5 (W 4 L 4) to ground, the input of a current mirror as the block drives in use.} -200 -260 0 0 0.3 0.3 {}
T {It only sinks current out of IOUT (no stored energy, no source): with the rail below the output, it cannot push current back into the block, as a 0.9 V source would.} -200 -230 0 0 0.3 0.3 {}
T {Stimulus only: the measurements are in bench/, the limits in spec/.} -200 -200 0 0 0.3 0.3 {}
C {nabra_ptat.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 200 -60 0 0 {name=l1 lab=vdd}
C {gnd.sym} 200 60 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 280 0 2 0 {name=l3 lab=iout}
C {vsource.sym} 0 0 0 0 {name=VDD value="dc 0 pwl(0 0 1 0)" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l5 lab=GND}
C {vsource.sym} 400 0 0 0 {name=VOUT value=0 savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l6 lab=iout}
C {lab_pin.sym} 400 30 0 0 {name=l7 lab=load}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 580 60 0 0 {name=MLOAD W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 600 30 2 0 {name=l8 lab=load}
C {lab_pin.sym} 560 60 0 0 {name=l9 lab=load}
C {gnd.sym} 600 90 0 0 {name=l10 lab=GND}
C {lab_pin.sym} 600 60 2 0 {name=l11 lab=GND}
T {Tree outputs: each through its own ammeter (VSRC1..4, VSNK1..4, 0 V) into a load like IOUT's: a diode-connected nfet (W 4 L 4) to ground under each source output, a diode-connected pfet (W 4 L 4) from the rail over each sink output.} -200 -170 0 0 0.3 0.3 {}
C {lab_pin.sym} 280 -40 2 0 {name=l12 sig_type=std_logic lab=src1}
C {lab_pin.sym} 280 -30 2 0 {name=l13 sig_type=std_logic lab=src2}
C {lab_pin.sym} 280 -20 2 0 {name=l14 sig_type=std_logic lab=src3}
C {lab_pin.sym} 280 -10 2 0 {name=l15 sig_type=std_logic lab=src4}
C {lab_pin.sym} 280 10 2 0 {name=l16 sig_type=std_logic lab=snk1}
C {lab_pin.sym} 280 20 2 0 {name=l17 sig_type=std_logic lab=snk2}
C {lab_pin.sym} 280 30 2 0 {name=l18 sig_type=std_logic lab=snk3}
C {lab_pin.sym} 280 40 2 0 {name=l19 sig_type=std_logic lab=snk4}
C {vsource.sym} 800 200 0 0 {name=VSRC1 value=0 savecurrent=false}
C {lab_pin.sym} 800 170 2 0 {name=l20 sig_type=std_logic lab=src1}
C {lab_pin.sym} 800 230 2 0 {name=l21 sig_type=std_logic lab=ld_src1}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 980 260 0 0 {name=MLSRC1 W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1000 230 2 0 {name=l22 sig_type=std_logic lab=ld_src1}
C {lab_pin.sym} 960 260 0 0 {name=l23 sig_type=std_logic lab=ld_src1}
C {gnd.sym} 1000 290 0 0 {name=l24 lab=GND}
C {lab_pin.sym} 1000 260 2 0 {name=l25 sig_type=std_logic lab=GND}
C {vsource.sym} 1100 200 0 0 {name=VSRC2 value=0 savecurrent=false}
C {lab_pin.sym} 1100 170 2 0 {name=l26 sig_type=std_logic lab=src2}
C {lab_pin.sym} 1100 230 2 0 {name=l27 sig_type=std_logic lab=ld_src2}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1280 260 0 0 {name=MLSRC2 W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1300 230 2 0 {name=l28 sig_type=std_logic lab=ld_src2}
C {lab_pin.sym} 1260 260 0 0 {name=l29 sig_type=std_logic lab=ld_src2}
C {gnd.sym} 1300 290 0 0 {name=l30 lab=GND}
C {lab_pin.sym} 1300 260 2 0 {name=l31 sig_type=std_logic lab=GND}
C {vsource.sym} 1400 200 0 0 {name=VSRC3 value=0 savecurrent=false}
C {lab_pin.sym} 1400 170 2 0 {name=l32 sig_type=std_logic lab=src3}
C {lab_pin.sym} 1400 230 2 0 {name=l33 sig_type=std_logic lab=ld_src3}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1580 260 0 0 {name=MLSRC3 W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1600 230 2 0 {name=l34 sig_type=std_logic lab=ld_src3}
C {lab_pin.sym} 1560 260 0 0 {name=l35 sig_type=std_logic lab=ld_src3}
C {gnd.sym} 1600 290 0 0 {name=l36 lab=GND}
C {lab_pin.sym} 1600 260 2 0 {name=l37 sig_type=std_logic lab=GND}
C {vsource.sym} 1700 200 0 0 {name=VSRC4 value=0 savecurrent=false}
C {lab_pin.sym} 1700 170 2 0 {name=l38 sig_type=std_logic lab=src4}
C {lab_pin.sym} 1700 230 2 0 {name=l39 sig_type=std_logic lab=ld_src4}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1880 260 0 0 {name=MLSRC4 W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 1900 230 2 0 {name=l40 sig_type=std_logic lab=ld_src4}
C {lab_pin.sym} 1860 260 0 0 {name=l41 sig_type=std_logic lab=ld_src4}
C {gnd.sym} 1900 290 0 0 {name=l42 lab=GND}
C {lab_pin.sym} 1900 260 2 0 {name=l43 sig_type=std_logic lab=GND}
C {vsource.sym} 2000 200 0 0 {name=VSNK1 value=0 savecurrent=false}
C {lab_pin.sym} 2000 170 2 0 {name=l44 sig_type=std_logic lab=ld_snk1}
C {lab_pin.sym} 2000 230 2 0 {name=l45 sig_type=std_logic lab=snk1}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2180 140 0 0 {name=MLSNK1 W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2200 170 2 0 {name=l46 sig_type=std_logic lab=ld_snk1}
C {lab_pin.sym} 2160 140 0 0 {name=l47 sig_type=std_logic lab=ld_snk1}
C {lab_pin.sym} 2200 110 2 0 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2200 140 2 0 {name=l49 sig_type=std_logic lab=vdd}
C {vsource.sym} 2300 200 0 0 {name=VSNK2 value=0 savecurrent=false}
C {lab_pin.sym} 2300 170 2 0 {name=l50 sig_type=std_logic lab=ld_snk2}
C {lab_pin.sym} 2300 230 2 0 {name=l51 sig_type=std_logic lab=snk2}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2480 140 0 0 {name=MLSNK2 W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2500 170 2 0 {name=l52 sig_type=std_logic lab=ld_snk2}
C {lab_pin.sym} 2460 140 0 0 {name=l53 sig_type=std_logic lab=ld_snk2}
C {lab_pin.sym} 2500 110 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2500 140 2 0 {name=l55 sig_type=std_logic lab=vdd}
C {vsource.sym} 2600 200 0 0 {name=VSNK3 value=0 savecurrent=false}
C {lab_pin.sym} 2600 170 2 0 {name=l56 sig_type=std_logic lab=ld_snk3}
C {lab_pin.sym} 2600 230 2 0 {name=l57 sig_type=std_logic lab=snk3}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2780 140 0 0 {name=MLSNK3 W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 2800 170 2 0 {name=l58 sig_type=std_logic lab=ld_snk3}
C {lab_pin.sym} 2760 140 0 0 {name=l59 sig_type=std_logic lab=ld_snk3}
C {lab_pin.sym} 2800 110 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2800 140 2 0 {name=l61 sig_type=std_logic lab=vdd}
C {vsource.sym} 2900 200 0 0 {name=VSNK4 value=0 savecurrent=false}
C {lab_pin.sym} 2900 170 2 0 {name=l62 sig_type=std_logic lab=ld_snk4}
C {lab_pin.sym} 2900 230 2 0 {name=l63 sig_type=std_logic lab=snk4}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3080 140 0 0 {name=MLSNK4 W=4 L=4 nf=1 mult=1 ad="expr('int((@nf + 1)/2) * @W / @nf * 0.29')" pd="expr('2*int((@nf + 1)/2) * (@W / @nf + 0.29)')" as="expr('int((@nf + 2)/2) * @W / @nf * 0.29')" ps="expr('2*int((@nf + 2)/2) * (@W / @nf + 0.29)')" nrd="expr('0.29 / @W ')" nrs="expr('0.29 / @W ')" sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {lab_pin.sym} 3100 170 2 0 {name=l64 sig_type=std_logic lab=ld_snk4}
C {lab_pin.sym} 3060 140 0 0 {name=l65 sig_type=std_logic lab=ld_snk4}
C {lab_pin.sym} 3100 110 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3100 140 2 0 {name=l67 sig_type=std_logic lab=vdd}

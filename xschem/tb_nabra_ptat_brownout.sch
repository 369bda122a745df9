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

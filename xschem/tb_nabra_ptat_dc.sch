v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_nabra_ptat_dc: DC bench: supply VDD (its staircase and dc value set by bench/dc.control), output held by VOUT at 0.9 V (swept for compliance).} -200 -260 0 0 0.3 0.3 {}
T {Stimulus only: the measurements are in bench/, the limits in spec/.} -200 -230 0 0 0.3 0.3 {}
C {nabra_ptat.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 200 -60 0 0 {name=l1 lab=vdd}
C {gnd.sym} 200 60 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 280 0 2 0 {name=l3 lab=iout}
C {vsource.sym} 0 0 0 0 {name=VDD value="dc 1.8 pwl(0 1.8 1 1.8)" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l5 lab=GND}
C {vsource.sym} 400 0 0 0 {name=VOUT value="dc 0.9 pwl(0 0.9 1 0.9)" savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l6 lab=iout}
C {gnd.sym} 400 30 0 0 {name=l7 lab=GND}
C {code_shown.sym} -200 120 0 0 {name=NODESETS only_toplevel=false value="* The core has a zero-current DC solution besides the running one (the start-up acts only on
* a supply ramp): start the DC solver near the running state on the loop nodes, which sit at
* about the same voltage at every supply (the gate line O and the start-up node X do not).
.nodeset v(x1.E)=0.62 v(x1.D1)=0.66 v(x1.A)=0.62 v(x1.B)=0.63 v(x1.T)=1.45"}
T {Tree outputs: ISRC1..4 and ISNK1..4 each held at 0.9 V by its own source (VSRC1..4, VSNK1..4), as IOUT is by VOUT.} -200 -200 0 0 0.3 0.3 {}
C {lab_pin.sym} 280 -40 2 0 {name=l8 sig_type=std_logic lab=src1}
C {lab_pin.sym} 280 -30 2 0 {name=l9 sig_type=std_logic lab=src2}
C {lab_pin.sym} 280 -20 2 0 {name=l10 sig_type=std_logic lab=src3}
C {lab_pin.sym} 280 -10 2 0 {name=l11 sig_type=std_logic lab=src4}
C {lab_pin.sym} 280 10 2 0 {name=l12 sig_type=std_logic lab=snk1}
C {lab_pin.sym} 280 20 2 0 {name=l13 sig_type=std_logic lab=snk2}
C {lab_pin.sym} 280 30 2 0 {name=l14 sig_type=std_logic lab=snk3}
C {lab_pin.sym} 280 40 2 0 {name=l15 sig_type=std_logic lab=snk4}
C {vsource.sym} 600 200 0 0 {name=VSRC1 value="dc 0.9 pwl(0 0.9 1 0.9)" savecurrent=false}
C {lab_pin.sym} 600 170 2 0 {name=l16 sig_type=std_logic lab=src1}
C {gnd.sym} 600 230 0 0 {name=l17 lab=GND}
C {vsource.sym} 720 200 0 0 {name=VSRC2 value="dc 0.9 pwl(0 0.9 1 0.9)" savecurrent=false}
C {lab_pin.sym} 720 170 2 0 {name=l18 sig_type=std_logic lab=src2}
C {gnd.sym} 720 230 0 0 {name=l19 lab=GND}
C {vsource.sym} 840 200 0 0 {name=VSRC3 value="dc 0.9 pwl(0 0.9 1 0.9)" savecurrent=false}
C {lab_pin.sym} 840 170 2 0 {name=l20 sig_type=std_logic lab=src3}
C {gnd.sym} 840 230 0 0 {name=l21 lab=GND}
C {vsource.sym} 960 200 0 0 {name=VSRC4 value="dc 0.9 pwl(0 0.9 1 0.9)" savecurrent=false}
C {lab_pin.sym} 960 170 2 0 {name=l22 sig_type=std_logic lab=src4}
C {gnd.sym} 960 230 0 0 {name=l23 lab=GND}
C {vsource.sym} 1080 200 0 0 {name=VSNK1 value="dc 0.9 pwl(0 0.9 1 0.9)" savecurrent=false}
C {lab_pin.sym} 1080 170 2 0 {name=l24 sig_type=std_logic lab=snk1}
C {gnd.sym} 1080 230 0 0 {name=l25 lab=GND}
C {vsource.sym} 1200 200 0 0 {name=VSNK2 value="dc 0.9 pwl(0 0.9 1 0.9)" savecurrent=false}
C {lab_pin.sym} 1200 170 2 0 {name=l26 sig_type=std_logic lab=snk2}
C {gnd.sym} 1200 230 0 0 {name=l27 lab=GND}
C {vsource.sym} 1320 200 0 0 {name=VSNK3 value="dc 0.9 pwl(0 0.9 1 0.9)" savecurrent=false}
C {lab_pin.sym} 1320 170 2 0 {name=l28 sig_type=std_logic lab=snk3}
C {gnd.sym} 1320 230 0 0 {name=l29 lab=GND}
C {vsource.sym} 1440 200 0 0 {name=VSNK4 value="dc 0.9 pwl(0 0.9 1 0.9)" savecurrent=false}
C {lab_pin.sym} 1440 170 2 0 {name=l30 sig_type=std_logic lab=snk4}
C {gnd.sym} 1440 230 0 0 {name=l31 lab=GND}

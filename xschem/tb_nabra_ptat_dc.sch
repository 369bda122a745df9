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

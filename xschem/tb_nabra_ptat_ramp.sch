v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {tb_nabra_ptat_ramp: Start-up bench: supply ramps from 0 to vfin in tramp (parameters set by the bench runner), output held at 0.9 V.} -200 -260 0 0 0.3 0.3 {}
T {Stimulus only: the measurements are in bench/, the limits in spec/.} -200 -230 0 0 0.3 0.3 {}
C {nabra_ptat.sym} 200 0 0 0 {name=x1}
C {lab_pin.sym} 200 -60 0 0 {name=l1 lab=vdd}
C {gnd.sym} 200 60 0 0 {name=l2 lab=GND}
C {lab_pin.sym} 280 0 2 0 {name=l3 lab=iout}
C {vsource.sym} 0 0 0 0 {name=VDD value="pwl(0 0 \{tramp\} \{vfin\})" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l4 lab=vdd}
C {gnd.sym} 0 30 0 0 {name=l5 lab=GND}
C {vsource.sym} 400 0 0 0 {name=VOUT value=0.9 savecurrent=false}
C {lab_pin.sym} 400 -30 0 0 {name=l6 lab=iout}
C {gnd.sym} 400 30 0 0 {name=l7 lab=GND}

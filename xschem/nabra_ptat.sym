v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
L 4 0 -60 0 -50 {}
L 4 0 50 0 60 {}
L 4 60 0 80 0 {}
L 4 60 -40 80 -40 {}
L 4 60 -30 80 -30 {}
L 4 60 -20 80 -20 {}
L 4 60 -10 80 -10 {}
L 4 60 10 80 10 {}
L 4 60 20 80 20 {}
L 4 60 30 80 30 {}
L 4 60 40 80 40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=IOUT dir=inout}
B 5 77.5 -42.5 82.5 -37.5 {name=ISRC1 dir=inout}
B 5 77.5 -32.5 82.5 -27.5 {name=ISRC2 dir=inout}
B 5 77.5 -22.5 82.5 -17.5 {name=ISRC3 dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=ISRC4 dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=ISNK1 dir=inout}
B 5 77.5 17.5 82.5 22.5 {name=ISNK2 dir=inout}
B 5 77.5 27.5 82.5 32.5 {name=ISNK3 dir=inout}
B 5 77.5 37.5 82.5 42.5 {name=ISNK4 dir=inout}
T {@symname} -50 -10 0 0 0.25 0.25 {}
T {@name} 65 -65 0 0 0.2 0.2 {}
T {VDD} 5 -55 0 0 0.15 0.15 {}
T {VSS} 5 45 0 0 0.15 0.15 {}
T {IOUT} 55 -4 0 1 0.08 0.08 {}
T {ISRC1} 55 -44 0 1 0.08 0.08 {}
T {ISRC2} 55 -34 0 1 0.08 0.08 {}
T {ISRC3} 55 -24 0 1 0.08 0.08 {}
T {ISRC4} 55 -14 0 1 0.08 0.08 {}
T {ISNK1} 55 6 0 1 0.08 0.08 {}
T {ISNK2} 55 16 0 1 0.08 0.08 {}
T {ISNK3} 55 26 0 1 0.08 0.08 {}
T {ISNK4} 55 36 0 1 0.08 0.08 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -220 80 -220 {}
L 4 -80 260 80 260 {}
L 4 -80 -220 -80 260 {}
L 4 80 -220 80 260 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=CLK dir=in}
L 4 -100 0 -80 0 {}
T {CLK} -75 -6 0 0 0.2 0.2 {}
B 5 97.5 -202.5 102.5 -197.5 {name=P1 dir=out}
L 4 80 -200 100 -200 {}
T {P1} 75 -206 0 1 0.2 0.2 {}
B 5 97.5 -182.5 102.5 -177.5 {name=P1B dir=out}
L 4 80 -180 100 -180 {}
T {P1B} 75 -186 0 1 0.2 0.2 {}
B 5 97.5 -162.5 102.5 -157.5 {name=P1D dir=out}
L 4 80 -160 100 -160 {}
T {P1D} 75 -166 0 1 0.2 0.2 {}
B 5 97.5 -142.5 102.5 -137.5 {name=P1DB dir=out}
L 4 80 -140 100 -140 {}
T {P1DB} 75 -146 0 1 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=P2 dir=out}
L 4 80 -120 100 -120 {}
T {P2} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=P2B dir=out}
L 4 80 -100 100 -100 {}
T {P2B} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=P2D dir=out}
L 4 80 -80 100 -80 {}
T {P2D} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=P2DB dir=out}
L 4 80 -60 100 -60 {}
T {P2DB} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=R1A dir=out}
L 4 80 -40 100 -40 {}
T {R1A} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=R1AB dir=out}
L 4 80 -20 100 -20 {}
T {R1AB} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=T1 dir=out}
L 4 80 0 100 0 {}
T {T1} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=T1B dir=out}
L 4 80 20 100 20 {}
T {T1B} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=RST1B dir=out}
L 4 80 40 100 40 {}
T {RST1B} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=E1 dir=out}
L 4 80 60 100 60 {}
T {E1} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=E1B dir=out}
L 4 80 80 100 80 {}
T {E1B} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=R2 dir=out}
L 4 80 100 100 100 {}
T {R2} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=RST2B dir=out}
L 4 80 120 100 120 {}
T {RST2B} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=E2 dir=out}
L 4 80 140 100 140 {}
T {E2} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=E2B dir=out}
L 4 80 160 100 160 {}
T {E2B} 75 154 0 1 0.2 0.2 {}
B 5 97.5 177.5 102.5 182.5 {name=HOLD dir=out}
L 4 80 180 100 180 {}
T {HOLD} 75 174 0 1 0.2 0.2 {}
B 5 97.5 197.5 102.5 202.5 {name=HOLDB dir=out}
L 4 80 200 100 200 {}
T {HOLDB} 75 194 0 1 0.2 0.2 {}
B 5 97.5 217.5 102.5 222.5 {name=DMP1B dir=out}
L 4 80 220 100 220 {}
T {DMP1B} 75 214 0 1 0.2 0.2 {}
B 5 97.5 237.5 102.5 242.5 {name=DMP2B dir=out}
L 4 80 240 100 240 {}
T {DMP2B} 75 234 0 1 0.2 0.2 {}
B 5 -2.5 -242.5 2.5 -237.5 {name=VDD dir=inout}
L 4 0 -240 0 -220 {}
T {VDD} 5 -215 0 0 0.2 0.2 {}
B 5 -2.5 277.5 2.5 282.5 {name=VSS dir=inout}
L 4 0 260 0 280 {}
T {VSS} 5 240 0 0 0.2 0.2 {}
T {@symname} -75 -250 0 0 0.2 0.2 {}
T {@name} -75 -265 0 0 0.2 0.2 {}

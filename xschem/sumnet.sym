v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -160 80 -160 {}
L 4 -80 180 80 180 {}
L 4 -80 -160 -80 180 {}
L 4 80 -160 80 180 {}
B 5 -102.5 -142.5 -97.5 -137.5 {name=INP dir=in}
L 4 -100 -140 -80 -140 {}
T {INP} -75 -146 0 0 0.2 0.2 {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=INN dir=in}
L 4 -100 -120 -80 -120 {}
T {INN} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=X1P dir=in}
L 4 -100 -100 -80 -100 {}
T {X1P} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=X1N dir=in}
L 4 -100 -80 -80 -80 {}
T {X1N} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=X2P dir=in}
L 4 -100 -60 -80 -60 {}
T {X2P} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=X2N dir=in}
L 4 -100 -40 -80 -40 {}
T {X2N} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=SUMP dir=out}
L 4 80 -100 100 -100 {}
T {SUMP} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=SUMN dir=out}
L 4 80 -80 100 -80 {}
T {SUMN} 75 -86 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VCM dir=in}
L 4 -100 0 -80 0 {}
T {VCM} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=P1 dir=in}
L 4 -100 20 -80 20 {}
T {P1} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=P1B dir=in}
L 4 -100 40 -80 40 {}
T {P1B} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=P1D dir=in}
L 4 -100 60 -80 60 {}
T {P1D} -75 54 0 0 0.2 0.2 {}
B 5 -102.5 77.5 -97.5 82.5 {name=P1DB dir=in}
L 4 -100 80 -80 80 {}
T {P1DB} -75 74 0 0 0.2 0.2 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T1 dir=in}
L 4 -100 100 -80 100 {}
T {T1} -75 94 0 0 0.2 0.2 {}
B 5 -102.5 117.5 -97.5 122.5 {name=T1B dir=in}
L 4 -100 120 -80 120 {}
T {T1B} -75 114 0 0 0.2 0.2 {}
B 5 -102.5 137.5 -97.5 142.5 {name=R1A dir=in}
L 4 -100 140 -80 140 {}
T {R1A} -75 134 0 0 0.2 0.2 {}
B 5 -102.5 157.5 -97.5 162.5 {name=R1AB dir=in}
L 4 -100 160 -80 160 {}
T {R1AB} -75 154 0 0 0.2 0.2 {}
B 5 -2.5 -182.5 2.5 -177.5 {name=VDD dir=inout}
L 4 0 -180 0 -160 {}
T {VDD} -10 -156 0 0 0.2 0.2 {}
B 5 -2.5 197.5 2.5 202.5 {name=VSS dir=inout}
L 4 0 180 0 200 {}
T {VSS} -10 162 0 0 0.2 0.2 {}
T {@symname} -80 -185 0 0 0.25 0.25 {}
T {@name} 10 184 0 0 0.25 0.25 {}

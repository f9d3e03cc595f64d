v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 140 {}
L 4 100 140 -100 140 {}
L 4 -100 140 -100 -140 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=OUTP dir=in}
L 4 -120 -120 -100 -120 {}
T {OUTP} -95 -126 0 0 0.15 0.15 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=OUTN dir=in}
L 4 -120 -100 -100 -100 {}
T {OUTN} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=VSH dir=in}
L 4 -120 -70 -100 -70 {}
T {VSH} -95 -76 0 0 0.15 0.15 {}
B 5 -122.5 -52.5 -117.5 -47.5 {name=VSL dir=in}
L 4 -120 -50 -100 -50 {}
T {VSL} -95 -56 0 0 0.15 0.15 {}
B 5 -122.5 -37.5 -117.5 -32.5 {name=VPRE dir=in}
L 4 -120 -35 -100 -35 {}
T {VPRE} -95 -41 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=R1A dir=in}
L 4 -120 -20 -100 -20 {}
T {R1A} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=P2 dir=in}
L 4 -120 0 -100 0 {}
T {P2} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=P2B dir=in}
L 4 -120 20 -100 20 {}
T {P2B} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=P1 dir=in}
L 4 -120 40 -100 40 {}
T {P1} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=P1B dir=in}
L 4 -120 60 -100 60 {}
T {P1B} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 87.5 -117.5 92.5 {name=HOLD dir=in}
L 4 -120 90 -100 90 {}
T {HOLD} -95 84 0 0 0.15 0.15 {}
B 5 -122.5 107.5 -117.5 112.5 {name=HOLDB dir=in}
L 4 -120 110 -100 110 {}
T {HOLDB} -95 104 0 0 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=VBA dir=out}
L 4 100 -100 120 -100 {}
T {VBA} 95 -106 0 1 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=TRIM dir=out}
L 4 100 -60 120 -60 {}
T {TRIM} 95 -66 0 1 0.15 0.15 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=VDD dir=inout}
L 4 0 -160 0 -140 {}
T {VDD} -10 -135 0 0 0.15 0.15 {}
B 5 -2.5 157.5 2.5 162.5 {name=VSS dir=inout}
L 4 0 140 0 160 {}
T {VSS} -10 125 0 0 0.15 0.15 {}
T {@symname} -35 -10 0 0 0.25 0.25 {}
T {@name} 105 -160 0 0 0.2 0.2 {}

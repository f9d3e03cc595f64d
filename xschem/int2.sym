v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 410 60 410 {}
L 4 -60 -10 -60 410 {}
L 4 60 -10 60 410 {}
B 5 -82.5 7.5 -77.5 12.5 {name=X1P dir=inout}
L 4 -80 10 -60 10 {}
T {X1P} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=X1N dir=inout}
L 4 -80 30 -60 30 {}
T {X1N} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=OUTP dir=inout}
L 4 -80 50 -60 50 {}
T {OUTP} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=OUTN dir=inout}
L 4 -80 70 -60 70 {}
T {OUTN} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=X dir=inout}
L 4 -80 90 -60 90 {}
T {X} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VCMI dir=inout}
L 4 -80 110 -60 110 {}
T {VCMI} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=VBN2 dir=inout}
L 4 -80 130 -60 130 {}
T {VBN2} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VBA2 dir=inout}
L 4 -80 150 -60 150 {}
T {VBA2} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=VBX dir=inout}
L 4 -80 170 -60 170 {}
T {VBX} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=P1 dir=inout}
L 4 -80 190 -60 190 {}
T {P1} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=P1DB dir=inout}
L 4 -80 210 -60 210 {}
T {P1DB} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=P2 dir=inout}
L 4 -80 230 -60 230 {}
T {P2} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=P2DB dir=inout}
L 4 -80 250 -60 250 {}
T {P2DB} -55 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=RST2B dir=inout}
L 4 -80 270 -60 270 {}
T {RST2B} -55 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=E2 dir=inout}
L 4 -80 290 -60 290 {}
T {E2} -55 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=E2B dir=inout}
L 4 -80 310 -60 310 {}
T {E2B} -55 304 0 0 0.15 0.15 {}
B 5 -82.5 327.5 -77.5 332.5 {name=HOLD dir=inout}
L 4 -80 330 -60 330 {}
T {HOLD} -55 324 0 0 0.15 0.15 {}
B 5 -82.5 347.5 -77.5 352.5 {name=HOLDB dir=inout}
L 4 -80 350 -60 350 {}
T {HOLDB} -55 344 0 0 0.15 0.15 {}
B 5 -82.5 367.5 -77.5 372.5 {name=VDD dir=inout}
L 4 -80 370 -60 370 {}
T {VDD} -55 364 0 0 0.15 0.15 {}
B 5 -82.5 387.5 -77.5 392.5 {name=VSS dir=inout}
L 4 -80 390 -60 390 {}
T {VSS} -55 384 0 0 0.15 0.15 {}
T {@symname} 0 -30 0 0 0.2 0.2 {}
T {@name} 0 -45 0 0 0.2 0.2 {}

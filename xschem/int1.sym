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
L 4 -60 610 60 610 {}
L 4 -60 -10 -60 610 {}
L 4 60 -10 60 610 {}
B 5 -82.5 7.5 -77.5 12.5 {name=INP dir=inout}
L 4 -80 10 -60 10 {}
T {INP} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=inout}
L 4 -80 30 -60 30 {}
T {INN} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VREFP dir=inout}
L 4 -80 50 -60 50 {}
T {VREFP} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VREFN dir=inout}
L 4 -80 70 -60 70 {}
T {VREFN} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=D dir=inout}
L 4 -80 90 -60 90 {}
T {D} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=DB dir=inout}
L 4 -80 110 -60 110 {}
T {DB} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=X2P dir=inout}
L 4 -80 130 -60 130 {}
T {X2P} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=X2N dir=inout}
L 4 -80 150 -60 150 {}
T {X2N} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=OUTP dir=inout}
L 4 -80 170 -60 170 {}
T {OUTP} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=OUTN dir=inout}
L 4 -80 190 -60 190 {}
T {OUTN} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=X dir=inout}
L 4 -80 210 -60 210 {}
T {X} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=VCMI dir=inout}
L 4 -80 230 -60 230 {}
T {VCMI} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=VSH dir=inout}
L 4 -80 250 -60 250 {}
T {VSH} -55 244 0 0 0.15 0.15 {}
B 5 -82.5 267.5 -77.5 272.5 {name=VSL dir=inout}
L 4 -80 270 -60 270 {}
T {VSL} -55 264 0 0 0.15 0.15 {}
B 5 -82.5 287.5 -77.5 292.5 {name=VBN dir=inout}
L 4 -80 290 -60 290 {}
T {VBN} -55 284 0 0 0.15 0.15 {}
B 5 -82.5 307.5 -77.5 312.5 {name=VBX dir=inout}
L 4 -80 310 -60 310 {}
T {VBX} -55 304 0 0 0.15 0.15 {}
B 5 -82.5 327.5 -77.5 332.5 {name=P1 dir=inout}
L 4 -80 330 -60 330 {}
T {P1} -55 324 0 0 0.15 0.15 {}
B 5 -82.5 347.5 -77.5 352.5 {name=P1B dir=inout}
L 4 -80 350 -60 350 {}
T {P1B} -55 344 0 0 0.15 0.15 {}
B 5 -82.5 367.5 -77.5 372.5 {name=P1D dir=inout}
L 4 -80 370 -60 370 {}
T {P1D} -55 364 0 0 0.15 0.15 {}
B 5 -82.5 387.5 -77.5 392.5 {name=P1DB dir=inout}
L 4 -80 390 -60 390 {}
T {P1DB} -55 384 0 0 0.15 0.15 {}
B 5 -82.5 407.5 -77.5 412.5 {name=P2 dir=inout}
L 4 -80 410 -60 410 {}
T {P2} -55 404 0 0 0.15 0.15 {}
B 5 -82.5 427.5 -77.5 432.5 {name=T1 dir=inout}
L 4 -80 430 -60 430 {}
T {T1} -55 424 0 0 0.15 0.15 {}
B 5 -82.5 447.5 -77.5 452.5 {name=T1B dir=inout}
L 4 -80 450 -60 450 {}
T {T1B} -55 444 0 0 0.15 0.15 {}
B 5 -82.5 467.5 -77.5 472.5 {name=RST1B dir=inout}
L 4 -80 470 -60 470 {}
T {RST1B} -55 464 0 0 0.15 0.15 {}
B 5 -82.5 487.5 -77.5 492.5 {name=E1 dir=inout}
L 4 -80 490 -60 490 {}
T {E1} -55 484 0 0 0.15 0.15 {}
B 5 -82.5 507.5 -77.5 512.5 {name=E1B dir=inout}
L 4 -80 510 -60 510 {}
T {E1B} -55 504 0 0 0.15 0.15 {}
B 5 -82.5 527.5 -77.5 532.5 {name=HOLD dir=inout}
L 4 -80 530 -60 530 {}
T {HOLD} -55 524 0 0 0.15 0.15 {}
B 5 -82.5 547.5 -77.5 552.5 {name=HOLDB dir=inout}
L 4 -80 550 -60 550 {}
T {HOLDB} -55 544 0 0 0.15 0.15 {}
B 5 -82.5 567.5 -77.5 572.5 {name=VDD dir=inout}
L 4 -80 570 -60 570 {}
T {VDD} -55 564 0 0 0.15 0.15 {}
B 5 -82.5 587.5 -77.5 592.5 {name=VSS dir=inout}
L 4 -80 590 -60 590 {}
T {VSS} -55 584 0 0 0.15 0.15 {}
T {@symname} 0 -30 0 0 0.2 0.2 {}
T {@name} 0 -45 0 0 0.2 0.2 {}

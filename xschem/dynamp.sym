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
L 4 -60 270 60 270 {}
L 4 -60 -10 -60 270 {}
L 4 60 -10 60 270 {}
B 5 -82.5 7.5 -77.5 12.5 {name=INP dir=inout}
L 4 -80 10 -60 10 {}
T {INP} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=INN dir=inout}
L 4 -80 30 -60 30 {}
T {INN} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=OUTP dir=inout}
L 4 -80 50 -60 50 {}
T {OUTP} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=OUTN dir=inout}
L 4 -80 70 -60 70 {}
T {OUTN} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=X dir=inout}
L 4 -80 90 -60 90 {}
T {X} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=EN dir=inout}
L 4 -80 110 -60 110 {}
T {EN} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=ENB dir=inout}
L 4 -80 130 -60 130 {}
T {ENB} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=RSTB dir=inout}
L 4 -80 150 -60 150 {}
T {RSTB} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=VBN dir=inout}
L 4 -80 170 -60 170 {}
T {VBN} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=VBA dir=inout}
L 4 -80 190 -60 190 {}
T {VBA} -55 184 0 0 0.15 0.15 {}
B 5 -82.5 207.5 -77.5 212.5 {name=VBX dir=inout}
L 4 -80 210 -60 210 {}
T {VBX} -55 204 0 0 0.15 0.15 {}
B 5 -82.5 227.5 -77.5 232.5 {name=VDD dir=inout}
L 4 -80 230 -60 230 {}
T {VDD} -55 224 0 0 0.15 0.15 {}
B 5 -82.5 247.5 -77.5 252.5 {name=VSS dir=inout}
L 4 -80 250 -60 250 {}
T {VSS} -55 244 0 0 0.15 0.15 {}
T {@symname} 0 -30 0 0 0.2 0.2 {}
T {@name} 0 -45 0 0 0.2 0.2 {}

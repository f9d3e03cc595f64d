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
L 4 -60 210 60 210 {}
L 4 -60 -10 -60 210 {}
L 4 60 -10 60 210 {}
B 5 -82.5 7.5 -77.5 12.5 {name=IBIAS dir=inout}
L 4 -80 10 -60 10 {}
T {IBIAS} -55 4 0 0 0.15 0.15 {}
B 5 -82.5 27.5 -77.5 32.5 {name=VBN dir=inout}
L 4 -80 30 -60 30 {}
T {VBN} -55 24 0 0 0.15 0.15 {}
B 5 -82.5 47.5 -77.5 52.5 {name=VBN2 dir=inout}
L 4 -80 50 -60 50 {}
T {VBN2} -55 44 0 0 0.15 0.15 {}
B 5 -82.5 67.5 -77.5 72.5 {name=VBA2 dir=inout}
L 4 -80 70 -60 70 {}
T {VBA2} -55 64 0 0 0.15 0.15 {}
B 5 -82.5 87.5 -77.5 92.5 {name=VBX dir=inout}
L 4 -80 90 -60 90 {}
T {VBX} -55 84 0 0 0.15 0.15 {}
B 5 -82.5 107.5 -77.5 112.5 {name=VCMI dir=inout}
L 4 -80 110 -60 110 {}
T {VCMI} -55 104 0 0 0.15 0.15 {}
B 5 -82.5 127.5 -77.5 132.5 {name=VSH dir=inout}
L 4 -80 130 -60 130 {}
T {VSH} -55 124 0 0 0.15 0.15 {}
B 5 -82.5 147.5 -77.5 152.5 {name=VSL dir=inout}
L 4 -80 150 -60 150 {}
T {VSL} -55 144 0 0 0.15 0.15 {}
B 5 -82.5 167.5 -77.5 172.5 {name=VDD dir=inout}
L 4 -80 170 -60 170 {}
T {VDD} -55 164 0 0 0.15 0.15 {}
B 5 -82.5 187.5 -77.5 192.5 {name=VSS dir=inout}
L 4 -80 190 -60 190 {}
T {VSS} -55 184 0 0 0.15 0.15 {}
T {@symname} 0 -30 0 0 0.2 0.2 {}
T {@name} 0 -45 0 0 0.2 0.2 {}

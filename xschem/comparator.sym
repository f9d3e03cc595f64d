v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=INP dir=in}
L 4 -100 -40 -80 -40 {}
T {INP} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=INN dir=in}
L 4 -100 -20 -80 -20 {}
T {INN} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=CK dir=in}
L 4 -100 30 -80 30 {}
T {CK} -75 24 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=D dir=out}
L 4 80 -40 100 -40 {}
T {D} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DB dir=out}
L 4 80 -20 100 -20 {}
T {DB} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=DOUT dir=out}
L 4 80 30 100 30 {}
T {DOUT} 75 24 0 1 0.2 0.2 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
L 4 0 -80 0 -60 {}
T {VDD} -10 -56 0 0 0.2 0.2 {}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
L 4 0 60 0 80 {}
T {VSS} -10 42 0 0 0.2 0.2 {}
T {@symname} -80 -85 0 0 0.25 0.25 {}
T {@name} 10 64 0 0 0.25 0.25 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 100 {}
L 4 100 100 -100 100 {}
L 4 -100 100 -100 -100 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=inout}
L 4 -120 0 -100 0 {}
T {IBIAS} -95 -6 0 0 0.15 0.15 {}
B 5 117.5 -62.5 122.5 -57.5 {name=VBN2 dir=inout}
L 4 100 -60 120 -60 {}
T {VBN2} 95 -66 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=VBA2 dir=inout}
L 4 100 -40 120 -40 {}
T {VBA2} 95 -46 0 1 0.15 0.15 {}
B 5 117.5 -22.5 122.5 -17.5 {name=VBX dir=inout}
L 4 100 -20 120 -20 {}
T {VBX} 95 -26 0 1 0.15 0.15 {}
B 5 117.5 17.5 122.5 22.5 {name=VCMI dir=inout}
L 4 100 20 120 20 {}
T {VCMI} 95 14 0 1 0.15 0.15 {}
B 5 117.5 57.5 122.5 62.5 {name=VSH dir=inout}
L 4 100 60 120 60 {}
T {VSH} 95 54 0 1 0.15 0.15 {}
B 5 117.5 77.5 122.5 82.5 {name=VSL dir=inout}
L 4 100 80 120 80 {}
T {VSL} 95 74 0 1 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=IBR dir=inout}
L 4 -120 40 -100 40 {}
T {IBR} -95 34 0 0 0.15 0.15 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=VDD dir=inout}
L 4 0 -120 0 -100 {}
T {VDD} -10 -95 0 0 0.15 0.15 {}
B 5 -2.5 117.5 2.5 122.5 {name=VSS dir=inout}
L 4 0 100 0 120 {}
T {VSS} -10 85 0 0 0.15 0.15 {}
T {@symname} -20 -20 0 0 0.25 0.25 {}
T {@name} 105 -120 0 0 0.2 0.2 {}

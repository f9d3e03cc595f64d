v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -120 {}
B 5 -122.5 -102.5 -117.5 -97.5 {name=INP dir=inout}
L 4 -120 -100 -100 -100 {}
T {INP} -95 -106 0 0 0.15 0.15 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=INN dir=inout}
L 4 -120 -80 -100 -80 {}
T {INN} -95 -86 0 0 0.15 0.15 {}
B 5 117.5 -102.5 122.5 -97.5 {name=OUTP dir=inout}
L 4 100 -100 120 -100 {}
T {OUTP} 95 -106 0 1 0.15 0.15 {}
B 5 117.5 -82.5 122.5 -77.5 {name=OUTN dir=inout}
L 4 100 -80 120 -80 {}
T {OUTN} 95 -86 0 1 0.15 0.15 {}
B 5 117.5 -42.5 122.5 -37.5 {name=X dir=inout}
L 4 100 -40 120 -40 {}
T {X} 95 -46 0 1 0.15 0.15 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=EN dir=inout}
L 4 -120 -40 -100 -40 {}
T {EN} -95 -46 0 0 0.15 0.15 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=ENB dir=inout}
L 4 -120 -20 -100 -20 {}
T {ENB} -95 -26 0 0 0.15 0.15 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=DMPB dir=inout}
L 4 -120 0 -100 0 {}
T {DMPB} -95 -6 0 0 0.15 0.15 {}
B 5 -122.5 17.5 -117.5 22.5 {name=RSTB dir=inout}
L 4 -120 20 -100 20 {}
T {RSTB} -95 14 0 0 0.15 0.15 {}
B 5 -122.5 37.5 -117.5 42.5 {name=VBN dir=inout}
L 4 -120 40 -100 40 {}
T {VBN} -95 34 0 0 0.15 0.15 {}
B 5 -122.5 57.5 -117.5 62.5 {name=VBA dir=inout}
L 4 -120 60 -100 60 {}
T {VBA} -95 54 0 0 0.15 0.15 {}
B 5 -122.5 77.5 -117.5 82.5 {name=VBX dir=inout}
L 4 -120 80 -100 80 {}
T {VBX} -95 74 0 0 0.15 0.15 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
L 4 0 -140 0 -120 {}
T {VDD} -10 -115 0 0 0.15 0.15 {}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
L 4 0 120 0 140 {}
T {VSS} -10 105 0 0 0.15 0.15 {}
T {@symname} -30 -20 0 0 0.25 0.25 {}
T {@name} 105 -140 0 0 0.2 0.2 {}

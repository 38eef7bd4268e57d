v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 220 {}
T {@symname} -60 -140 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=INP dir=inout}
L 4 -100 -100 -80.0 -100 {}
T {INP} -75.0 -106 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=INN dir=inout}
L 4 100 -100 80.0 -100 {}
T {INN} 75.0 -106 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=TOPP dir=inout}
L 4 -100 -80 -80.0 -80 {}
T {TOPP} -75.0 -86 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=TOPN dir=inout}
L 4 100 -80 80.0 -80 {}
T {TOPN} 75.0 -86 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=OUTP dir=inout}
L 4 -100 -60 -80.0 -60 {}
T {OUTP} -75.0 -66 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=OUTN dir=inout}
L 4 100 -60 80.0 -60 {}
T {OUTN} 75.0 -66 0 1 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=VREFP dir=inout}
L 4 -100 -40 -80.0 -40 {}
T {VREFP} -75.0 -46 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=VREFN dir=inout}
L 4 100 -40 80.0 -40 {}
T {VREFN} 75.0 -46 0 1 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=VCM dir=inout}
L 4 -100 -20 -80.0 -20 {}
T {VCM} -75.0 -26 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=VCMI dir=inout}
L 4 100 -20 80.0 -20 {}
T {VCMI} 75.0 -26 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=P1 dir=inout}
L 4 -100 0 -80.0 0 {}
T {P1} -75.0 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=P2 dir=inout}
L 4 100 0 80.0 0 {}
T {P2} 75.0 -6 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=P3 dir=inout}
L 4 -100 20 -80.0 20 {}
T {P3} -75.0 14 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=P4 dir=inout}
L 4 100 20 80.0 20 {}
T {P4} 75.0 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=P5 dir=inout}
L 4 -100 40 -80.0 40 {}
T {P5} -75.0 34 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=P6 dir=inout}
L 4 100 40 80.0 40 {}
T {P6} 75.0 34 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=P7 dir=inout}
L 4 -100 60 -80.0 60 {}
T {P7} -75.0 54 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=N1 dir=inout}
L 4 100 60 80.0 60 {}
T {N1} 75.0 54 0 1 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=N2 dir=inout}
L 4 -100 80 -80.0 80 {}
T {N2} -75.0 74 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=N3 dir=inout}
L 4 100 80 80.0 80 {}
T {N3} 75.0 74 0 1 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=N4 dir=inout}
L 4 -100 100 -80.0 100 {}
T {N4} -75.0 94 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=N5 dir=inout}
L 4 100 100 80.0 100 {}
T {N5} 75.0 94 0 1 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=N6 dir=inout}
L 4 -100 120 -80.0 120 {}
T {N6} -75.0 114 0 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=N7 dir=inout}
L 4 100 120 80.0 120 {}
T {N7} 75.0 114 0 1 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=PHS dir=inout}
L 4 -100 140 -80.0 140 {}
T {PHS} -75.0 134 0 0 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=PHSB dir=inout}
L 4 100 140 80.0 140 {}
T {PHSB} 75.0 134 0 1 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=PHSE dir=inout}
L 4 -100 160 -80.0 160 {}
T {PHSE} -75.0 154 0 0 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=PHSEB dir=inout}
L 4 100 160 80.0 160 {}
T {PHSEB} 75.0 154 0 1 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=PHA dir=inout}
L 4 -100 180 -80.0 180 {}
T {PHA} -75.0 174 0 0 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=PHAB dir=inout}
L 4 100 180 80.0 180 {}
T {PHAB} 75.0 174 0 1 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=VDD dir=inout}
L 4 -100 200 -80.0 200 {}
T {VDD} -75.0 194 0 0 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=VSS dir=inout}
L 4 100 200 80.0 200 {}
T {VSS} 75.0 194 0 1 0.15 0.15 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 20 {}
T {@symname} -60 -140 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=P dir=inout}
L 4 -100 -100 -80.0 -100 {}
T {P} -75.0 -106 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=N dir=inout}
L 4 100 -100 80.0 -100 {}
T {N} 75.0 -106 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PHA dir=inout}
L 4 -100 -80 -80.0 -80 {}
T {PHA} -75.0 -86 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=PHAB dir=inout}
L 4 100 -80 80.0 -80 {}
T {PHAB} 75.0 -86 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=UP dir=inout}
L 4 -100 -60 -80.0 -60 {}
T {UP} -75.0 -66 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=UPB dir=inout}
L 4 100 -60 80.0 -60 {}
T {UPB} 75.0 -66 0 1 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=DN dir=inout}
L 4 -100 -40 -80.0 -40 {}
T {DN} -75.0 -46 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=DNB dir=inout}
L 4 100 -40 80.0 -40 {}
T {DNB} 75.0 -46 0 1 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=Z dir=inout}
L 4 -100 -20 -80.0 -20 {}
T {Z} -75.0 -26 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=ZB dir=inout}
L 4 100 -20 80.0 -20 {}
T {ZB} 75.0 -26 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VDD dir=inout}
L 4 -100 0 -80.0 0 {}
T {VDD} -75.0 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=VSS dir=inout}
L 4 100 0 80.0 0 {}
T {VSS} 75.0 -6 0 1 0.15 0.15 {}

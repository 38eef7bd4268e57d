v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 240 {}
T {@symname} -60 -140 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=VREFP dir=inout}
L 4 -100 -100 -80.0 -100 {}
T {VREFP} -75.0 -106 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=VREFN dir=inout}
L 4 100 -100 80.0 -100 {}
T {VREFN} 75.0 -106 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=T1 dir=inout}
L 4 -100 -80 -80.0 -80 {}
T {T1} -75.0 -86 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=T2 dir=inout}
L 4 100 -80 80.0 -80 {}
T {T2} 75.0 -86 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=T3 dir=inout}
L 4 -100 -60 -80.0 -60 {}
T {T3} -75.0 -66 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=T4 dir=inout}
L 4 100 -60 80.0 -60 {}
T {T4} 75.0 -66 0 1 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=T5 dir=inout}
L 4 -100 -40 -80.0 -40 {}
T {T5} -75.0 -46 0 0 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=T6 dir=inout}
L 4 100 -40 80.0 -40 {}
T {T6} 75.0 -46 0 1 0.15 0.15 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=T7 dir=inout}
L 4 -100 -20 -80.0 -20 {}
T {T7} -75.0 -26 0 0 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=T8 dir=inout}
L 4 100 -20 80.0 -20 {}
T {T8} 75.0 -26 0 1 0.15 0.15 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=T9 dir=inout}
L 4 -100 0 -80.0 0 {}
T {T9} -75.0 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=T10 dir=inout}
L 4 100 0 80.0 0 {}
T {T10} 75.0 -6 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=T11 dir=inout}
L 4 -100 20 -80.0 20 {}
T {T11} -75.0 14 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=T12 dir=inout}
L 4 100 20 80.0 20 {}
T {T12} 75.0 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=T13 dir=inout}
L 4 -100 40 -80.0 40 {}
T {T13} -75.0 34 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=T14 dir=inout}
L 4 100 40 80.0 40 {}
T {T14} 75.0 34 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=T15 dir=inout}
L 4 -100 60 -80.0 60 {}
T {T15} -75.0 54 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=T16 dir=inout}
L 4 100 60 80.0 60 {}
T {T16} 75.0 54 0 1 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=T17 dir=inout}
L 4 -100 80 -80.0 80 {}
T {T17} -75.0 74 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=T18 dir=inout}
L 4 100 80 80.0 80 {}
T {T18} 75.0 74 0 1 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=T19 dir=inout}
L 4 -100 100 -80.0 100 {}
T {T19} -75.0 94 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=T20 dir=inout}
L 4 100 100 80.0 100 {}
T {T20} 75.0 94 0 1 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=T21 dir=inout}
L 4 -100 120 -80.0 120 {}
T {T21} -75.0 114 0 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=T22 dir=inout}
L 4 100 120 80.0 120 {}
T {T22} 75.0 114 0 1 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=T23 dir=inout}
L 4 -100 140 -80.0 140 {}
T {T23} -75.0 134 0 0 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=T24 dir=inout}
L 4 100 140 80.0 140 {}
T {T24} 75.0 134 0 1 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=T25 dir=inout}
L 4 -100 160 -80.0 160 {}
T {T25} -75.0 154 0 0 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=T26 dir=inout}
L 4 100 160 80.0 160 {}
T {T26} 75.0 154 0 1 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=T27 dir=inout}
L 4 -100 180 -80.0 180 {}
T {T27} -75.0 174 0 0 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=T28 dir=inout}
L 4 100 180 80.0 180 {}
T {T28} 75.0 174 0 1 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=T29 dir=inout}
L 4 -100 200 -80.0 200 {}
T {T29} -75.0 194 0 0 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=T30 dir=inout}
L 4 100 200 80.0 200 {}
T {T30} 75.0 194 0 1 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=T31 dir=inout}
L 4 -100 220 -80.0 220 {}
T {T31} -75.0 214 0 0 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=VSS dir=inout}
L 4 100 220 80.0 220 {}
T {VSS} 75.0 214 0 1 0.15 0.15 {}

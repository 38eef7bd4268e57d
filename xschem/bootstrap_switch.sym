v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 -40 {}
T {@symname} -60 -140 0 0 0.3 0.3 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=IN dir=inout}
L 4 -100 -100 -80.0 -100 {}
T {IN} -75.0 -106 0 0 0.15 0.15 {}
B 5 97.5 -102.5 102.5 -97.5 {name=OUT dir=inout}
L 4 100 -100 80.0 -100 {}
T {OUT} 75.0 -106 0 1 0.15 0.15 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=PH1 dir=inout}
L 4 -100 -80 -80.0 -80 {}
T {PH1} -75.0 -86 0 0 0.15 0.15 {}
B 5 97.5 -82.5 102.5 -77.5 {name=PH1B dir=inout}
L 4 100 -80 80.0 -80 {}
T {PH1B} 75.0 -86 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=VDD dir=inout}
L 4 -100 -60 -80.0 -60 {}
T {VDD} -75.0 -66 0 0 0.15 0.15 {}
B 5 97.5 -62.5 102.5 -57.5 {name=VSS dir=inout}
L 4 100 -60 80.0 -60 {}
T {VSS} 75.0 -66 0 1 0.15 0.15 {}

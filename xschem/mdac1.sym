v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -120 80 500 {}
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
B 5 -102.5 -2.5 -97.5 2.5 {name=UP1 dir=inout}
L 4 -100 0 -80.0 0 {}
T {UP1} -75.0 -6 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=UP2 dir=inout}
L 4 100 0 80.0 0 {}
T {UP2} 75.0 -6 0 1 0.15 0.15 {}
B 5 -102.5 17.5 -97.5 22.5 {name=UP3 dir=inout}
L 4 -100 20 -80.0 20 {}
T {UP3} -75.0 14 0 0 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=UP4 dir=inout}
L 4 100 20 80.0 20 {}
T {UP4} 75.0 14 0 1 0.15 0.15 {}
B 5 -102.5 37.5 -97.5 42.5 {name=UP5 dir=inout}
L 4 -100 40 -80.0 40 {}
T {UP5} -75.0 34 0 0 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=UP6 dir=inout}
L 4 100 40 80.0 40 {}
T {UP6} 75.0 34 0 1 0.15 0.15 {}
B 5 -102.5 57.5 -97.5 62.5 {name=UP7 dir=inout}
L 4 -100 60 -80.0 60 {}
T {UP7} -75.0 54 0 0 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=UPB1 dir=inout}
L 4 100 60 80.0 60 {}
T {UPB1} 75.0 54 0 1 0.15 0.15 {}
B 5 -102.5 77.5 -97.5 82.5 {name=UPB2 dir=inout}
L 4 -100 80 -80.0 80 {}
T {UPB2} -75.0 74 0 0 0.15 0.15 {}
B 5 97.5 77.5 102.5 82.5 {name=UPB3 dir=inout}
L 4 100 80 80.0 80 {}
T {UPB3} 75.0 74 0 1 0.15 0.15 {}
B 5 -102.5 97.5 -97.5 102.5 {name=UPB4 dir=inout}
L 4 -100 100 -80.0 100 {}
T {UPB4} -75.0 94 0 0 0.15 0.15 {}
B 5 97.5 97.5 102.5 102.5 {name=UPB5 dir=inout}
L 4 100 100 80.0 100 {}
T {UPB5} 75.0 94 0 1 0.15 0.15 {}
B 5 -102.5 117.5 -97.5 122.5 {name=UPB6 dir=inout}
L 4 -100 120 -80.0 120 {}
T {UPB6} -75.0 114 0 0 0.15 0.15 {}
B 5 97.5 117.5 102.5 122.5 {name=UPB7 dir=inout}
L 4 100 120 80.0 120 {}
T {UPB7} 75.0 114 0 1 0.15 0.15 {}
B 5 -102.5 137.5 -97.5 142.5 {name=DN1 dir=inout}
L 4 -100 140 -80.0 140 {}
T {DN1} -75.0 134 0 0 0.15 0.15 {}
B 5 97.5 137.5 102.5 142.5 {name=DN2 dir=inout}
L 4 100 140 80.0 140 {}
T {DN2} 75.0 134 0 1 0.15 0.15 {}
B 5 -102.5 157.5 -97.5 162.5 {name=DN3 dir=inout}
L 4 -100 160 -80.0 160 {}
T {DN3} -75.0 154 0 0 0.15 0.15 {}
B 5 97.5 157.5 102.5 162.5 {name=DN4 dir=inout}
L 4 100 160 80.0 160 {}
T {DN4} 75.0 154 0 1 0.15 0.15 {}
B 5 -102.5 177.5 -97.5 182.5 {name=DN5 dir=inout}
L 4 -100 180 -80.0 180 {}
T {DN5} -75.0 174 0 0 0.15 0.15 {}
B 5 97.5 177.5 102.5 182.5 {name=DN6 dir=inout}
L 4 100 180 80.0 180 {}
T {DN6} 75.0 174 0 1 0.15 0.15 {}
B 5 -102.5 197.5 -97.5 202.5 {name=DN7 dir=inout}
L 4 -100 200 -80.0 200 {}
T {DN7} -75.0 194 0 0 0.15 0.15 {}
B 5 97.5 197.5 102.5 202.5 {name=DNB1 dir=inout}
L 4 100 200 80.0 200 {}
T {DNB1} 75.0 194 0 1 0.15 0.15 {}
B 5 -102.5 217.5 -97.5 222.5 {name=DNB2 dir=inout}
L 4 -100 220 -80.0 220 {}
T {DNB2} -75.0 214 0 0 0.15 0.15 {}
B 5 97.5 217.5 102.5 222.5 {name=DNB3 dir=inout}
L 4 100 220 80.0 220 {}
T {DNB3} 75.0 214 0 1 0.15 0.15 {}
B 5 -102.5 237.5 -97.5 242.5 {name=DNB4 dir=inout}
L 4 -100 240 -80.0 240 {}
T {DNB4} -75.0 234 0 0 0.15 0.15 {}
B 5 97.5 237.5 102.5 242.5 {name=DNB5 dir=inout}
L 4 100 240 80.0 240 {}
T {DNB5} 75.0 234 0 1 0.15 0.15 {}
B 5 -102.5 257.5 -97.5 262.5 {name=DNB6 dir=inout}
L 4 -100 260 -80.0 260 {}
T {DNB6} -75.0 254 0 0 0.15 0.15 {}
B 5 97.5 257.5 102.5 262.5 {name=DNB7 dir=inout}
L 4 100 260 80.0 260 {}
T {DNB7} 75.0 254 0 1 0.15 0.15 {}
B 5 -102.5 277.5 -97.5 282.5 {name=Z1 dir=inout}
L 4 -100 280 -80.0 280 {}
T {Z1} -75.0 274 0 0 0.15 0.15 {}
B 5 97.5 277.5 102.5 282.5 {name=Z2 dir=inout}
L 4 100 280 80.0 280 {}
T {Z2} 75.0 274 0 1 0.15 0.15 {}
B 5 -102.5 297.5 -97.5 302.5 {name=Z3 dir=inout}
L 4 -100 300 -80.0 300 {}
T {Z3} -75.0 294 0 0 0.15 0.15 {}
B 5 97.5 297.5 102.5 302.5 {name=Z4 dir=inout}
L 4 100 300 80.0 300 {}
T {Z4} 75.0 294 0 1 0.15 0.15 {}
B 5 -102.5 317.5 -97.5 322.5 {name=Z5 dir=inout}
L 4 -100 320 -80.0 320 {}
T {Z5} -75.0 314 0 0 0.15 0.15 {}
B 5 97.5 317.5 102.5 322.5 {name=Z6 dir=inout}
L 4 100 320 80.0 320 {}
T {Z6} 75.0 314 0 1 0.15 0.15 {}
B 5 -102.5 337.5 -97.5 342.5 {name=Z7 dir=inout}
L 4 -100 340 -80.0 340 {}
T {Z7} -75.0 334 0 0 0.15 0.15 {}
B 5 97.5 337.5 102.5 342.5 {name=ZB1 dir=inout}
L 4 100 340 80.0 340 {}
T {ZB1} 75.0 334 0 1 0.15 0.15 {}
B 5 -102.5 357.5 -97.5 362.5 {name=ZB2 dir=inout}
L 4 -100 360 -80.0 360 {}
T {ZB2} -75.0 354 0 0 0.15 0.15 {}
B 5 97.5 357.5 102.5 362.5 {name=ZB3 dir=inout}
L 4 100 360 80.0 360 {}
T {ZB3} 75.0 354 0 1 0.15 0.15 {}
B 5 -102.5 377.5 -97.5 382.5 {name=ZB4 dir=inout}
L 4 -100 380 -80.0 380 {}
T {ZB4} -75.0 374 0 0 0.15 0.15 {}
B 5 97.5 377.5 102.5 382.5 {name=ZB5 dir=inout}
L 4 100 380 80.0 380 {}
T {ZB5} 75.0 374 0 1 0.15 0.15 {}
B 5 -102.5 397.5 -97.5 402.5 {name=ZB6 dir=inout}
L 4 -100 400 -80.0 400 {}
T {ZB6} -75.0 394 0 0 0.15 0.15 {}
B 5 97.5 397.5 102.5 402.5 {name=ZB7 dir=inout}
L 4 100 400 80.0 400 {}
T {ZB7} 75.0 394 0 1 0.15 0.15 {}
B 5 -102.5 417.5 -97.5 422.5 {name=PHS dir=inout}
L 4 -100 420 -80.0 420 {}
T {PHS} -75.0 414 0 0 0.15 0.15 {}
B 5 97.5 417.5 102.5 422.5 {name=PHSB dir=inout}
L 4 100 420 80.0 420 {}
T {PHSB} 75.0 414 0 1 0.15 0.15 {}
B 5 -102.5 437.5 -97.5 442.5 {name=PHSE dir=inout}
L 4 -100 440 -80.0 440 {}
T {PHSE} -75.0 434 0 0 0.15 0.15 {}
B 5 97.5 437.5 102.5 442.5 {name=PHSEB dir=inout}
L 4 100 440 80.0 440 {}
T {PHSEB} 75.0 434 0 1 0.15 0.15 {}
B 5 -102.5 457.5 -97.5 462.5 {name=PHA dir=inout}
L 4 -100 460 -80.0 460 {}
T {PHA} -75.0 454 0 0 0.15 0.15 {}
B 5 97.5 457.5 102.5 462.5 {name=PHAB dir=inout}
L 4 100 460 80.0 460 {}
T {PHAB} 75.0 454 0 1 0.15 0.15 {}
B 5 -102.5 477.5 -97.5 482.5 {name=VDD dir=inout}
L 4 -100 480 -80.0 480 {}
T {VDD} -75.0 474 0 0 0.15 0.15 {}
B 5 97.5 477.5 102.5 482.5 {name=VSS dir=inout}
L 4 100 480 80.0 480 {}
T {VSS} 75.0 474 0 1 0.15 0.15 {}

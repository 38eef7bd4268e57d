.subckt ladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS
* segments
R1 T1 VREFN VSS res_high_po W=4 L=3.7 ; 500 ohm, 20 ohm of reference source shifts the outermost taps by 1 mV
R2 T2 T1 VSS res_high_po W=4 L=3.7
R3 T3 T2 VSS res_high_po W=4 L=3.7
R4 T4 T3 VSS res_high_po W=4 L=3.7
R5 T5 T4 VSS res_high_po W=4 L=3.7
R6 T6 T5 VSS res_high_po W=4 L=3.7
R7 T7 T6 VSS res_high_po W=4 L=3.7
R8 T8 T7 VSS res_high_po W=4 L=3.7
R9 T9 T8 VSS res_high_po W=4 L=3.7
R10 T10 T9 VSS res_high_po W=4 L=3.7
R11 T11 T10 VSS res_high_po W=4 L=3.7
R12 T12 T11 VSS res_high_po W=4 L=3.7
R13 T13 T12 VSS res_high_po W=4 L=3.7
R14 T14 T13 VSS res_high_po W=4 L=3.7
R15 T15 T14 VSS res_high_po W=4 L=3.7
R16 T16 T15 VSS res_high_po W=4 L=3.7
R17 T17 T16 VSS res_high_po W=4 L=3.7
R18 T18 T17 VSS res_high_po W=4 L=3.7
R19 T19 T18 VSS res_high_po W=4 L=3.7
R20 T20 T19 VSS res_high_po W=4 L=3.7
R21 T21 T20 VSS res_high_po W=4 L=3.7
R22 T22 T21 VSS res_high_po W=4 L=3.7
R23 T23 T22 VSS res_high_po W=4 L=3.7
R24 T24 T23 VSS res_high_po W=4 L=3.7
R25 T25 T24 VSS res_high_po W=4 L=3.7
R26 T26 T25 VSS res_high_po W=4 L=3.7
R27 T27 T26 VSS res_high_po W=4 L=3.7
R28 T28 T27 VSS res_high_po W=4 L=3.7
R29 T29 T28 VSS res_high_po W=4 L=3.7
R30 T30 T29 VSS res_high_po W=4 L=3.7
R31 T31 T30 VSS res_high_po W=4 L=3.7
R32 VREFP T31 VSS res_high_po W=4 L=3.7
.ends

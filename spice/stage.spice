* pipeline stages: sub-ADC, MDAC and OTA
* PHS, PHSE: the stage's sampling phase and its early copy; PHA: its amplify phase
.subckt stage1 INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS CLK
+ P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7 PHS PHSB PHSE PHSEB PHA PHAB VDD VSS
xsub INP INN VREFP VREFN CLK P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7 VDD VSS subadc
xmdac INP INN topp topn OUTP OUTN VREFP VREFN VCM VCMI P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7
+ PHS PHSB PHSE PHSEB PHA PHAB VDD VSS mdac1
xota topn topp OUTP OUTN VCM IBIAS PHA PHAB PHS PHSB VDD VSS ota
.ends

.subckt stage2 INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS CLK
+ P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7 PHS PHSB PHSE PHSEB PHA PHAB VDD VSS
xsub INP INN VREFP VREFN CLK P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7 VDD VSS subadc
xmdac INP INN topp topn OUTP OUTN VREFP VREFN VCM VCMI P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7
+ PHS PHSB PHSE PHSEB PHA PHAB VDD VSS mdac2
xota topn topp OUTP OUTN VCM IBIAS PHA PHAB PHS PHSB VDD VSS ota
.ends

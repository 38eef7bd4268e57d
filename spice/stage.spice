* pipeline stages: sub-ADC, DAC decoder, MDAC and OTA
* PHS, PHSE: the stage's sampling phase and its early copy; PHA: its amplify phase
.subckt stage1 INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS CLK
+ P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7 PHS PHSB PHSE PHSEB PHA PHAB RST VDD VSS
xsub INP INN VREFP VREFN CLK P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7 VDD VSS subadc
xdec1 P1 N1 PHA PHAB up1 upb1 dn1 dnb1 z1 zb1 VDD VSS dac_decoder
xdec2 P2 N2 PHA PHAB up2 upb2 dn2 dnb2 z2 zb2 VDD VSS dac_decoder
xdec3 P3 N3 PHA PHAB up3 upb3 dn3 dnb3 z3 zb3 VDD VSS dac_decoder
xdec4 P4 N4 PHA PHAB up4 upb4 dn4 dnb4 z4 zb4 VDD VSS dac_decoder
xdec5 P5 N5 PHA PHAB up5 upb5 dn5 dnb5 z5 zb5 VDD VSS dac_decoder
xdec6 P6 N6 PHA PHAB up6 upb6 dn6 dnb6 z6 zb6 VDD VSS dac_decoder
xdec7 P7 N7 PHA PHAB up7 upb7 dn7 dnb7 z7 zb7 VDD VSS dac_decoder
xmdac INP INN topp topn OUTP OUTN VREFP VREFN VCM VCMI
+ up1 up2 up3 up4 up5 up6 up7 upb1 upb2 upb3 upb4 upb5 upb6 upb7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 dnb7 z1 z2 z3 z4 z5 z6 z7 zb1 zb2 zb3 zb4 zb5 zb6 zb7
+ PHS PHSB PHSE PHSEB PHA PHAB VDD VSS mdac1
xota topn topp OUTP OUTN VCM IBIAS PHA PHAB PHS PHSB RST VDD VSS ota
.ends

.subckt stage2 INP INN OUTP OUTN VREFP VREFN VCM VCMI IBIAS CLK
+ P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7 PHS PHSB PHSE PHSEB PHA PHAB RST VDD VSS
xsub INP INN VREFP VREFN CLK P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7 VDD VSS subadc
xdec1 P1 N1 PHA PHAB up1 upb1 dn1 dnb1 z1 zb1 VDD VSS dac_decoder
xdec2 P2 N2 PHA PHAB up2 upb2 dn2 dnb2 z2 zb2 VDD VSS dac_decoder
xdec3 P3 N3 PHA PHAB up3 upb3 dn3 dnb3 z3 zb3 VDD VSS dac_decoder
xdec4 P4 N4 PHA PHAB up4 upb4 dn4 dnb4 z4 zb4 VDD VSS dac_decoder
xdec5 P5 N5 PHA PHAB up5 upb5 dn5 dnb5 z5 zb5 VDD VSS dac_decoder
xdec6 P6 N6 PHA PHAB up6 upb6 dn6 dnb6 z6 zb6 VDD VSS dac_decoder
xdec7 P7 N7 PHA PHAB up7 upb7 dn7 dnb7 z7 zb7 VDD VSS dac_decoder
xmdac INP INN topp topn OUTP OUTN VREFP VREFN VCM VCMI
+ up1 up2 up3 up4 up5 up6 up7 upb1 upb2 upb3 upb4 upb5 upb6 upb7 dn1 dn2 dn3 dn4 dn5 dn6 dn7
+ dnb1 dnb2 dnb3 dnb4 dnb5 dnb6 dnb7 z1 z2 z3 z4 z5 z6 z7 zb1 zb2 zb3 zb4 zb5 zb6 zb7
+ PHS PHSB PHSE PHSEB PHA PHAB VDD VSS mdac2
xota topn topp OUTP OUTN VCM IBIAS PHA PHAB PHS PHSB RST VDD VSS ota
.ends

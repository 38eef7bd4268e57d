.subckt mdac1 INP INN TOPP TOPN OUTP OUTN VREFP VREFN VCM VCMI P1 P2 P3 P4 P5 P6 P7 N1 N2 N3 N4 N5 N6 N7 PHS PHSB PHSE PHSEB PHA PHAB VDD VSS
* unit caps p
C0p TOPP bp0 cap_mim_m3_1 W=9.85 L=9.85 MF=1 ; 0.2 pF unit, top plate on the summing node
C1p TOPP bp1 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C2p TOPP bp2 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C3p TOPP bp3 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C4p TOPP bp4 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C5p TOPP bp5 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C6p TOPP bp6 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C7p TOPP bp7 cap_mim_m3_1 W=9.85 L=9.85 MF=1
* sampling switches p
MSN0p bp0 PHS INP VSS nfet_01v8_lvt W=1 L=0.15 nf=1 ; PH2 phase, tracks within a few ns of the 47 ns phase
MSP0p bp0 PHSB INP VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN1p bp1 PHS INP VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP1p bp1 PHSB INP VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN2p bp2 PHS INP VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP2p bp2 PHSB INP VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN3p bp3 PHS INP VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP3p bp3 PHSB INP VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN4p bp4 PHS INP VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP4p bp4 PHSB INP VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN5p bp5 PHS INP VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP5p bp5 PHSB INP VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN6p bp6 PHS INP VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP6p bp6 PHSB INP VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN7p bp7 PHS INP VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP7p bp7 PHSB INP VDD pfet_01v8_lvt W=2 L=0.35 nf=1
* flip and top-plate switches p
MFNp bp0 PHA OUTP VSS nfet_01v8_lvt W=4 L=0.15 nf=2 ; inside the amplify loop, pole well above crossover
MFPp bp0 PHAB OUTP VDD pfet_01v8_lvt W=8 L=0.35 nf=2
MTp TOPP PHSE VCMI VSS nfet_01v8_lvt W=2 L=0.15 nf=1 ; VCMI at 0.6 V keeps a lone nmos fully on
Cwire_topp TOPP VSS 20f
Cwire_outp OUTP VSS 20f
* dac switches p
MRP1p bp1 upb1 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1 ; low Vt, VREFP must pass at ss_cold
MRN1p bp1 dn1 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN1p bp1 z1 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP1p bp1 zb1 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP2p bp2 upb2 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN2p bp2 dn2 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN2p bp2 z2 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP2p bp2 zb2 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP3p bp3 upb3 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN3p bp3 dn3 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN3p bp3 z3 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP3p bp3 zb3 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP4p bp4 upb4 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN4p bp4 dn4 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN4p bp4 z4 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP4p bp4 zb4 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP5p bp5 upb5 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN5p bp5 dn5 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN5p bp5 z5 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP5p bp5 zb5 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP6p bp6 upb6 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN6p bp6 dn6 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN6p bp6 z6 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP6p bp6 zb6 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP7p bp7 upb7 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN7p bp7 dn7 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN7p bp7 z7 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP7p bp7 zb7 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
* unit caps n
C0n TOPN bn0 cap_mim_m3_1 W=9.85 L=9.85 MF=1 ; 0.2 pF unit, top plate on the summing node
C1n TOPN bn1 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C2n TOPN bn2 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C3n TOPN bn3 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C4n TOPN bn4 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C5n TOPN bn5 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C6n TOPN bn6 cap_mim_m3_1 W=9.85 L=9.85 MF=1
C7n TOPN bn7 cap_mim_m3_1 W=9.85 L=9.85 MF=1
* sampling switches n
MSN0n bn0 PHS INN VSS nfet_01v8_lvt W=1 L=0.15 nf=1 ; PH2 phase, tracks within a few ns of the 47 ns phase
MSP0n bn0 PHSB INN VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN1n bn1 PHS INN VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP1n bn1 PHSB INN VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN2n bn2 PHS INN VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP2n bn2 PHSB INN VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN3n bn3 PHS INN VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP3n bn3 PHSB INN VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN4n bn4 PHS INN VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP4n bn4 PHSB INN VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN5n bn5 PHS INN VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP5n bn5 PHSB INN VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN6n bn6 PHS INN VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP6n bn6 PHSB INN VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MSN7n bn7 PHS INN VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MSP7n bn7 PHSB INN VDD pfet_01v8_lvt W=2 L=0.35 nf=1
* flip and top-plate switches n
MFNn bn0 PHA OUTN VSS nfet_01v8_lvt W=4 L=0.15 nf=2 ; inside the amplify loop, pole well above crossover
MFPn bn0 PHAB OUTN VDD pfet_01v8_lvt W=8 L=0.35 nf=2
MTn TOPN PHSE VCMI VSS nfet_01v8_lvt W=2 L=0.15 nf=1 ; VCMI at 0.6 V keeps a lone nmos fully on
Cwire_topn TOPN VSS 20f
Cwire_outn OUTN VSS 20f
* dac switches n
MRP1n bn1 dnb1 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1 ; low Vt, VREFP must pass at ss_cold
MRN1n bn1 up1 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN1n bn1 z1 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP1n bn1 zb1 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP2n bn2 dnb2 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN2n bn2 up2 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN2n bn2 z2 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP2n bn2 zb2 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP3n bn3 dnb3 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN3n bn3 up3 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN3n bn3 z3 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP3n bn3 zb3 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP4n bn4 dnb4 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN4n bn4 up4 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN4n bn4 z4 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP4n bn4 zb4 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP5n bn5 dnb5 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN5n bn5 up5 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN5n bn5 z5 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP5n bn5 zb5 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP6n bn6 dnb6 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN6n bn6 up6 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN6n bn6 z6 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP6n bn6 zb6 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRP7n bn7 dnb7 VREFP VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MRN7n bn7 up7 VREFN VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMN7n bn7 z7 VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MMP7n bn7 zb7 VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
* dac decoder
XU1 P1 N1 PHA VSS VSS VDD VDD upb1 sky130_fd_sc_hd__nand3_1 ; d = +1 when both comparators are set
XUI1 upb1 VSS VSS VDD VDD up1 sky130_fd_sc_hd__inv_1
XD1 P1 N1 PHAB VSS VSS VDD VDD dn1 sky130_fd_sc_hd__nor3_1 ; d = -1 when neither is set
XDI1 dn1 VSS VSS VDD VDD dnb1 sky130_fd_sc_hd__inv_1
XX1 P1 N1 VSS VSS VDD VDD x1 sky130_fd_sc_hd__xor2_1
XZ1 x1 PHA VSS VSS VDD VDD zb1 sky130_fd_sc_hd__nand2_1
XZI1 zb1 VSS VSS VDD VDD z1 sky130_fd_sc_hd__inv_1
XU2 P2 N2 PHA VSS VSS VDD VDD upb2 sky130_fd_sc_hd__nand3_1
XUI2 upb2 VSS VSS VDD VDD up2 sky130_fd_sc_hd__inv_1
XD2 P2 N2 PHAB VSS VSS VDD VDD dn2 sky130_fd_sc_hd__nor3_1
XDI2 dn2 VSS VSS VDD VDD dnb2 sky130_fd_sc_hd__inv_1
XX2 P2 N2 VSS VSS VDD VDD x2 sky130_fd_sc_hd__xor2_1
XZ2 x2 PHA VSS VSS VDD VDD zb2 sky130_fd_sc_hd__nand2_1
XZI2 zb2 VSS VSS VDD VDD z2 sky130_fd_sc_hd__inv_1
XU3 P3 N3 PHA VSS VSS VDD VDD upb3 sky130_fd_sc_hd__nand3_1
XUI3 upb3 VSS VSS VDD VDD up3 sky130_fd_sc_hd__inv_1
XD3 P3 N3 PHAB VSS VSS VDD VDD dn3 sky130_fd_sc_hd__nor3_1
XDI3 dn3 VSS VSS VDD VDD dnb3 sky130_fd_sc_hd__inv_1
XX3 P3 N3 VSS VSS VDD VDD x3 sky130_fd_sc_hd__xor2_1
XZ3 x3 PHA VSS VSS VDD VDD zb3 sky130_fd_sc_hd__nand2_1
XZI3 zb3 VSS VSS VDD VDD z3 sky130_fd_sc_hd__inv_1
XU4 P4 N4 PHA VSS VSS VDD VDD upb4 sky130_fd_sc_hd__nand3_1
XUI4 upb4 VSS VSS VDD VDD up4 sky130_fd_sc_hd__inv_1
XD4 P4 N4 PHAB VSS VSS VDD VDD dn4 sky130_fd_sc_hd__nor3_1
XDI4 dn4 VSS VSS VDD VDD dnb4 sky130_fd_sc_hd__inv_1
XX4 P4 N4 VSS VSS VDD VDD x4 sky130_fd_sc_hd__xor2_1
XZ4 x4 PHA VSS VSS VDD VDD zb4 sky130_fd_sc_hd__nand2_1
XZI4 zb4 VSS VSS VDD VDD z4 sky130_fd_sc_hd__inv_1
XU5 P5 N5 PHA VSS VSS VDD VDD upb5 sky130_fd_sc_hd__nand3_1
XUI5 upb5 VSS VSS VDD VDD up5 sky130_fd_sc_hd__inv_1
XD5 P5 N5 PHAB VSS VSS VDD VDD dn5 sky130_fd_sc_hd__nor3_1
XDI5 dn5 VSS VSS VDD VDD dnb5 sky130_fd_sc_hd__inv_1
XX5 P5 N5 VSS VSS VDD VDD x5 sky130_fd_sc_hd__xor2_1
XZ5 x5 PHA VSS VSS VDD VDD zb5 sky130_fd_sc_hd__nand2_1
XZI5 zb5 VSS VSS VDD VDD z5 sky130_fd_sc_hd__inv_1
XU6 P6 N6 PHA VSS VSS VDD VDD upb6 sky130_fd_sc_hd__nand3_1
XUI6 upb6 VSS VSS VDD VDD up6 sky130_fd_sc_hd__inv_1
XD6 P6 N6 PHAB VSS VSS VDD VDD dn6 sky130_fd_sc_hd__nor3_1
XDI6 dn6 VSS VSS VDD VDD dnb6 sky130_fd_sc_hd__inv_1
XX6 P6 N6 VSS VSS VDD VDD x6 sky130_fd_sc_hd__xor2_1
XZ6 x6 PHA VSS VSS VDD VDD zb6 sky130_fd_sc_hd__nand2_1
XZI6 zb6 VSS VSS VDD VDD z6 sky130_fd_sc_hd__inv_1
XU7 P7 N7 PHA VSS VSS VDD VDD upb7 sky130_fd_sc_hd__nand3_1
XUI7 upb7 VSS VSS VDD VDD up7 sky130_fd_sc_hd__inv_1
XD7 P7 N7 PHAB VSS VSS VDD VDD dn7 sky130_fd_sc_hd__nor3_1
XDI7 dn7 VSS VSS VDD VDD dnb7 sky130_fd_sc_hd__inv_1
XX7 P7 N7 VSS VSS VDD VDD x7 sky130_fd_sc_hd__xor2_1
XZ7 x7 PHA VSS VSS VDD VDD zb7 sky130_fd_sc_hd__nand2_1
XZI7 zb7 VSS VSS VDD VDD z7 sky130_fd_sc_hd__inv_1
.ends

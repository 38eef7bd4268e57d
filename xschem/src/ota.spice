.subckt ota INP INN OUTP OUTN VCM IBIAS PHA PHAB PHR PHRB VDD VSS
* bias
MB0 IBIAS IBIAS VSS VSS nfet_01v8 W=8 L=1 nf=2 ; diode for the bench current
MB1 vbp IBIAS VSS VSS nfet_01v8 W=8 L=1 nf=2
MB2 vbpc IBIAS VSS VSS nfet_01v8 W=8 L=1 nf=2
MBP vbp vbp VDD VDD pfet_01v8_lvt W=40 L=1 nf=4 ; unit for every pmos source
MBPC vbpc vbpc VDD VDD pfet_01v8_lvt W=1 L=0.5 nf=1 ; narrow so the top sources stay saturated
MBN vbnc vbp VDD VDD pfet_01v8_lvt W=20 L=1 nf=2
MBNC vbnc vbnc VSS VSS nfet_01v8 W=1 L=1 nf=1 ; narrow so the sinks stay saturated
* refresh reference
MREF1 rout xp VSS VSS nfet_01v8 W=8 L=0.3 nf=2 ; 2/11 of an output device, half on each side, fingers of two or more as in M5
MREF2 rout xn VSS VSS nfet_01v8 W=8 L=0.3 nf=2
MREF3 rout bref VDD VDD pfet_01v8_lvt W=90 L=0.75 nf=6 ; 2/11 of an output load
* reference amplifier
MRA1 rdiode rout rtail VSS nfet_01v8_lvt W=2 L=1 nf=1 ; holds the replica output at VCM
MRA2 bref VCM rtail VSS nfet_01v8_lvt W=2 L=1 nf=1
MRA3 rdiode rdiode VDD VDD pfet_01v8_lvt W=2 L=1 nf=1
MRA4 bref rdiode VDD VDD pfet_01v8_lvt W=2 L=1 nf=1
MRA5 rtail vbnc VSS VSS nfet_01v8 W=1 L=1 nf=1
CREF bref rout cap_mim_m3_1 W=20 L=20 MF=1 ; miller cap, crossover near 16 MHz
* input pair
MT tail vbp VDD VDD pfet_01v8_lvt W=240 L=1 nf=24
M1 foldp INP tail tail pfet_01v8_lvt W=90 L=0.5 nf=10 ; gm 1.3 mS for 300 MHz on the 0.52 pF Miller caps
M2 foldn INN tail tail pfet_01v8_lvt W=90 L=0.5 nf=10
* folded cascode
MS1A foldp xp VSS VSS nfet_01v8 W=8 L=0.3 nf=1 ; gates split across both sides sense the common mode only
MS1B foldp xn VSS VSS nfet_01v8 W=8 L=0.3 nf=1
MS2A foldn xn VSS VSS nfet_01v8 W=8 L=0.3 nf=1
MS2B foldn xp VSS VSS nfet_01v8 W=8 L=0.3 nf=1
MNC1 xp vbnc foldp VSS nfet_01v8 W=20 L=0.3 nf=2 ; short to keep the folding pole near 2 GHz
MNC2 xn vbnc foldn VSS nfet_01v8 W=20 L=0.3 nf=2
MPC1 xp vbpc topp VDD pfet_01v8_lvt W=60 L=0.75 nf=6
MPC2 xn vbpc topn VDD pfet_01v8_lvt W=60 L=0.75 nf=6
MPT1 topp vbp VDD VDD pfet_01v8_lvt W=80 L=1 nf=8
MPT2 topn vbp VDD VDD pfet_01v8_lvt W=80 L=1 nf=8
* output stage
M5 OUTP xp VSS VSS nfet_01v8 W=88 L=0.3 nf=22 ; 1.2 mA for the sha second pole, fingers as in the replica
M6 OUTN xn VSS VSS nfet_01v8 W=88 L=0.3 nf=22
M7 OUTP cmc VDD VDD pfet_01v8_lvt W=495 L=0.75 nf=33 ; long for gain at the swing ends
M8 OUTN cmc VDD VDD pfet_01v8_lvt W=495 L=0.75 nf=33
* compensation
RZ1 xp zp VSS res_high_po W=1.41 L=2.5 ; zero above the sha crossover
RZ2 xn zn VSS res_high_po W=1.41 L=2.5
CC1 zp OUTP cap_mim_m3_1 W=16 L=16 MF=1 ; 0.52 pF
CC2 zn OUTN cap_mim_m3_1 W=16 L=16 MF=1
* common-mode sense
CSP OUTP cmc cap_mim_m3_1 W=8.5 L=8.5 MF=1
CSN OUTN cmc cap_mim_m3_1 W=8.5 L=8.5 MF=1
CRP rtp rbp cap_mim_m3_1 W=12.1 L=12.1 MF=1 ; twice the sense cap against the slow start-up of the large load gates
CRN rtn rbn cap_mim_m3_1 W=12.1 L=12.1 MF=1
* refresh switches
MA1 rtp PHA OUTP VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MA2 rtp PHAB OUTP VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MA3 rbp PHA cmc VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MA4 rbp PHAB cmc VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MA5 rtn PHA OUTN VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MA6 rtn PHAB OUTN VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MA7 rbn PHA cmc VSS nfet_01v8_lvt W=1 L=0.15 nf=1
MA8 rbn PHAB cmc VDD pfet_01v8_lvt W=2 L=0.35 nf=1
MR5 rtp PHR VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1 ; refresh within 45 ns at ss_cold
MR6 rtp PHRB VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MR7 rbp PHR bref VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MR8 rbp PHRB bref VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MR9 rtn PHR VCM VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MR10 rtn PHRB VCM VDD pfet_01v8_lvt W=4 L=0.35 nf=1
MR11 rbn PHR bref VSS nfet_01v8_lvt W=2 L=0.15 nf=1
MR12 rbn PHRB bref VDD pfet_01v8_lvt W=4 L=0.35 nf=1
* output short
MSH1 OUTP PHR OUTN VSS nfet_01v8_lvt W=5 L=0.15 nf=1
MSH2 OUTP PHRB OUTN VDD pfet_01v8_lvt W=10 L=0.35 nf=2
.ends

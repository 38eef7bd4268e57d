.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS
* signal pair
MSP dn INP sp VSS nfet_01v8_lvt W=8 L=0.5 nf=4 ; low Vt, T2 at 0.676 V must conduct at ss_cold
MSN dp INN sn VSS nfet_01v8_lvt W=8 L=0.5 nf=4 ; low Vt, T2 at 0.676 V must conduct at ss_cold
* reference pair
MRN dn REFN rn VSS nfet_01v8_lvt W=8 L=0.5 nf=4 ; same device as the signal pair
MRP dp REFP rp VSS nfet_01v8_lvt W=8 L=0.5 nf=4 ; same device as the signal pair
* source degeneration
RSP sp VSS VSS res_high_po W=2 L=29 ; 4.9k flattens gm from T2 to T30
RSN sn VSS VSS res_high_po W=2 L=29 ; 4.9k flattens gm from T2 to T30
RRN rn VSS VSS res_high_po W=2 L=29 ; 4.9k flattens gm from T2 to T30
RRP rp VSS VSS res_high_po W=2 L=29 ; 4.9k flattens gm from T2 to T30
* integration caps
CIN fn VSS cap_mim_m3_1 W=3.7 L=3.7 MF=1 ; 30 fF lets the degenerated sources settle before the latch fires
CIP fp VSS cap_mim_m3_1 W=3.7 L=3.7 MF=1 ; 30 fF lets the degenerated sources settle before the latch fires
* evaluation switches
MEN fn CLK dn VSS nfet_01v8_lvt W=4 L=0.5 nf=2 ; low Vt for matching, dn and dp stay at VSS in reset
MEP fp CLK dp VSS nfet_01v8_lvt W=4 L=0.5 nf=2 ; low Vt for matching, dn and dp stay at VSS in reset
* latch
MNN xn xp fn VSS nfet_01v8_lvt W=4 L=0.5 nf=2 ; refers 1:1 to the input, sized for matching
MNP xp xn fp VSS nfet_01v8_lvt W=4 L=0.5 nf=2 ; refers 1:1 to the input, sized for matching
MPN xn xp VDD VDD pfet_01v8 W=2 L=0.15 nf=2
MPP xp xn VDD VDD pfet_01v8 W=2 L=0.15 nf=2
* reset
MRXN xn CLK VDD VDD pfet_01v8 W=1 L=0.15
MRXP xp CLK VDD VDD pfet_01v8 W=1 L=0.15
MRFN fn CLK VDD VDD pfet_01v8 W=1 L=0.15
MRFP fp CLK VDD VDD pfet_01v8 W=1 L=0.15
* output buffers
XBN xn VSS VSS VDD VDD set sky130_fd_sc_hd__inv_1 ; state-independent load, a NAND input would give hysteresis
XBP xp VSS VSS VDD VDD clear sky130_fd_sc_hd__inv_1 ; state-independent load, a NAND input would give hysteresis
* set-reset latch
XSET set OUTP VSS VSS VDD VDD OUTN sky130_fd_sc_hd__nor2_1
XCLR clear OUTN VSS VSS VDD VDD OUTP sky130_fd_sc_hd__nor2_1
.ends

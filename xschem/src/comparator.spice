.subckt comparator INP INN REFP REFN CLK OUTP OUTN VDD VSS
* bias
RB VDD nb VSS res_high_po W=0.35 L=330 ; about 3 uA from VDD less one Vgs, so the load drop tracks the loads
MB nb nb VSS VSS nfet_01v8 W=4 L=2 nf=1 ; quarter of one tail
* preamp tails
MTA ta nb VSS VSS nfet_01v8 W=16 L=2 nf=4 ; wide for a low Vdsat, a pair gated at T2 leaves it 80 mV at ss_cold
MTB tb nb VSS VSS nfet_01v8 W=16 L=2 nf=4 ; wide for a low Vdsat, a pair gated at T2 leaves it 80 mV at ss_cold
* input pairs
MAS dn INP ta VSS nfet_01v8_lvt W=8 L=1 nf=2 ; low Vt for T2 at ss_cold, at balance with REFP at the threshold
MAR dp REFP ta VSS nfet_01v8_lvt W=8 L=1 nf=2 ; same device as the signal input
MBS dp INN tb VSS nfet_01v8_lvt W=8 L=1 nf=2 ; own tail, so the common-mode gap to the ladder drops out
MBR dn REFN tb VSS nfet_01v8_lvt W=8 L=1 nf=2 ; same device as the signal input
* preamp loads
RLN VDD dn VSS res_high_po W=0.35 L=50 ; gain 5.5, 0.5 ns
RLP VDD dp VSS res_high_po W=0.35 L=50 ; gain 5.5, 0.5 ns
Cwire_dn dn VSS 3f
Cwire_dp dp VSS 3f
* latch input
MT tail CLK VSS VSS nfet_01v8 W=2 L=0.15 nf=2
MIN fn dp tail VSS nfet_01v8 W=2 L=0.3 nf=2 ; longer than minimum for matching
MIP fp dn tail VSS nfet_01v8 W=2 L=0.3 nf=2 ; longer than minimum for matching
* latch
MNN xn xp fn VSS nfet_01v8 W=1 L=0.15
MNP xp xn fp VSS nfet_01v8 W=1 L=0.15
MPN xn xp VDD VDD pfet_01v8 W=1 L=0.15
MPP xp xn VDD VDD pfet_01v8 W=1 L=0.15
Cwire_xn xn VSS 1f
Cwire_xp xp VSS 1f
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

.subckt bootstrap_switch IN OUT PH1 PH1B VDD VSS

* sampler
MN OUT G IN IN nfet_g5v0d10v5 W=208 L=0.5 nf=16 ; 35 ohm at 0.9 VDD boost, ss at 105 C
MP OUT PH1B IN VDD pfet_01v8_lvt W=20 L=0.35 nf=4 ; offsets the boost loss at the top of the range
DW IN VDD diode_pw2nd_05v5_esd area=243 perim=78 ; MN p-well over deep n-well, 374 um2 after the wrapper's 1.54

* boost capacitor
CB TOP BOT cap_mim_m3_1 W=30 L=30 MF=4 ; 7.2 pF keeps the boost above 0.9 VDD

* precharge while holding
MC TOP GC VDD TOP pfet_g5v0d10v5 W=10 L=0.5 ; recharges CB within the hold phase
M14 GC PH1B VSS VSS nfet_g5v0d10v5 W=1 L=0.5 ; GC reaches VDD+VIN
MB BOT PH1B VSS VSS nfet_01v8 W=2 L=0.15 ; BOT stays below VDD
MG G PH1B VSS VSS nfet_g5v0d10v5 W=8 L=0.5 ; MN off within 1 ns of PH1 falling

* boost while tracking
M13 GC PH1B TOP TOP pfet_g5v0d10v5 W=2 L=0.5 ; turns MC off before BOT rises
M11 G PH1B TOP TOP pfet_g5v0d10v5 W=12 L=0.5 nf=2 ; charges the sampler gate
M9 BOT G IN VSS nfet_g5v0d10v5 W=6 L=0.5 ; boosted, strong at low VIN
M10 BOT PH1B IN VDD pfet_01v8_lvt W=6 L=0.35 ; clocked, strong at high VIN
M12 BOT PH1 IN VSS nfet_01v8_lvt W=6 L=0.15 ; holds BOT against the clock kick at the start of tracking

* wiring
Cwire_gate G VSS 10f
.ends

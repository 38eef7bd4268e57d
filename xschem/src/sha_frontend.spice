.subckt sha_frontend VINP VINN TOPP TOPN OUTP OUTN VCMI PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS

* input switches
XBP VINP BOTP PH1 PH1B VDD VSS bootstrap_switch
XBN VINN BOTN PH1 PH1B VDD VSS bootstrap_switch

* sampling capacitors p
CSP1 TOPP BOTP cap_mim_m3_1 W=12.1 L=12.1 MF=1 ; 0.3 pF unit, bottom plate on the driven side
CSP2 TOPP BOTP cap_mim_m3_1 W=12.1 L=12.1 MF=1
CSP3 TOPP BOTP cap_mim_m3_1 W=12.1 L=12.1 MF=1
CSP4 TOPP BOTP cap_mim_m3_1 W=12.1 L=12.1 MF=1

* sampling capacitors n
CSN1 TOPN BOTN cap_mim_m3_1 W=12.1 L=12.1 MF=1 ; 0.3 pF unit, bottom plate on the driven side
CSN2 TOPN BOTN cap_mim_m3_1 W=12.1 L=12.1 MF=1
CSN3 TOPN BOTN cap_mim_m3_1 W=12.1 L=12.1 MF=1
CSN4 TOPN BOTN cap_mim_m3_1 W=12.1 L=12.1 MF=1

* top-plate switches
MTPN TOPP PH1E VCMI VSS nfet_01v8_lvt W=40 L=0.15 nf=4 ; VCMI from 0.5 to 1.1 V
MTPP TOPP PH1EB VCMI VDD pfet_01v8_lvt W=80 L=0.35 nf=8
MTNN TOPN PH1E VCMI VSS nfet_01v8_lvt W=40 L=0.15 nf=4
MTNP TOPN PH1EB VCMI VDD pfet_01v8_lvt W=80 L=0.35 nf=8

* flip switches
MFPN BOTP PH2 OUTP VSS nfet_01v8_lvt W=40 L=0.15 nf=4 ; at most 290 ohm from 0.6 to 1.2 V at ss_cold
MFPP BOTP PH2B OUTP VDD pfet_01v8_lvt W=80 L=0.35 nf=8
MFNN BOTN PH2 OUTN VSS nfet_01v8_lvt W=40 L=0.15 nf=4
MFNP BOTN PH2B OUTN VDD pfet_01v8_lvt W=80 L=0.35 nf=8

* wiring
Cwire_vinp VINP VSS 30f
Cwire_vinn VINN VSS 30f
Cwire_botp BOTP VSS 20f
Cwire_botn BOTN VSS 20f
Cwire_topp TOPP VSS 30f
Cwire_topn TOPN VSS 30f
Cwire_outp OUTP VSS 30f
Cwire_outn OUTN VSS 30f
.ends

* sample-and-hold: front end and OTA in flip-around
.subckt sha VINP VINN OUTP OUTN VCM VCMI IBIAS PH1 PH1B PH1E PH1EB PH2 PH2B RST VDD VSS
xfe VINP VINN topp topn OUTP OUTN VCMI PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS sha_frontend

* p-well to deep n-well junction of each sampler, 14.98 x 15.93 um as drawn
* Magic extracts no device for it, so it stays here for both the schematic and the layout.
dwellp VINP VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=238.6 pj=61.8
dwelln VINN VDD sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor area=238.6 pj=61.8

* the top plates close the loop through the inverting inputs
xota topn topp OUTP OUTN VCM IBIAS PH2 PH2B PH1 PH1B RST VDD VSS ota
.ends

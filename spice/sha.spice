* sample-and-hold: front end and OTA in flip-around
.subckt sha VINP VINN OUTP OUTN VCM VCMI IBIAS PH1 PH1B PH1E PH1EB PH2 PH2B RST VDD VSS
xfe VINP VINN topp topn OUTP OUTN VCMI PH1 PH1B PH1E PH1EB PH2 PH2B VDD VSS sha_frontend

* the top plates close the loop through the inverting inputs
xota topn topp OUTP OUTN VCM IBIAS PH2 PH2B PH1 PH1B RST VDD VSS ota
.ends

* converter top: clocks, SHA, two stages and the last flash
* outputs are the 43 latched comparator bits
.include sha.spice
.include stage.spice
.include subadc.spice
.include flash.spice

.subckt adc VINP VINN CLK VREFP VREFN VCM VCMI IBIAS1 IBIAS2 IBIAS3 RST
+ S1P1 S1P2 S1P3 S1P4 S1P5 S1P6 S1P7 S1N1 S1N2 S1N3 S1N4 S1N5 S1N6 S1N7
+ S2P1 S2P2 S2P3 S2P4 S2P5 S2P6 S2P7 S2N1 S2N2 S2N3 S2N4 S2N5 S2N6 S2N7
+ B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 VDD VSS
xclk CLK ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb ck1 ck2 VDD VSS clockgen

* SHA tracks in PH1 and holds in PH2
xsha VINP VINN shp shn VCM VCMI IBIAS1 ph1 ph1b ph1e ph1eb ph2 ph2b RST VDD VSS sha

* stage 1 samples in PH2 and amplifies in PH1, FLASH1 fires after PH2E falls
xs1 shp shn r1p r1n VREFP VREFN VCM VCMI IBIAS2 ck2
+ S1P1 S1P2 S1P3 S1P4 S1P5 S1P6 S1P7 S1N1 S1N2 S1N3 S1N4 S1N5 S1N6 S1N7
+ ph2 ph2b ph2e ph2eb ph1 ph1b RST VDD VSS stage1

* stage 2 samples in PH1 and amplifies in PH2, FLASH2 fires after PH1E falls
xs2 r1p r1n r2p r2n VREFP VREFN VCM VCMI IBIAS3 ck1
+ S2P1 S2P2 S2P3 S2P4 S2P5 S2P6 S2P7 S2N1 S2N2 S2N3 S2N4 S2N5 S2N6 S2N7
+ ph1 ph1b ph1e ph1eb ph2 ph2b RST VDD VSS stage2

* FLASH3 fires after PH2E falls, at the end of the stage 2 amplify phase
xf3 r2p r2n VREFP VREFN ck2 B1 B2 B3 B4 B5 B6 B7 B8 B9 B10 B11 B12 B13 B14 B15 VDD VSS flash
.ends

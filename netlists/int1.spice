* First integrator

.subckt int1 INP INN y1p y1n VREFP VREFN VCM cmref ibias sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ p1 p1b p1d p1db p2 p2b p2d p2db preset presetn VDDA VSSA

* Cs and Ci units
Xcaps stp stn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 vip vin y1p y1n VSSA dac_caps

* DAC elements, each sampling the input in p1
Xdac0 sel0 INP INN bp0 bn0 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac1 sel1 INP INN bp1 bn1 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac2 sel2 INP INN bp2 bn2 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac3 sel3 INP INN bp3 bn3 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac4 sel4 INP INN bp4 bn4 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac5 sel5 INP INN bp5 bn5 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac6 sel6 INP INN bp6 bn6 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch

* Top plates: VCM in p1, virtual ground in p2
Xtop1p stp VCM p1 p1b VDDA VSSA tg
Xtop1n stn VCM p1 p1b VDDA VSSA tg
Xtop2p stp vip p2 p2b VDDA VSSA tg
Xtop2n stn vin p2 p2b VDDA VSSA tg

* Preset: Ci shorted, outputs at VCM
Xrstp vip y1p preset presetn VDDA VSSA tg
Xrstn vin y1n preset presetn VDDA VSSA tg
Xtiep y1p VCM preset presetn VDDA VSSA tg
Xtien y1n VCM preset presetn VDDA VSSA tg

* Amplifier, outn integrating the + side
Xota vip vin y1n y1p cmfb ibias VDDA VSSA ota
Xcmfb y1n y1p cmfb VCM cmref p1 p1b p2 p2b preset presetn VDDA VSSA cmfb

.ends int1

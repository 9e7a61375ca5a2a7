* Modulator core

.include int1.spice
.include int2.spice
.include quantizer.spice

.subckt sdm_core INP INN VREFP VREFN VCM CLK PD preset presetn sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ th0 th1 th2 th3 th4 th5 th6 p1 p1d VDDA VSSA

* Clock phases and bias
Xclk CLK PD p1 p1b p1d p1db p2 p2b p2d p2db lat VDDA VSSA clkgen
Xbias PD ib1 ib2 cmref1 cmref2 VDDA VSSA bias

* Loop filter
Xint1 INP INN y1p y1n VREFP VREFN VCM cmref1 ib1 sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ p1 p1b p1d p1db p2 p2b p2d p2db preset presetn VDDA VSSA int1
Xint2 y1p y1n y2p y2n VCM cmref2 ib2 p1 p1b p1d p1db p2 p2b p2d p2db preset presetn VDDA VSSA int2

* Feed-forward sum and quantizer
* Reset the sum on p2d, after lat has put the comparators in reset on p2, so that no
* comparator is still latched while its inputs move to VCM.
Xsum INP INN y1p y1n y2p y2n sump sumn VCM p1d p1db p2d p2db VDDA VSSA ffsum
Xquant sump sumn VREFP VREFN lat PD th0 th1 th2 th3 th4 th5 th6 VDDA VSSA quantizer

.ends sdm_core

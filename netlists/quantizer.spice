* sonde-tally quantizer

.subckt quantizer sump sumn VREFP VREFN lat PD th0 th1 th2 th3 th4 th5 th6 VDDA VSSA

* Threshold ladder
xladder VREFP VREFN PD t3p t2p t1p t0 t1n t2n t3n VDDA VSSA ladder

* Comparators from the lowest threshold up
xc0 sump sumn t3n t3p lat PD th0 VDDA VSSA comparator
xc1 sump sumn t2n t2p lat PD th1 VDDA VSSA comparator
xc2 sump sumn t1n t1p lat PD th2 VDDA VSSA comparator
xc3 sump sumn t0 t0 lat PD th3 VDDA VSSA comparator
xc4 sump sumn t1p t1n lat PD th4 VDDA VSSA comparator
xc5 sump sumn t2p t2n lat PD th5 VDDA VSSA comparator
xc6 sump sumn t3p t3n lat PD th6 VDDA VSSA comparator

.ends

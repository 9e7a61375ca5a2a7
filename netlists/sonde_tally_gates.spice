* sonde-tally macro with its DWA logic on the kit's hd cells

* The gate-level logic is written by make flow from the routed netlist (scripts/gates_to_spice.py).
.include sdm_core.spice
.include ../build/dwa_gates.spice

.subckt sonde_tally INP INN VREFP VREFN VCM CLK PD DWA_EN D0 D1 D2 VDDA VSSA

* Analog core
Xcore INP INN VREFP VREFN VCM CLK PD preset presetn sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ th0 th1 th2 th3 th4 th5 th6 p1 p1d VDDA VSSA sdm_core

* DWA pointer logic
* The thermometer is registered on the fall of p1d, after every comparator has decided
Xlogic p1 p1d PD DWA_EN th0 th1 th2 th3 th4 th5 th6 sel0 sel1 sel2 sel3 sel4 sel5 sel6 D0 D1 D2
+ preset presetn VDDA VSSA dwa_logic

.ends sonde_tally

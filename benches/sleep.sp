* sonde-tally power-down current

* Take the DWA logic as routed, on the kit's hd cells, so that its leakage counts
.include ../netlists/sonde_tally_gates.spice
.param tclk=976.5625n max_step=20n dcin=0.7
.include pins.inc

* Power-down from the operating point on, with the clock running
* Start from the power-down operating point, where every node that floats in power-down has come to
* rest. After an active run, the OTAs' first-stage nodes relax through their diode-connected loads,
* and their current falls as 1/t for milliseconds (review V6), so no window of a short run after
* active cycles stops falling. The wake bench enters power-down from active cycles.
Vpd pd_source 0 {vdd}

Xdut INP INN VREFP VREFN VCM CLK PD DWA_EN D0 D1 D2 VDDA 0 sonde_tally

* Take two successive windows of ten clock cycles, after the clock's first ten
* Each window holds whole cycles from the same phase, so that the clock pin's charge and discharge
* cancel in both.
.param early_start={10*tclk} late_start={20*tclk} late_end={30*tclk}

* Solve with KLU and let the step grow to 20 ns between the clock's edges
* The routed logic adds about 2,900 transistors, and with SPARSE and 2 ns steps a tt run took 26 minutes.
* A 100 ns longest step read the tt figure 6.5% low and saved 3% of the run, so it stays 20 ns.
* Skip the evaluation of a device whose terminal voltages and current have moved by less than
* reltol since its last one (bypass), which cut a run by a fifth. doc/failures.md compares the
* figures with and without it.
* Tighten abstol to 0.01 pA, since bypass lets each device's current lag by up to abstol and the
* figure is a sum of leakages. At the default 1 pA the tt figure read 3.5% high, at 0.01 pA 0.9%.
.option method=gear klu bypass=1 abstol=1e-14
.tran 1n {late_end} 0 {max_step}
.save i(Vsupply) i(Vrefp) i(Vrefn) i(Vcm) i(Vinp) i(Vinn) i(Vclk) i(Vpd) i(Vdwa)

* Average each source over the early window
.meas tran vdda_early avg i(Vsupply) from={early_start} to={late_start}
.meas tran vrefp_early avg i(Vrefp) from={early_start} to={late_start}
.meas tran vrefn_early avg i(Vrefn) from={early_start} to={late_start}
.meas tran vcm_early avg i(Vcm) from={early_start} to={late_start}
.meas tran inp_early avg i(Vinp) from={early_start} to={late_start}
.meas tran inn_early avg i(Vinn) from={early_start} to={late_start}
.meas tran clk_early avg i(Vclk) from={early_start} to={late_start}
.meas tran pd_early avg i(Vpd) from={early_start} to={late_start}
.meas tran dwa_en_early avg i(Vdwa) from={early_start} to={late_start}

* Average each source over the late window
.meas tran vdda_current avg i(Vsupply) from={late_start} to={late_end}
.meas tran vrefp_current avg i(Vrefp) from={late_start} to={late_end}
.meas tran vrefn_current avg i(Vrefn) from={late_start} to={late_end}
.meas tran vcm_current avg i(Vcm) from={late_start} to={late_end}
.meas tran inp_current avg i(Vinp) from={late_start} to={late_end}
.meas tran inn_current avg i(Vinn) from={late_start} to={late_end}
.meas tran clk_current avg i(Vclk) from={late_start} to={late_end}
.meas tran pd_current avg i(Vpd) from={late_start} to={late_end}
.meas tran dwa_en_current avg i(Vdwa) from={late_start} to={late_end}

* Sum every pin's current, so that a ladder or a VCM path left on in power-down counts
* The row takes the late window, and the ratio shows that the current does not fall.
.meas tran supply_early_ua param='1e6*(abs(vdda_early) + abs(vrefp_early) + abs(vrefn_early) + abs(vcm_early) + abs(inp_early) + abs(inn_early) + abs(clk_early) + abs(pd_early) + abs(dwa_en_early))'
.meas tran supply_current_ua param='1e6*(abs(vdda_current) + abs(vrefp_current) + abs(vrefn_current) + abs(vcm_current) + abs(inp_current) + abs(inn_current) + abs(clk_current) + abs(pd_current) + abs(dwa_en_current))'
.meas tran window_ratio param='supply_early_ua/supply_current_ua'

* Print each pin's share of the late window in uA
* A current that leaves by VCM or a reference has entered by another pin, so the sum counts it twice.
.meas tran vdda_current_ua param='1e6*abs(vdda_current)'
.meas tran vrefp_current_ua param='1e6*abs(vrefp_current)'
.meas tran vrefn_current_ua param='1e6*abs(vrefn_current)'
.meas tran vcm_current_ua param='1e6*abs(vcm_current)'
.meas tran inp_current_ua param='1e6*abs(inp_current)'
.meas tran inn_current_ua param='1e6*abs(inn_current)'
.meas tran clk_current_ua param='1e6*abs(clk_current)'
.meas tran pd_current_ua param='1e6*abs(pd_current)'
.meas tran dwa_en_current_ua param='1e6*abs(dwa_en_current)'
.end

* sonde-tally power-down current

* Take the DWA logic as routed, on the kit's hd cells, so that its leakage counts
.include ../netlists/sonde_tally_gates.spice
.param tclk=976.5625n max_step=20n dcin=0.7
.include pins.inc

* Ten active cycles, then power-down with the clock running
.param tsleep={2u + 10*tclk}
Vpd pd_source 0 pwl(0 {vdd} 2u {vdd} {2u + 2n} 0 {tsleep} 0 {tsleep + 2n} {vdd})

Xdut INP INN VREFP VREFN VCM CLK PD DWA_EN D0 D1 D2 VDDA 0 sonde_tally

* Solve with KLU and let the step grow to 20 ns between the clock's edges
* The routed logic adds about 2,900 transistors, and with SPARSE and 2 ns steps a tt run took 26 minutes.
* Skip the evaluation of a device whose terminal voltages and current have moved by less than
* reltol since its last one (bypass), which cut a run by a fifth. doc/failures.md compares the
* figures with and without it.
* Tighten abstol to 0.01 pA, since bypass lets each device's current lag by up to abstol and the
* figure is a sum of leakages. At the default 1 pA the tt figure read 3.5% high, at 0.01 pA 0.9%.
.option method=gear klu bypass=1 abstol=1e-14
.tran 1n {tsleep + 26u} 0 {max_step}
.save i(Vsupply) i(Vrefp) i(Vrefn) i(Vcm) i(Vinp) i(Vinn) i(Vclk) i(Vpd) i(Vdwa)

* Average each source over 20 us once power-down has settled
.meas tran vdda_current avg i(Vsupply) from={tsleep + 6u} to={tsleep + 26u}
.meas tran vrefp_current avg i(Vrefp) from={tsleep + 6u} to={tsleep + 26u}
.meas tran vrefn_current avg i(Vrefn) from={tsleep + 6u} to={tsleep + 26u}
.meas tran vcm_current avg i(Vcm) from={tsleep + 6u} to={tsleep + 26u}
.meas tran inp_current avg i(Vinp) from={tsleep + 6u} to={tsleep + 26u}
.meas tran inn_current avg i(Vinn) from={tsleep + 6u} to={tsleep + 26u}
.meas tran clk_current avg i(Vclk) from={tsleep + 6u} to={tsleep + 26u}
.meas tran pd_current avg i(Vpd) from={tsleep + 6u} to={tsleep + 26u}
.meas tran dwa_en_current avg i(Vdwa) from={tsleep + 6u} to={tsleep + 26u}

* Sum every pin's current, so that a ladder or a VCM path left on in power-down counts
.meas tran supply_current_ua param='1e6*(abs(vdda_current) + abs(vrefp_current) + abs(vrefn_current) + abs(vcm_current) + abs(inp_current) + abs(inn_current) + abs(clk_current) + abs(pd_current) + abs(dwa_en_current))'

* Print each pin's share in uA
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

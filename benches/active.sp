* sonde-tally active current

.include ../netlists/sonde_tally.spice
.param tclk=976.5625n dcin=0.3
.include pins.inc

Vpd pd_source 0 pwl(0 {vdd} 2u {vdd} {2u + 2n} 0)

Xdut INP INN VREFP VREFN VCM CLK PD DWA_EN D0 D1 D2 VDDA 0 sonde_tally

.option method=gear klu
.tran 1n {2u + 44*tclk} 0 5n
.save i(Vsupply)

* Average over 32 cycles after 12 cycles of wake
.meas tran vdda_current avg i(Vsupply) from={2u + 12*tclk} to={2u + 44*tclk}
.meas tran supply_current_ua param='-1e6*vdda_current'

.end

* sonde-tally wake from power-down

.include ../netlists/sonde_tally.spice
.param tclk=976.5625n dcin=0.3 sleep_us=0
.include pins.inc

* Power-down: either held from the start, or 20 active cycles and then sleep_us asleep
.param tactive={2u + 20*tclk}
.param trelease={tactive + sleep_us*1u + 1u}
.param active_level={sleep_us > 0 ? 0 : vdd}
Vpd pd_source 0 pwl(0 {vdd} 2u {vdd} {2u + 2n} {active_level} {tactive} {active_level}
+ {tactive + 2n} {vdd} {trelease} {vdd} {trelease + 2n} 0)

Xdut INP INN VREFP VREFN VCM CLK PD DWA_EN D0 D1 D2 VDDA 0 sonde_tally

* Skip the evaluation of a device whose terminal voltages and current have moved by less than
* reltol since its last one (bypass), which cut a run by a fifth. doc/failures.md compares the
* figures with and without it.
.option method=gear klu bypass=1
* Carry the release time into the control section, which does not know .param values
Vrelease release_probe 0 {trelease}

* Let the step grow to 100 ns, which the 1 ms sleep needs and the clock edges cut while awake
* Run 20 us past the release, so that the last 4 us, which set each final value, start 6 us after
* the rows' 10 us.
.tran 1n {trelease + 20u} 0 100n
.save v(release_probe) v(xdut.xcore.p2) v(xdut.xcore.y1p) v(xdut.xcore.y1n) v(xdut.xcore.y2p) v(xdut.xcore.y2n)
+ v(xdut.xcore.xbias.rtop) v(xdut.xcore.xbias.rbot) v(xdut.xcore.xbias.su)
.control
set num_threads=1
run
meas tran release_s find v(release_probe) at=0
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat v(xdut.xcore.p2) v(xdut.xcore.y1p) v(xdut.xcore.y1n) v(xdut.xcore.y2p) v(xdut.xcore.y2n)
+ v(xdut.xcore.xbias.rtop) v(xdut.xcore.xbias.rbot) v(xdut.xcore.xbias.su)
.endc
.end

* quantizer thresholds and gain from a slow input ramp

.include build/comparator.spice
.include build/ladder.spice
.include build/ffsum.spice
.include netlists/quantizer.spice

.param period = 976.6n
.param edge = 2n
.param start = '6*period'
.param cycles = 400
.param stop = 'start + cycles*period'
.param span = 1.0

* Supply
Vdd vdda 0 {vdd}

* References and common mode through 100 Ohm with 1 nF at the pin
Vrefp refp_src 0 {vrefp}
Rrefp refp_src vrefp 100
Crefp vrefp 0 1n
Vrefn refn_src 0 {vrefn}
Rrefn refn_src vrefn 100
Crefn vrefn 0 1n
Vvcm vcm_src 0 {vcm}
Rvcm vcm_src vcm 100
Cvcm vcm 0 1n

* Ramp u from -span to +span, through 1 kOhm and 10 pF per side
Vup up_src 0 pwl(0 '{vcm}-span/2' start '{vcm}-span/2' stop '{vcm}+span/2')
Rup up_src up 1k
Cup up 0 10p
Vun un_src 0 pwl(0 '{vcm}+span/2' start '{vcm}+span/2' stop '{vcm}-span/2')
Run un_src un 1k
Cun un 0 10p

* Integrator outputs held at VCM through the closed-loop output impedance
Vy1p y1p_src 0 {vcm}
Ry1p y1p_src y1p 1k
Cy1p y1p 0 0.5p
Vy1n y1n_src 0 {vcm}
Ry1n y1n_src y1n 1k
Cy1n y1n 0 0.5p
Vy2p y2p_src 0 {vcm}
Ry2p y2p_src y2p 1k
Cy2p y2p 0 0.5p
Vy2n y2n_src 0 {vcm}
Ry2n y2n_src y2n 1k
Cy2n y2n 0 0.5p

* Clock phases through 50 Ohm with 2 ns edges
* p1 high for 470 ns, the ffsum reset (p2d) starts 23 ns after p1 falls
* lat rises with the fall of p1 and falls as p2 rises, as clkgen makes it. The sum is reset 3 ns
* later, on p2d, as in sdm_core, so the StrongARM's reset kick meets a node that is then reset.
Vp1 p1_src 0 pulse(0 {vdd} 0 edge edge '470n-edge' period)
Rp1 p1_src p1 50
Vp1d p1d_src 0 pulse(0 {vdd} 3n edge edge '470n-edge' period)
Rp1d p1d_src p1d 50
Vp1db p1db_src 0 pulse({vdd} 0 3n edge edge '470n-edge' period)
Rp1db p1db_src p1db 50
Vp2 p2_src 0 pulse(0 {vdd} 493n edge edge '463n-edge' period)
Rp2 p2_src p2 50
Vp2b p2b_src 0 pulse({vdd} 0 493n edge edge '463n-edge' period)
Rp2b p2b_src p2b 50
Vlat lat_src 0 pulse(0 {vdd} 470n edge edge '20n-edge' period)
Rlat lat_src lat 50

* Power-down for the first two cycles
Vpd pd_src 0 pwl(0 {vdd} '2*period' {vdd} '2*period+edge' 0)
Rpd pd_src pd 50

* Feed-forward sum and quantizer
xffsum up un y1p y1n y2p y2n sump sumn vcm p1d p1db p2 p2b vdda 0 ffsum
xquant sump sumn vrefp vrefn lat pd th0 th1 th2 th3 th4 th5 th6 vdda 0 quantizer

* Next stage, the logic inputs
Cth0 th0 0 5f
Cth1 th1 0 5f
Cth2 th2 0 5f
Cth3 th3 0 5f
Cth4 th4 0 5f
Cth5 th5 0 5f
Cth6 th6 0 5f

.tran 0.5n 397u 0 10n
.save v(up) v(un) v(lat) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(sump) v(sumn)

.control
run
set wr_singlescale
set wr_vecnames
wrdata quantizer.dat v(up) v(un) v(lat) v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6)

.endc

.end

* quantizer thresholds, kickback and timing on the real clock

.include build/clkgen.spice
.include build/comparator.spice
.include build/ladder.spice
.include build/ffsum.spice
.include netlists/quantizer.spice
.include clock_loads.inc

.param period = 976.6n
.param fs = 0.8

* Segment boundaries, in cycles, each during p2 after the cycle's decision
.param b1 = '3*period + 50n'
.param b2 = '103*period + 50n'
.param b3 = '159*period + 50n'
.param b4 = '215*period + 50n'
.param b5 = '243*period + 50n'
.param b6 = '271*period + 50n'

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

* Clock through 50 Ohm with 2 ns edges, power-down for the first cycle and a half
Vclk clk_src 0 pulse(0 {vdd} 100n 2n 2n 486.3n {period})
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} '1.6*period' {vdd} '1.6*period+2n' 0)
Rpd pd_src pd 50

* Input u in five ramps, one for each pair of integrator outputs, through 1 kOhm and 10 pF a side
* The ramps cross every threshold with y1 and y2 at rest, then the thresholds in reach with y1 at
* +-4/7 and y2 at +-2/7 of full scale, twice the bounds of the loop without overload.
.param ua0 = -1.15
.param ua1 = 1.15
.param ub0 = -1.06
.param ub1 = 0.2
.param uc0 = -0.2
.param uc1 = 1.06
.param ud0 = -1.06
.param ud1 = -0.37
.param ue0 = 0.37
.param ue1 = 1.06
Vup up_src 0 pwl(0 {vcm+fs/2*ua0} b1 {vcm+fs/2*ua0} b2 {vcm+fs/2*ua1} 'b2+2n' {vcm+fs/2*ub0} b3 {vcm+fs/2*ub1}
+ 'b3+2n' {vcm+fs/2*uc0} b4 {vcm+fs/2*uc1} 'b4+2n' {vcm+fs/2*ud0} b5 {vcm+fs/2*ud1} 'b5+2n' {vcm+fs/2*ue0} b6 {vcm+fs/2*ue1})
Rup up_src up 1k
Cup up 0 10p
Vun un_src 0 pwl(0 {vcm-fs/2*ua0} b1 {vcm-fs/2*ua0} b2 {vcm-fs/2*ua1} 'b2+2n' {vcm-fs/2*ub0} b3 {vcm-fs/2*ub1}
+ 'b3+2n' {vcm-fs/2*uc0} b4 {vcm-fs/2*uc1} 'b4+2n' {vcm-fs/2*ud0} b5 {vcm-fs/2*ud1} 'b5+2n' {vcm-fs/2*ue0} b6 {vcm-fs/2*ue1})
Run un_src un 1k
Cun un 0 10p

* Integrator outputs through the closed-loop output impedance, y1 at 0, +4/7, -4/7, +4/7, -4/7
.param y1b = '4/7'
.param y2b = '2/7'
Vy1p y1p_src 0 pwl(0 {vcm} b2 {vcm} 'b2+2n' {vcm+fs/2*y1b} b3 {vcm+fs/2*y1b} 'b3+2n' {vcm-fs/2*y1b}
+ b4 {vcm-fs/2*y1b} 'b4+2n' {vcm+fs/2*y1b} b5 {vcm+fs/2*y1b} 'b5+2n' {vcm-fs/2*y1b})
Ry1p y1p_src y1p 1k
Cy1p y1p 0 0.5p
Vy1n y1n_src 0 pwl(0 {vcm} b2 {vcm} 'b2+2n' {vcm-fs/2*y1b} b3 {vcm-fs/2*y1b} 'b3+2n' {vcm+fs/2*y1b}
+ b4 {vcm+fs/2*y1b} 'b4+2n' {vcm-fs/2*y1b} b5 {vcm-fs/2*y1b} 'b5+2n' {vcm+fs/2*y1b})
Ry1n y1n_src y1n 1k
Cy1n y1n 0 0.5p

* y2 at 0, -2/7, +2/7, +2/7, -2/7
Vy2p y2p_src 0 pwl(0 {vcm} b2 {vcm} 'b2+2n' {vcm-fs/2*y2b} b3 {vcm-fs/2*y2b} 'b3+2n' {vcm+fs/2*y2b}
+ b5 {vcm+fs/2*y2b} 'b5+2n' {vcm-fs/2*y2b})
Ry2p y2p_src y2p 1k
Cy2p y2p 0 0.5p
Vy2n y2n_src 0 pwl(0 {vcm} b2 {vcm} 'b2+2n' {vcm+fs/2*y2b} b3 {vcm+fs/2*y2b} 'b3+2n' {vcm-fs/2*y2b}
+ b5 {vcm-fs/2*y2b} 'b5+2n' {vcm+fs/2*y2b})
Ry2n y2n_src y2n 1k
Cy2n y2n 0 0.5p

* Clock generator with the loads of int1 and int2
Xclk clk pd p1 p1b p1d p1db p2 p2b p2d p2db lat vdda 0 clkgen
Xcore p1 p1b p1d p1db p2 p2b p2d p2db vcm vdda 0 core_phase_loads

* Feed-forward sum and quantizer, connected as in the core
Xsum up un y1p y1n y2p y2n sump sumn vcm p1d p1db p2d p2db vdda 0 ffsum
Xquant sump sumn vrefp vrefn lat pd th0 th1 th2 th3 th4 th5 th6 vdda 0 quantizer

* Next stage, the logic inputs
Cth0 th0 0 5f
Cth1 th1 0 5f
Cth2 th2 0 5f
Cth3 th3 0 5f
Cth4 th4 0 5f
Cth5 th5 0 5f
Cth6 th6 0 5f

* Step control while the comparators decide
* Hold the time step near 7 ps from the rise of lat until every StrongARM has regenerated to
* within 20% of the rails, and no longer than the fall of p1d. At longer steps gear damps the
* latch's regeneration, whose time constant is about 50 ps, and a comparator near its threshold
* hangs at mid-rail until the strobe kicks it (tests/cases/comparator_regeneration.sp). The 80 ps
* sine on 1 pF sets the step through the truncation error and loads no node of the circuit.
Bstep step 0 v = 'sin(6.2832e10/0.8*time) * u(v(lat) - vdd/2) * u(v(p1d) - vdd/2) * (1
+ - u(abs(v(xquant.xc0.outl) - v(xquant.xc0.outr)) - 0.8*vdd) * u(abs(v(xquant.xc1.outl) - v(xquant.xc1.outr)) - 0.8*vdd)
+ * u(abs(v(xquant.xc2.outl) - v(xquant.xc2.outr)) - 0.8*vdd) * u(abs(v(xquant.xc3.outl) - v(xquant.xc3.outr)) - 0.8*vdd)
+ * u(abs(v(xquant.xc4.outl) - v(xquant.xc4.outr)) - 0.8*vdd) * u(abs(v(xquant.xc5.outl) - v(xquant.xc5.outr)) - 0.8*vdd)
+ * u(abs(v(xquant.xc6.outl) - v(xquant.xc6.outr)) - 0.8*vdd))'
Cstep step 0 1p

* Step control at the start of p1
* Hold the step near 0.2 ns from the rise of the clock to the rise of p1. With 1 to 3 ns steps
* there, SR latches that had held their decision for half a microsecond swapped within one step,
* and the same deck with 6 ps steps kept them (doc/failures.md).
Bedge edge 0 v = 'sin(6.2832e10/20*time) * u(v(clk) - vdd/2) * u(vdd/2 - v(p1))'
Cedge edge 0 1p

* Let the step grow to 20 ns between the clock's edges, as in the conversion bench
* With the hold ending at the decision, a 2 ns longest step let two SR latches flip in hold at
* the clock edge that starts the next p1 (doc/failures.md), and 20 ns steps let none flip.
.option klu method=gear
.tran 0.1n 'b6 - 50n' 0 20n
.save v(up) v(un) v(y1p) v(y1n) v(y2p) v(y2n) v(lat) v(p1d) v(sump) v(sumn)
+ v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6)
+ v(xquant.xc0.outl) v(xquant.xc0.outr) v(xquant.xc1.outl) v(xquant.xc1.outr)
+ v(xquant.xc2.outl) v(xquant.xc2.outr) v(xquant.xc3.outl) v(xquant.xc3.outr)
+ v(xquant.xc4.outl) v(xquant.xc4.outr) v(xquant.xc5.outl) v(xquant.xc5.outr)
+ v(xquant.xc6.outl) v(xquant.xc6.outr) v(xquant.t3p) v(xquant.t3n)

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata quantizer.dat v(up) v(un) v(y1p) v(y1n) v(y2p) v(y2n) v(lat) v(p1d) v(sump) v(sumn)
+ v(th0) v(th1) v(th2) v(th3) v(th4) v(th5) v(th6)
+ v(xquant.xc0.outl) v(xquant.xc0.outr) v(xquant.xc1.outl) v(xquant.xc1.outr)
+ v(xquant.xc2.outl) v(xquant.xc2.outr) v(xquant.xc3.outl) v(xquant.xc3.outr)
+ v(xquant.xc4.outl) v(xquant.xc4.outr) v(xquant.xc5.outl) v(xquant.xc5.outr)
+ v(xquant.xc6.outl) v(xquant.xc6.outr) v(xquant.t3p) v(xquant.t3n)
.endc

.end

* Integrator loop gain, sampling and integration phases

.include build/ota.spice
.include build/cmfb.spice
.include build/bias.spice
.include build/tg.spice
.include build/dac_caps.spice
.include build/int2_caps.spice

* Supplies, references, static phases
Vdd VDDA 0 {vdd}
Vcm VCM 0 {vcm}
Vrp VREFP 0 {vrefp}
Vrn VREFN 0 {vrefn}
Vhi hi 0 {vdd}
Vlo lo 0 0

* Injection amplitudes, one nonzero in each run
.param vdm=0 idm=0 vcmi=0 icm=0

* Bias, one for int1 and int2 of each phase
Xbias_a lo ib1a ib2a ref1a ref2a VDDA 0 bias
Xbias_b lo ib1b ib2b ref1b ref2b VDDA 0 bias

* int1 in p2: Cs on the summing node, bottoms at the references
Xc1 cs1p cs1n VREFP VREFP VREFP VREFP VREFP VREFP VREFP VREFN VREFN VREFN VREFN VREFN VREFN VREFN
+ f1p f1n y1p y1n 0 dac_caps
Xs1p cs1p f1p hi lo VDDA 0 tg
Xs1n cs1n f1n hi lo VDDA 0 tg
Xo1 g1p g1n y1n y1p k1g ib1a VDDA 0 ota
Xm1 y1n y1p k1f VCM ref1a lo hi hi lo lo hi VDDA 0 cmfb
Vt1p g1p f1p dc 0 ac {vdm+vcmi}
Vt1n g1n f1n dc 0 ac {-vdm+vcmi}
It1p 0 f1p dc 0 ac {idm+icm}
It1n 0 f1n dc 0 ac {-idm+icm}
Vk1 k1g k1f dc 0 ac {vcmi}
Ik1 0 k1f dc 0 ac {icm}
R1p f1p y1p 1e9 noisy=0
R1n f1n y1n 1e9 noisy=0
B1 k1s 0 V = v(ref1a) + (v(y1p)+v(y1n))/2 - v(VCM)
R1k k1s k1f 1e9 noisy=0

* int1 in p1: Cs tops at VCM, y1 drives int2's sampling caps and the ffsum
Xc2 cs2p cs2n VREFP VREFP VREFP VREFP VREFP VREFP VREFP VREFN VREFN VREFN VREFN VREFN VREFN VREFN
+ f2p f2n y2p y2n 0 dac_caps
Xs2p cs2p VCM hi lo VDDA 0 tg
Xs2n cs2n VCM hi lo VDDA 0 tg
Xo2 g2p g2n y2n y2p k2g ib1b VDDA 0 ota
Xm2 y2n y2p k2f VCM ref1b hi lo lo hi lo hi VDDA 0 cmfb
Xl2p y2p b2p hi lo VDDA 0 tg
Xl2n y2n b2n hi lo VDDA 0 tg
XC2sp VCM b2p sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 MF=1
XC2sn VCM b2n sky130_fd_pr__cap_mim_m3_1 W=8.51 L=8.51 MF=1
C2bp b2p 0 5f
C2bn b2n 0 5f
Xf2p y2p h2p hi lo VDDA 0 tg
Xf2n y2n h2n hi lo VDDA 0 tg
XC2fp VCM h2p sky130_fd_pr__cap_mim_m3_1 W=13.85 L=13.85 MF=1
XC2fpb VCM h2p sky130_fd_pr__cap_mim_m3_1 W=13.85 L=13.85 MF=1
XC2fn VCM h2n sky130_fd_pr__cap_mim_m3_1 W=13.85 L=13.85 MF=1
XC2fnb VCM h2n sky130_fd_pr__cap_mim_m3_1 W=13.85 L=13.85 MF=1
C2hp h2p 0 6f
C2hn h2n 0 6f
Vt2p g2p f2p dc 0 ac {vdm+vcmi}
Vt2n g2n f2n dc 0 ac {-vdm+vcmi}
It2p 0 f2p dc 0 ac {idm+icm}
It2n 0 f2n dc 0 ac {-idm+icm}
Vk2 k2g k2f dc 0 ac {vcmi}
Ik2 0 k2f dc 0 ac {icm}
R2p f2p y2p 1e9 noisy=0
R2n f2n y2n 1e9 noisy=0
B2 k2s 0 V = v(ref1b) + (v(y2p)+v(y2n))/2 - v(VCM)
R2k k2s k2f 1e9 noisy=0

* int2 in p2: Cs2 on the summing node, bottoms at VCM
Xc3 cs3p cs3n VCM VCM f3p f3n y3p y3n 0 int2_caps
Xs3p cs3p f3p hi lo VDDA 0 tg
Xs3n cs3n f3n hi lo VDDA 0 tg
Xo3 g3p g3n y3n y3p k3g ib2a VDDA 0 ota
Xm3 y3n y3p k3f VCM ref2a lo hi hi lo lo hi VDDA 0 cmfb
Vt3p g3p f3p dc 0 ac {vdm+vcmi}
Vt3n g3n f3n dc 0 ac {-vdm+vcmi}
It3p 0 f3p dc 0 ac {idm+icm}
It3n 0 f3n dc 0 ac {-idm+icm}
Vk3 k3g k3f dc 0 ac {vcmi}
Ik3 0 k3f dc 0 ac {icm}
R3p f3p y3p 1e9 noisy=0
R3n f3n y3n 1e9 noisy=0
B3 k3s 0 V = v(ref2a) + (v(y3p)+v(y3n))/2 - v(VCM)
R3k k3s k3f 1e9 noisy=0

* int2 in p1: Cs2 tops at VCM, y2 drives the ffsum
Xc4 cs4p cs4n VCM VCM f4p f4n y4p y4n 0 int2_caps
Xs4p cs4p VCM hi lo VDDA 0 tg
Xs4n cs4n VCM hi lo VDDA 0 tg
Xo4 g4p g4n y4n y4p k4g ib2b VDDA 0 ota
Xm4 y4n y4p k4f VCM ref2b hi lo lo hi lo hi VDDA 0 cmfb
Xf4p y4p h4p hi lo VDDA 0 tg
Xf4n y4n h4n hi lo VDDA 0 tg
XC4fp VCM h4p sky130_fd_pr__cap_mim_m3_1 W=13.85 L=13.85 MF=1
XC4fn VCM h4n sky130_fd_pr__cap_mim_m3_1 W=13.85 L=13.85 MF=1
C4hp h4p 0 3f
C4hn h4n 0 3f
Vt4p g4p f4p dc 0 ac {vdm+vcmi}
Vt4n g4n f4n dc 0 ac {-vdm+vcmi}
It4p 0 f4p dc 0 ac {idm+icm}
It4n 0 f4n dc 0 ac {-idm+icm}
Vk4 k4g k4f dc 0 ac {vcmi}
Ik4 0 k4f dc 0 ac {icm}
R4p f4p y4p 1e9 noisy=0
R4n f4n y4n 1e9 noisy=0
B4 k4s 0 V = v(ref2b) + (v(y4p)+v(y4n))/2 - v(VCM)
R4k k4s k4f 1e9 noisy=0

.control
op
let cm1p2 = (v(y1p) + v(y1n))/2
let cm1p1 = (v(y2p) + v(y2n))/2
let cm2p2 = (v(y3p) + v(y3n))/2
let cm2p1 = (v(y4p) + v(y4n))/2
echo "int1 output common mode p2 $&cm1p2 V, p1 $&cm1p1 V"
echo "int2 output common mode p2 $&cm2p2 V, p1 $&cm2p1 V"
echo "cmfb int1 $&v(k1f) ref $&v(ref1a), int2 $&v(k3f) ref $&v(ref2a)"

* Run the four injections: differential voltage, current, then common mode
alterparam vdm=1
reset
ac dec 40 1e3 1e9
alterparam vdm=0
alterparam idm=1
reset
ac dec 40 1e3 1e9
alterparam idm=0
alterparam vcmi=1
reset
ac dec 40 1e3 1e9
alterparam vcmi=0
alterparam icm=1
reset
ac dec 40 1e3 1e9

* Combine each pair into the loop gain (voltage and current injection)
setplot ac1
let t1dm = ac1.v(f1p)*0
let tv = -ac1.v(f1p)/ac1.v(g1p)
let ig = ac2.i(vt1p)
let ti = -(1 - ig)/ig
let t1dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(f2p)/ac1.v(g2p)
let ig = ac2.i(vt2p)
let ti = -(1 - ig)/ig
let t2dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(f3p)/ac1.v(g3p)
let ig = ac2.i(vt3p)
let ti = -(1 - ig)/ig
let t3dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac1.v(f4p)/ac1.v(g4p)
let ig = ac2.i(vt4p)
let ti = -(1 - ig)/ig
let t4dm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(k1f)/ac3.v(k1g)
let ig = ac4.i(vk1)
let ti = -(1 - ig)/ig
let t1cm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(k2f)/ac3.v(k2g)
let ig = ac4.i(vk2)
let ti = -(1 - ig)/ig
let t2cm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(k3f)/ac3.v(k3g)
let ig = ac4.i(vk3)
let ti = -(1 - ig)/ig
let t3cm = (tv*ti - 1)/(tv + ti + 2)
let tv = -ac3.v(k4f)/ac3.v(k4g)
let ig = ac4.i(vk4)
let ti = -(1 - ig)/ig
let t4cm = (tv*ti - 1)/(tv + ti + 2)

* Measure crossover and phase margin of each loop
let m1dm = db(t1dm)
let p1dm = 180 + 180/pi*cph(t1dm)
let m2dm = db(t2dm)
let p2dm = 180 + 180/pi*cph(t2dm)
let m3dm = db(t3dm)
let p3dm = 180 + 180/pi*cph(t3dm)
let m4dm = db(t4dm)
let p4dm = 180 + 180/pi*cph(t4dm)
let m1cm = db(t1cm)
let p1cm = 180 + 180/pi*cph(t1cm)
let m2cm = db(t2cm)
let p2cm = 180 + 180/pi*cph(t2cm)
let m3cm = db(t3cm)
let p3cm = 180 + 180/pi*cph(t3cm)
let m4cm = db(t4cm)
let p4cm = 180 + 180/pi*cph(t4cm)
meas ac dc1dm find m1dm at=1e3
meas ac f1dm when m1dm=0 fall=1
meas ac pm1dm find p1dm when m1dm=0 fall=1
meas ac f2dm when m2dm=0 fall=1
meas ac pm2dm find p2dm when m2dm=0 fall=1
meas ac f3dm when m3dm=0 fall=1
meas ac pm3dm find p3dm when m3dm=0 fall=1
meas ac f4dm when m4dm=0 fall=1
meas ac pm4dm find p4dm when m4dm=0 fall=1
meas ac dc1cm find m1cm at=1e3
meas ac f1cm when m1cm=0 fall=1
meas ac pm1cm find p1cm when m1cm=0 fall=1
meas ac f2cm when m2cm=0 fall=1
meas ac pm2cm find p2cm when m2cm=0 fall=1
meas ac f3cm when m3cm=0 fall=1
meas ac pm3cm find p3cm when m3cm=0 fall=1
meas ac f4cm when m4cm=0 fall=1
meas ac pm4cm find p4cm when m4cm=0 fall=1

* Report each phase, then the worse of the two
echo "int1 p2 dm: crossover $&f1dm Hz, margin $&pm1dm deg; p1 dm: $&f2dm Hz, $&pm2dm deg"
echo "int2 p2 dm: crossover $&f3dm Hz, margin $&pm3dm deg; p1 dm: $&f4dm Hz, $&pm4dm deg"
echo "int1 p2 cm: crossover $&f1cm Hz, margin $&pm1cm deg; p1 cm: $&f2cm Hz, $&pm2cm deg"
echo "int2 p2 cm: crossover $&f3cm Hz, margin $&pm3cm deg; p1 cm: $&f4cm Hz, $&pm4cm deg"
let int1_dm = min(pm1dm, pm2dm)
let int2_dm = min(pm3dm, pm4dm)
let int1_cm = min(pm1cm, pm2cm)
let int2_cm = min(pm3cm, pm4cm)
echo "int1_dm_pm_deg = $&int1_dm"
echo "int1_cm_pm_deg = $&int1_cm"
echo "int2_dm_pm_deg = $&int2_dm"
echo "int2_cm_pm_deg = $&int2_cm"
.endc
.end

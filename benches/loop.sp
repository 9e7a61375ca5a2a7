* Integrator loop gain, sampling and integration phases

.include ../netlists/quantizer.spice
.param tclk=976.5625n dcin=0
.include pins.inc

* Static phases, power-down low
Vpd pd_source 0 0
Vhi hi 0 {vdd}
Vlo lo 0 0

* Core held in one phase, broken at each amplifier's inputs
* It repeats the loop filter of sdm_core (netlists/int1.spice, netlists/int2.spice), its sum and its
* quantizer, so each amplifier carries the macro's loads. Its loops are open at the ports: g at each
* OTA's gates, s at its summing nodes, kg at its CMFB gate and kf at the CMFB output. The probes
* below close them.
.subckt held_core INP INN VREFP VREFN VCM ib1 ib2 cmref1 cmref2 p1 p1b p1d p1db p2 p2b p2d p2db lat
+ g1p g1n s1p s1n k1g k1f g2p g2n s2p s2n k2g k2f VDDA VSSA

* int1: Cs and Ci units
Xcaps1 st1p st1n bp0 bp1 bp2 bp3 bp4 bp5 bp6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 s1p s1n y1p y1n VSSA dac_caps

* int1: DAC elements at the middle code
Xdac0 VDDA INP INN bp0 bn0 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac1 VDDA INP INN bp1 bn1 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac2 VDDA INP INN bp2 bn2 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac3 VDDA INP INN bp3 bn3 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac4 VSSA INP INN bp4 bn4 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac5 VSSA INP INN bp5 bn5 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch
Xdac6 VSSA INP INN bp6 bn6 VREFP VREFN p1d p1db p2d p2db VDDA VSSA dac_switch

* int1: top plates, preset switches off
Xtop11p st1p VCM p1 p1b VDDA VSSA tg
Xtop11n st1n VCM p1 p1b VDDA VSSA tg
Xtop12p st1p s1p p2 p2b VDDA VSSA tg
Xtop12n st1n s1n p2 p2b VDDA VSSA tg
Xrst1p s1p y1p VSSA VDDA VDDA VSSA tg
Xrst1n s1n y1n VSSA VDDA VDDA VSSA tg
Xtie1p y1p VCM VSSA VDDA VDDA VSSA tg
Xtie1n y1n VCM VSSA VDDA VDDA VSSA tg

* int1: amplifier and common-mode feedback
Xota1 g1p g1n y1n y1p k1g ib1 VDDA VSSA ota
Xcmfb1 y1n y1p k1f VCM cmref1 p1 p1b p2 p2b VSSA VDDA VDDA VSSA cmfb

* int1: operating point of the summing and CMFB nodes through 1 GOhm
R1p s1p y1p 1e9 noisy=0
R1n s1n y1n 1e9 noisy=0
B1 k1s 0 V = v(cmref1) + (v(y1p)+v(y1n))/2 - v(VCM)
R1k k1s k1f 1e9 noisy=0

* int2: Cs2 and Ci2, bottom plates on y1 in p1 and VCM in p2
Xcaps2 st2p st2n bp bn s2p s2n y2p y2n VSSA int2_caps
Xbot1p bp y1p p1d p1db VDDA VSSA tg
Xbot1n bn y1n p1d p1db VDDA VSSA tg
Xbot2p bp VCM p2d p2db VDDA VSSA tg
Xbot2n bn VCM p2d p2db VDDA VSSA tg

* int2: top plates, preset switches off
Xtop21p st2p VCM p1 p1b VDDA VSSA tg
Xtop21n st2n VCM p1 p1b VDDA VSSA tg
Xtop22p st2p s2p p2 p2b VDDA VSSA tg
Xtop22n st2n s2n p2 p2b VDDA VSSA tg
Xrst2p s2p y2p VSSA VDDA VDDA VSSA tg
Xrst2n s2n y2n VSSA VDDA VDDA VSSA tg
Xtie2p y2p VCM VSSA VDDA VDDA VSSA tg
Xtie2n y2n VCM VSSA VDDA VDDA VSSA tg

* int2: amplifier and common-mode feedback
Xota2 g2p g2n y2n y2p k2g ib2 VDDA VSSA ota
Xcmfb2 y2n y2p k2f VCM cmref2 p1 p1b p2 p2b VSSA VDDA VDDA VSSA cmfb

* int2: operating point of the summing and CMFB nodes through 1 GOhm
R2p s2p y2p 1e9 noisy=0
R2n s2n y2n 1e9 noisy=0
B2 k2s 0 V = v(cmref2) + (v(y2p)+v(y2n))/2 - v(VCM)
R2k k2s k2f 1e9 noisy=0

* Feed-forward sum and quantizer, comparators in reset
* In p1 the sum node floats on the sum capacitors, so 1 GOhm to VCM sets its operating point.
Xsum INP INN y1p y1n y2p y2n sump sumn VCM p1d p1db p2d p2db VDDA VSSA ffsum
Xquant sump sumn VREFP VREFN lat VSSA th0 th1 th2 th3 th4 th5 th6 VDDA VSSA quantizer
Rsp sump VCM 1e9 noisy=0
Rsn sumn VCM 1e9 noisy=0

.ends held_core

* Bias, one block for each held core
Xbias2 lo ib1b ib2b ref1b ref2b VDDA 0 bias
Xbias1 lo ib1a ib2a ref1a ref2a VDDA 0 bias

* Core held in p2, then in p1
* Loops 1 and 2 are int1 in p2 and p1, loops 3 and 4 int2 in p2 and p1.
Xheld2 INP INN VREFP VREFN VCM ib1b ib2b ref1b ref2b lo hi lo hi hi lo hi lo lo
+ gp1 gn1 sp1 sn1 kg1 kf1 gp3 gn3 sp3 sn3 kg3 kf3 VDDA 0 held_core
Xheld1 INP INN VREFP VREFN VCM ib1a ib2a ref1a ref2a hi lo hi lo lo hi lo hi lo
+ gp2 gn2 sp2 sn2 kg2 kf2 gp4 gn4 sp4 sn4 kg4 kf4 VDDA 0 held_core

* Voltage probes, plus side at the gate
Vgp1 gp1 sp1 dc 0 ac 0
Vgn1 gn1 sn1 dc 0 ac 0
Vk1 kg1 kf1 dc 0 ac 0
Vgp2 gp2 sp2 dc 0 ac 0
Vgn2 gn2 sn2 dc 0 ac 0
Vk2 kg2 kf2 dc 0 ac 0
Vgp3 gp3 sp3 dc 0 ac 0
Vgn3 gn3 sn3 dc 0 ac 0
Vk3 kg3 kf3 dc 0 ac 0
Vgp4 gp4 sp4 dc 0 ac 0
Vgn4 gn4 sn4 dc 0 ac 0
Vk4 kg4 kf4 dc 0 ac 0

* Current probes into the summing-node side
Igp1 0 sp1 dc 0 ac 0
Ign1 0 sn1 dc 0 ac 0
Ik1 0 kf1 dc 0 ac 0
Igp2 0 sp2 dc 0 ac 0
Ign2 0 sn2 dc 0 ac 0
Ik2 0 kf2 dc 0 ac 0
Igp3 0 sp3 dc 0 ac 0
Ign3 0 sn3 dc 0 ac 0
Ik3 0 kf3 dc 0 ac 0
Igp4 0 sp4 dc 0 ac 0
Ign4 0 sn4 dc 0 ac 0
Ik4 0 kf4 dc 0 ac 0

* Solve with KLU, and keep only what the control section reads
.option klu
.save v(gp1) v(sp1) v(kg1) v(kf1) i(vgp1) i(vk1) v(gp2) v(sp2) v(kg2) v(kf2) i(vgp2) i(vk2)
+ v(gp3) v(sp3) v(kg3) v(kf3) i(vgp3) i(vk3) v(gp4) v(sp4) v(kg4) v(kf4) i(vgp4) i(vk4)
+ v(xheld2.y1p) v(xheld2.y1n) v(xheld1.y1p) v(xheld1.y1n) v(xheld2.y2p) v(xheld2.y2n)
+ v(xheld1.y2p) v(xheld1.y2n) v(xheld1.sump) v(xheld1.sumn) v(ref1b) v(ref2b)

.control
set num_threads=1
op
let cm1p2 = (v(xheld2.y1p) + v(xheld2.y1n))/2
let cm1p1 = (v(xheld1.y1p) + v(xheld1.y1n))/2
let cm2p2 = (v(xheld2.y2p) + v(xheld2.y2n))/2
let cm2p1 = (v(xheld1.y2p) + v(xheld1.y2n))/2
let sumcm = (v(xheld1.sump) + v(xheld1.sumn))/2
echo "int1 output common mode p2 $&cm1p2 V, p1 $&cm1p1 V"
echo "int2 output common mode p2 $&cm2p2 V, p1 $&cm2p1 V"
echo "sum node common mode p1 $&sumcm V"
echo "cmfb int1 $&v(kf1) ref $&v(ref1b), int2 $&v(kf3) ref $&v(ref2b)"

* Run each loop's four injections: differential voltage and current, then common mode
* Only one loop is driven in a run, since both integrators of a phase share the sum node. Plots ac1
* to ac4 hold loop 1, ac5 to ac8 loop 2, and so on.
foreach loop 1 2 3 4
  alter vgp$loop acmag = 1
  alter vgn$loop acmag = -1
  ac dec 40 1e3 1e9
  alter vgp$loop acmag = 0
  alter vgn$loop acmag = 0

  alter igp$loop acmag = 1
  alter ign$loop acmag = -1
  ac dec 40 1e3 1e9
  alter igp$loop acmag = 0
  alter ign$loop acmag = 0

  alter vgp$loop acmag = 1
  alter vgn$loop acmag = 1
  alter vk$loop acmag = 1
  ac dec 40 1e3 1e9
  alter vgp$loop acmag = 0
  alter vgn$loop acmag = 0
  alter vk$loop acmag = 0

  alter igp$loop acmag = 1
  alter ign$loop acmag = 1
  alter ik$loop acmag = 1
  ac dec 40 1e3 1e9
  alter igp$loop acmag = 0
  alter ign$loop acmag = 0
  alter ik$loop acmag = 0
end

* Combine each loop's voltage and current injections (Tian's method)
* With the probe's plus side at the gate and the test current into the summing-node side, the
* current ratio is -(1 + ig)/ig, where ig is the probe source's current. Keep the arguments' names
* apart from node names, since define also replaces them inside the vectors that it is given.
define voltage_ratio(forward, back) -back/forward
define current_ratio(ig) -(1 + ig)/ig
define return_ratio(tv, ti) (tv*ti - 1)/(tv + ti + 2)
setplot ac1
let t1dm = return_ratio(voltage_ratio(ac1.v(gp1), ac1.v(sp1)), current_ratio(ac2.i(vgp1)))
let t2dm = return_ratio(voltage_ratio(ac5.v(gp2), ac5.v(sp2)), current_ratio(ac6.i(vgp2)))
let t3dm = return_ratio(voltage_ratio(ac9.v(gp3), ac9.v(sp3)), current_ratio(ac10.i(vgp3)))
let t4dm = return_ratio(voltage_ratio(ac13.v(gp4), ac13.v(sp4)), current_ratio(ac14.i(vgp4)))
let t1cm = return_ratio(voltage_ratio(ac3.v(kg1), ac3.v(kf1)), current_ratio(ac4.i(vk1)))
let t2cm = return_ratio(voltage_ratio(ac7.v(kg2), ac7.v(kf2)), current_ratio(ac8.i(vk2)))
let t3cm = return_ratio(voltage_ratio(ac11.v(kg3), ac11.v(kf3)), current_ratio(ac12.i(vk3)))
let t4cm = return_ratio(voltage_ratio(ac15.v(kg4), ac15.v(kf4)), current_ratio(ac16.i(vk4)))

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

v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=cmfb}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=ibias}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VDDA}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSSA}
T {diode for ibias, long L to match tail} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=2 W=16 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=tail}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=VSSA}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VSSA}
T {tail, twice ibias, Vdsat 0.13 V} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 0 0 0 {name=M3 L=2 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l9 lab=d1}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l12 lab=VSSA}
T {input, lvt for headroom, wide for gm/Id and flicker} 1160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=M4 L=2 W=24 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l13 lab=d2}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l16 lab=VSSA}
T {input, matches M3} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M5 L=1 W=16 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l18 lab=d1}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l19 lab=d1}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l20 lab=VDDA}
T {diode load: sets first-stage common mode} 1960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M6 L=1 W=12.8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l22 lab=d1}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l23 lab=d2}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l24 lab=VDDA}
T {cross-coupled, 0.8 of the diode: load stays positive under mismatch} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 180 0 0 {name=M7 L=1 W=16 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 1 {name=l25 lab=VDDA}
C {devices/lab_pin.sym} 320 210 0 1 {name=l26 lab=d2}
C {devices/lab_pin.sym} 280 180 0 0 {name=l27 lab=d2}
C {devices/lab_pin.sym} 320 180 0 1 {name=l28 lab=VDDA}
T {diode load} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 180 0 0 {name=M8 L=1 W=12.8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 720 210 0 1 {name=l30 lab=d2}
C {devices/lab_pin.sym} 680 180 0 0 {name=l31 lab=d1}
C {devices/lab_pin.sym} 720 180 0 1 {name=l32 lab=VDDA}
T {cross-coupled, 0.8 of the diode} 760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 180 0 0 {name=M9 L=1 W=64 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l34 lab=outp}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l35 lab=d1}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l36 lab=VDDA}
T {second stage, 4x the diode load} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 180 0 0 {name=M10 L=1 W=64 nf=20 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l38 lab=outn}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l39 lab=d2}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l40 lab=VDDA}
T {second stage, matches M9} 1560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 180 0 0 {name=M11 L=4 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l42 lab=cmfb}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l43 lab=VSSA}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l44 lab=VSSA}
T {sink set by cmfb, lvt keeps cmfb near 0.7 V, L = 4 for gain} 1960 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 180 0 0 {name=M12 L=4 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 2280 180 0 0 {name=l46 lab=cmfb}
C {devices/lab_pin.sym} 2320 210 0 1 {name=l47 lab=VSSA}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l48 lab=VSSA}
T {sink, matches M11} 2360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 360 0 0 {name=R1 L=14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l49 lab=d1}
C {devices/lab_pin.sym} 300 390 0 0 {name=l50 lab=zp}
C {devices/lab_pin.sym} 280 360 0 0 {name=l51 lab=VSSA}
T {nulling resistor, about 1/gm of M9} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_1p41.sym} 700 360 0 0 {name=R2 L=14 model=res_high_po_1p41 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 330 0 0 {name=l52 lab=d2}
C {devices/lab_pin.sym} 700 390 0 0 {name=l53 lab=zn}
C {devices/lab_pin.sym} 680 360 0 0 {name=l54 lab=VSSA}
T {nulling resistor, matches R1} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 360 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 330 0 0 {name=l55 lab=zp}
C {devices/lab_pin.sym} 1100 390 0 0 {name=l56 lab=outp}
T {Miller cap 1.8 pF, the largest single MIM, sets GBW and the sampled noise} 1160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 360 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 330 0 0 {name=l57 lab=zn}
C {devices/lab_pin.sym} 1500 390 0 0 {name=l58 lab=outn}
T {Miller cap, matches C1} 1560 300 0 0 0.2 0.2 {}

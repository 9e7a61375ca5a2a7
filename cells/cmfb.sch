v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=outn}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=cmfb}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=VCM}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=vcmref}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} 0 240 0 0 {name=p7 lab=p1b}
C {devices/ipin.sym} 0 280 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=p2b}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=preset}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=presetn}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=VDDA}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=C1 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=cmfb}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=outp}
T {sense 100 fF} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=C2 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=l3 lab=cmfb}
C {devices/lab_pin.sym} 700 30 0 0 {name=l4 lab=outn}
T {sense 100 fF} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=C3 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l5 lab=rbp}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l6 lab=rap}
T {refresh 100 fF, equal to sense} 1160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 0 0 0 {name=C4 model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l7 lab=rbn}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l8 lab=ran}
T {refresh 100 fF, equal to sense} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 0 0 0 {name=M1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l9 lab=VCM}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l10 lab=rap}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l11 lab=p1b}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l12 lab=VDDA}
T {p1: refresh to VCM, PMOS passes 0.9 V at slow} 1960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2300 0 0 0 {name=M2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l13 lab=VCM}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l14 lab=ran}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l15 lab=p1b}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l16 lab=VDDA}
T {p1: refresh to VCM} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 180 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 1 {name=l17 lab=rbp}
C {devices/lab_pin.sym} 280 180 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 320 210 0 1 {name=l19 lab=vcmref}
C {devices/lab_pin.sym} 320 180 0 1 {name=l20 lab=VSSA}
T {p1: refresh to vcmref, NMOS passes 0.7 V} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 180 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l21 lab=rbn}
C {devices/lab_pin.sym} 680 180 0 0 {name=l22 lab=p1}
C {devices/lab_pin.sym} 720 210 0 1 {name=l23 lab=vcmref}
C {devices/lab_pin.sym} 720 180 0 1 {name=l24 lab=VSSA}
T {p1: refresh to vcmref} 760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 180 0 0 {name=M5 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l25 lab=outp}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l26 lab=rap}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l27 lab=p2b}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l28 lab=VDDA}
T {p2: refresh across output} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 180 0 0 {name=M6 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l29 lab=outn}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l30 lab=ran}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l31 lab=p2b}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l32 lab=VDDA}
T {p2: refresh across output} 1560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 180 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l33 lab=rbp}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l34 lab=p2}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l35 lab=cmfb}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l36 lab=VSSA}
T {p2: refresh onto cmfb, minimum size for feedthrough} 1960 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 180 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l37 lab=rbn}
C {devices/lab_pin.sym} 2280 180 0 0 {name=l38 lab=p2}
C {devices/lab_pin.sym} 2320 210 0 1 {name=l39 lab=cmfb}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l40 lab=VSSA}
T {p2: refresh onto cmfb} 2360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 360 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l41 lab=cmfb}
C {devices/lab_pin.sym} 280 360 0 0 {name=l42 lab=preset}
C {devices/lab_pin.sym} 320 390 0 1 {name=l43 lab=vcmref}
C {devices/lab_pin.sym} 320 360 0 1 {name=l44 lab=VSSA}
T {preset: cmfb held at vcmref} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 360 0 0 {name=M10 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l45 lab=vcmref}
C {devices/lab_pin.sym} 720 390 0 1 {name=l46 lab=cmfb}
C {devices/lab_pin.sym} 680 360 0 0 {name=l47 lab=presetn}
C {devices/lab_pin.sym} 720 360 0 1 {name=l48 lab=VDDA}
T {preset, PMOS half for slow corner} 760 300 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 0 640 0 0 {name=wires only_toplevel=false value="* estimated wire load
C_wire_cmfb cmfb VSSA 5f
C_wire_rap rap VSSA 2f
C_wire_ran ran VSSA 2f
C_bottom_outp outp VSSA 4f
C_bottom_outn outn VSSA 4f
C_bottom_rap rap VSSA 4f
C_bottom_ran ran VSSA 4f"}

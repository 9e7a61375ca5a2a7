v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {DAC element switches, both sides} 0 -200 0 0 0.4 0.4 {}
T {p1d: bottom plates follow the input. p2d: sel high puts the + unit on VREFP and the - unit on VREFN.} 0 -160 0 0 0.25 0.25 {}
T {Off reference switches sit with gate beyond their source, so lvt leaks nothing in power-down.} 0 -135 0 0 0.25 0.25 {}
C {devices/ipin.sym} 0 0 0 0 {name=p_sel lab=sel}
C {devices/iopin.sym} 0 40 0 0 {name=p_inp lab=inp}
C {devices/iopin.sym} 0 80 0 0 {name=p_inn lab=inn}
C {devices/iopin.sym} 0 120 0 0 {name=p_botp lab=botp}
C {devices/iopin.sym} 0 160 0 0 {name=p_botn lab=botn}
C {devices/iopin.sym} 0 200 0 0 {name=p_VREFP lab=VREFP}
C {devices/iopin.sym} 0 240 0 0 {name=p_VREFN lab=VREFN}
C {devices/ipin.sym} 0 280 0 0 {name=p_p1d lab=p1d}
C {devices/ipin.sym} 0 320 0 0 {name=p_p1db lab=p1db}
C {devices/ipin.sym} 0 360 0 0 {name=p_p2d lab=p2d}
C {devices/ipin.sym} 0 400 0 0 {name=p_p2db lab=p2db}
C {devices/iopin.sym} 0 440 0 0 {name=p_VDDA lab=VDDA}
C {devices/iopin.sym} 0 480 0 0 {name=p_VSSA lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l1 lab=inp}
C {devices/lab_pin.sym} 380 0 0 0 {name=l2 lab=p1d}
C {devices/lab_pin.sym} 420 30 0 1 {name=l3 lab=botp}
C {devices/lab_pin.sym} 420 0 0 1 {name=l4 lab=VSSA}
T {input gate, 150 fF unit settles in ns} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 30 0 1 {name=l5 lab=botp}
C {devices/lab_pin.sym} 780 0 0 0 {name=l6 lab=p1db}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l7 lab=inp}
C {devices/lab_pin.sym} 820 0 0 1 {name=l8 lab=VDDA}
T {twice the nfet W} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l9 lab=inn}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l10 lab=p1d}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l11 lab=botn}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l12 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 0 0 0 {name=M4 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l13 lab=botn}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l14 lab=p1db}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l15 lab=inn}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l16 lab=VDDA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 30 0 1 {name=l17 lab=selp_n}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l18 lab=p2d}
C {devices/lab_pin.sym} 2020 -30 0 1 {name=l19 lab=VDDA}
C {devices/lab_pin.sym} 2020 0 0 1 {name=l20 lab=VDDA}
T {NAND p2d sel, standard Vt for low leakage} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 30 0 1 {name=l21 lab=selp_n}
C {devices/lab_pin.sym} 2380 0 0 0 {name=l22 lab=sel}
C {devices/lab_pin.sym} 2420 -30 0 1 {name=l23 lab=VDDA}
C {devices/lab_pin.sym} 2420 0 0 1 {name=l24 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 1 {name=l25 lab=selp_n}
C {devices/lab_pin.sym} 380 160 0 0 {name=l26 lab=p2d}
C {devices/lab_pin.sym} 420 190 0 1 {name=l27 lab=nand_mid}
C {devices/lab_pin.sym} 420 160 0 1 {name=l28 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 160 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 130 0 1 {name=l29 lab=nand_mid}
C {devices/lab_pin.sym} 780 160 0 0 {name=l30 lab=sel}
C {devices/lab_pin.sym} 820 190 0 1 {name=l31 lab=VSSA}
C {devices/lab_pin.sym} 820 160 0 1 {name=l32 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 160 0 0 {name=M9 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 190 0 1 {name=l33 lab=selp}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l34 lab=selp_n}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l35 lab=VDDA}
C {devices/lab_pin.sym} 1220 160 0 1 {name=l36 lab=VDDA}
T {inverter, long pfet for its power-down leakage} 1260 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l37 lab=selp}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l38 lab=selp_n}
C {devices/lab_pin.sym} 1620 190 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 1620 160 0 1 {name=l40 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 2000 160 0 0 {name=M11 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 190 0 1 {name=l41 lab=nor_mid}
C {devices/lab_pin.sym} 1980 160 0 0 {name=l42 lab=sel}
C {devices/lab_pin.sym} 2020 130 0 1 {name=l43 lab=VDDA}
C {devices/lab_pin.sym} 2020 160 0 1 {name=l44 lab=VDDA}
T {NOR sel p2db} 2060 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 160 0 0 {name=M12 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 190 0 1 {name=l45 lab=seln}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l46 lab=p2db}
C {devices/lab_pin.sym} 2420 130 0 1 {name=l47 lab=nor_mid}
C {devices/lab_pin.sym} 2420 160 0 1 {name=l48 lab=VDDA}
C {sky130_fd_pr/nfet_01v8.sym} 400 320 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 1 {name=l49 lab=seln}
C {devices/lab_pin.sym} 380 320 0 0 {name=l50 lab=sel}
C {devices/lab_pin.sym} 420 350 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 420 320 0 1 {name=l52 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 800 320 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 290 0 1 {name=l53 lab=seln}
C {devices/lab_pin.sym} 780 320 0 0 {name=l54 lab=p2db}
C {devices/lab_pin.sym} 820 350 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 820 320 0 1 {name=l56 lab=VSSA}
C {sky130_fd_pr/pfet_01v8.sym} 1200 320 0 0 {name=M15 L=0.5 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 350 0 1 {name=l57 lab=seln_n}
C {devices/lab_pin.sym} 1180 320 0 0 {name=l58 lab=seln}
C {devices/lab_pin.sym} 1220 290 0 1 {name=l59 lab=VDDA}
C {devices/lab_pin.sym} 1220 320 0 1 {name=l60 lab=VDDA}
T {inverter, long pfet for its power-down leakage} 1260 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 320 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 290 0 1 {name=l61 lab=seln_n}
C {devices/lab_pin.sym} 1580 320 0 0 {name=l62 lab=seln}
C {devices/lab_pin.sym} 1620 350 0 1 {name=l63 lab=VSSA}
C {devices/lab_pin.sym} 1620 320 0 1 {name=l64 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 320 0 0 {name=M17 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 350 0 1 {name=l65 lab=botp}
C {devices/lab_pin.sym} 1980 320 0 0 {name=l66 lab=selp_n}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l67 lab=VREFP}
C {devices/lab_pin.sym} 2020 320 0 1 {name=l68 lab=VDDA}
T {lvt: 1.3 V of drive at ss, -20 C} 2060 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 320 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2420 290 0 1 {name=l69 lab=botp}
C {devices/lab_pin.sym} 2380 320 0 0 {name=l70 lab=seln}
C {devices/lab_pin.sym} 2420 350 0 1 {name=l71 lab=VREFN}
C {devices/lab_pin.sym} 2420 320 0 1 {name=l72 lab=VSSA}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 480 0 0 {name=M19 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 510 0 1 {name=l73 lab=botn}
C {devices/lab_pin.sym} 380 480 0 0 {name=l74 lab=seln_n}
C {devices/lab_pin.sym} 420 450 0 1 {name=l75 lab=VREFP}
C {devices/lab_pin.sym} 420 480 0 1 {name=l76 lab=VDDA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 800 480 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 820 450 0 1 {name=l77 lab=botn}
C {devices/lab_pin.sym} 780 480 0 0 {name=l78 lab=selp}
C {devices/lab_pin.sym} 820 510 0 1 {name=l79 lab=VREFN}
C {devices/lab_pin.sym} 820 480 0 1 {name=l80 lab=VSSA}
C {devices/code_shown.sym} 0 880 0 0 {name=wires only_toplevel=false value="* estimated wire load
C_wire_selp_n selp_n VSSA 2f
C_wire_selp selp VSSA 2f
C_wire_seln seln VSSA 2f
C_wire_seln_n seln_n VSSA 2f
C_wire_botp botp VSSA 3f
C_wire_botn botn VSSA 3f"}

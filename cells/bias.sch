v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=PD}
C {devices/opin.sym} 0 40 0 0 {name=p2 lab=ib1}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=ib2}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=vcmref1}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=vcmref2}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VDDA}
C {devices/iopin.sym} 0 240 0 0 {name=p7 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=2 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=ng}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=ng}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSSA}
T {core diode, 1x} 360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=M2 L=2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l5 lab=pg}
C {devices/lab_pin.sym} 680 0 0 0 {name=l6 lab=ng}
C {devices/lab_pin.sym} 720 30 0 1 {name=l7 lab=rtop}
C {devices/lab_pin.sym} 720 0 0 1 {name=l8 lab=VSSA}
T {core, 4x of M1} 760 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=R1 W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=l9 lab=rtop}
C {devices/lab_pin.sym} 1100 30 0 0 {name=l10 lab=rbot}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l11 lab=VSSA}
T {constant-gm resistor, 18 kOhm for 4.5 uA} 1160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M3 L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l12 lab=rbot}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l13 lab=pdb}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l14 lab=VSSA}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l15 lab=VSSA}
T {PD: opens the core, low Ron in series with R1} 1560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 0 0 0 {name=M4 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 -30 0 1 {name=l16 lab=VDDA}
C {devices/lab_pin.sym} 1920 30 0 1 {name=l17 lab=ng}
C {devices/lab_pin.sym} 1880 0 0 0 {name=l18 lab=pg}
C {devices/lab_pin.sym} 1920 0 0 1 {name=l19 lab=VDDA}
T {core mirror} 1960 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M5 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l20 lab=VDDA}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l21 lab=pg}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l22 lab=pg}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l23 lab=VDDA}
T {core mirror diode} 2360 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 180 0 0 {name=M6 L=2 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 1 {name=l24 lab=VDDA}
C {devices/lab_pin.sym} 320 210 0 1 {name=l25 lab=ib1}
C {devices/lab_pin.sym} 280 180 0 0 {name=l26 lab=pg}
C {devices/lab_pin.sym} 320 180 0 1 {name=l27 lab=VDDA}
T {ib1, twice the core current} 360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 180 0 0 {name=M7 L=2 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 150 0 1 {name=l28 lab=VDDA}
C {devices/lab_pin.sym} 720 210 0 1 {name=l29 lab=ib2}
C {devices/lab_pin.sym} 680 180 0 0 {name=l30 lab=pg}
C {devices/lab_pin.sym} 720 180 0 1 {name=l31 lab=VDDA}
T {ib2, the core current} 760 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 180 0 0 {name=M8 L=2.2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 150 0 1 {name=l32 lab=rd1}
C {devices/lab_pin.sym} 1080 180 0 0 {name=l33 lab=ib1}
C {devices/lab_pin.sym} 1120 210 0 1 {name=l34 lab=VSSA}
C {devices/lab_pin.sym} 1120 180 0 1 {name=l35 lab=VSSA}
T {OTA1 tail finger on its ibias, 2.2 long: sets the common mode high by the CMFB's switching offset} 1160 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 180 0 0 {name=M9 L=2.2 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 150 0 1 {name=l36 lab=rd2}
C {devices/lab_pin.sym} 1480 180 0 0 {name=l37 lab=ib2}
C {devices/lab_pin.sym} 1520 210 0 1 {name=l38 lab=VSSA}
C {devices/lab_pin.sym} 1520 180 0 1 {name=l39 lab=VSSA}
T {OTA2 tail finger on its ibias, 2.2 long likewise} 1560 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 180 0 0 {name=M10 L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 150 0 1 {name=l40 lab=vcmref1}
C {devices/lab_pin.sym} 1880 180 0 0 {name=l41 lab=vcmref1}
C {devices/lab_pin.sym} 1920 210 0 1 {name=l42 lab=VSSA}
C {devices/lab_pin.sym} 1920 180 0 1 {name=l43 lab=VSSA}
T {one finger of the OTA sink, diode} 1960 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 180 0 0 {name=M11 L=4 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2320 150 0 1 {name=l44 lab=vcmref2}
C {devices/lab_pin.sym} 2280 180 0 0 {name=l45 lab=vcmref2}
C {devices/lab_pin.sym} 2320 210 0 1 {name=l46 lab=VSSA}
C {devices/lab_pin.sym} 2320 180 0 1 {name=l47 lab=VSSA}
T {one finger of the OTA sink, diode} 2360 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 360 0 0 {name=M12 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l48 lab=vcmref1}
C {devices/lab_pin.sym} 280 360 0 0 {name=l49 lab=PD}
C {devices/lab_pin.sym} 320 390 0 1 {name=l50 lab=VSSA}
C {devices/lab_pin.sym} 320 360 0 1 {name=l51 lab=VSSA}
T {PD: sink off} 360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 360 0 0 {name=M13 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 330 0 1 {name=l52 lab=vcmref2}
C {devices/lab_pin.sym} 680 360 0 0 {name=l53 lab=PD}
C {devices/lab_pin.sym} 720 390 0 1 {name=l54 lab=VSSA}
C {devices/lab_pin.sym} 720 360 0 1 {name=l55 lab=VSSA}
T {PD: sink off} 760 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 360 0 0 {name=M14 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l56 lab=VDDA}
C {devices/lab_pin.sym} 1120 390 0 1 {name=l57 lab=pg}
C {devices/lab_pin.sym} 1080 360 0 0 {name=l58 lab=pdb}
C {devices/lab_pin.sym} 1120 360 0 1 {name=l59 lab=VDDA}
T {PD: mirror gates to VDDA} 1160 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 360 0 0 {name=M15 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 330 0 1 {name=l60 lab=VDDA}
C {devices/lab_pin.sym} 1520 390 0 1 {name=l61 lab=pdb}
C {devices/lab_pin.sym} 1480 360 0 0 {name=l62 lab=PD}
C {devices/lab_pin.sym} 1520 360 0 1 {name=l63 lab=VDDA}
T {PD inverter, long channel} 1560 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 360 0 0 {name=M16 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 330 0 1 {name=l64 lab=pdb}
C {devices/lab_pin.sym} 1880 360 0 0 {name=l65 lab=PD}
C {devices/lab_pin.sym} 1920 390 0 1 {name=l66 lab=VSSA}
C {devices/lab_pin.sym} 1920 360 0 1 {name=l67 lab=VSSA}
T {PD inverter, long channel} 1960 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 360 0 0 {name=M17 L=20 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 330 0 1 {name=l68 lab=VDDA}
C {devices/lab_pin.sym} 2320 390 0 1 {name=l69 lab=su}
C {devices/lab_pin.sym} 2280 360 0 0 {name=l70 lab=PD}
C {devices/lab_pin.sym} 2320 360 0 1 {name=l71 lab=VDDA}
T {start-up pull-up, weak, off in PD} 2360 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 540 0 0 {name=M18 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l72 lab=su}
C {devices/lab_pin.sym} 280 540 0 0 {name=l73 lab=ng}
C {devices/lab_pin.sym} 320 570 0 1 {name=l74 lab=VSSA}
C {devices/lab_pin.sym} 320 540 0 1 {name=l75 lab=VSSA}
T {start-up release once the core runs, lvt and 2/1: a 1/1 svt device stayed off at slow with ng at 0.59 V, so M19 held pg to ng at about a ninth of the core current} 360 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 540 0 0 {name=M19 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 510 0 1 {name=l76 lab=pg}
C {devices/lab_pin.sym} 680 540 0 0 {name=l77 lab=su}
C {devices/lab_pin.sym} 720 570 0 1 {name=l78 lab=ng}
C {devices/lab_pin.sym} 720 540 0 1 {name=l79 lab=VSSA}
T {start-up kick, pg into ng} 760 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 540 0 0 {name=M20 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l80 lab=su}
C {devices/lab_pin.sym} 1080 540 0 0 {name=l81 lab=PD}
C {devices/lab_pin.sym} 1120 570 0 1 {name=l82 lab=VSSA}
C {devices/lab_pin.sym} 1120 540 0 1 {name=l83 lab=VSSA}
T {PD: start-up off} 1160 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 720 0 0 {name=M21 L=1 W=28.8 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 1 {name=l84 lab=VDDA}
C {devices/lab_pin.sym} 320 750 0 1 {name=l85 lab=rd1}
C {devices/lab_pin.sym} 280 720 0 0 {name=l86 lab=rd1}
C {devices/lab_pin.sym} 320 720 0 1 {name=l87 lab=VDDA}
T {OTA1 first-stage load replica, 9 fingers at its density} 360 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 720 0 0 {name=M22 L=1 W=16 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 690 0 1 {name=l88 lab=VDDA}
C {devices/lab_pin.sym} 720 750 0 1 {name=l89 lab=vcmref1}
C {devices/lab_pin.sym} 680 720 0 0 {name=l90 lab=rd1}
C {devices/lab_pin.sym} 720 720 0 1 {name=l91 lab=VDDA}
T {OTA1 second-stage replica, 5 of 20 fingers} 760 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 720 0 0 {name=M23 L=1 W=28.8 nf=9 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 690 0 1 {name=l92 lab=VDDA}
C {devices/lab_pin.sym} 1120 750 0 1 {name=l93 lab=rd2}
C {devices/lab_pin.sym} 1080 720 0 0 {name=l94 lab=rd2}
C {devices/lab_pin.sym} 1120 720 0 1 {name=l95 lab=VDDA}
T {OTA2 first-stage load replica} 1160 660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 720 0 0 {name=M24 L=1 W=16 nf=5 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 690 0 1 {name=l96 lab=VDDA}
C {devices/lab_pin.sym} 1520 750 0 1 {name=l97 lab=vcmref2}
C {devices/lab_pin.sym} 1480 720 0 0 {name=l98 lab=rd2}
C {devices/lab_pin.sym} 1520 720 0 1 {name=l99 lab=VDDA}
T {OTA2 second-stage replica, 5 of 20 fingers} 1560 660 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 0 1000 0 0 {name=wires only_toplevel=false value="* estimated wire load
C_wire_ng ng VSSA 5f
C_wire_pg pg VSSA 8f
C_wire_rtop rtop VSSA 3f
C_wire_ib1 ib1 VSSA 20f
C_wire_ib2 ib2 VSSA 20f
C_wire_vcmref1 vcmref1 VSSA 20f
C_wire_vcmref2 vcmref2 VSSA 20f
C_wire_rd1 rd1 VSSA 5f
C_wire_rd2 rd2 VSSA 5f"}

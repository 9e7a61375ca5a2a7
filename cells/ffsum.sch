v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=up}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=un}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=y1p}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=y1n}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=y2p}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=y2n}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=sump}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=sumn}
C {devices/ipin.sym} 0 320 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} 0 360 0 0 {name=p10 lab=p1d}
C {devices/ipin.sym} 0 400 0 0 {name=p11 lab=p1db}
C {devices/ipin.sym} 0 440 0 0 {name=p12 lab=p2}
C {devices/ipin.sym} 0 480 0 0 {name=p13 lab=p2b}
C {devices/iopin.sym} 0 520 0 0 {name=p14 lab=VDDA}
C {devices/iopin.sym} 0 560 0 0 {name=p15 lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=Cup model=cap_mim_m3_1 W=13.85 L=13.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=sump}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=bup}
T {400 fF unit, weight 1, so the preamplifiers' gate load stays near a fifth of the sum} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 180 0 0 {name=Cy1pa model=cap_mim_m3_1 W=13.85 L=13.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 150 0 0 {name=l3 lab=sump}
C {devices/lab_pin.sym} 300 210 0 0 {name=l4 lab=by1p}
T {weight 2, two units} 340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 360 0 0 {name=Cy1pb model=cap_mim_m3_1 W=13.85 L=13.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 330 0 0 {name=l5 lab=sump}
C {devices/lab_pin.sym} 300 390 0 0 {name=l6 lab=by1p}
T {weight 2, two units} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 540 0 0 {name=Cy2p model=cap_mim_m3_1 W=13.85 L=13.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 510 0 0 {name=l7 lab=sump}
C {devices/lab_pin.sym} 300 570 0 0 {name=l8 lab=by2p}
T {400 fF unit, weight 1, so the preamplifiers' gate load stays near a fifth of the sum} 340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 720 0 0 {name=MNUp L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 1 {name=l9 lab=up}
C {devices/lab_pin.sym} 280 720 0 0 {name=l10 lab=p1d}
C {devices/lab_pin.sym} 320 750 0 1 {name=l11 lab=bup}
C {devices/lab_pin.sym} 320 720 0 1 {name=l12 lab=VSSA}
T {lvt, about 8 kOhm at ss, 1 ns into 100 fF} 340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 900 0 0 {name=MPUp L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l13 lab=bup}
C {devices/lab_pin.sym} 280 900 0 0 {name=l14 lab=p1db}
C {devices/lab_pin.sym} 320 930 0 1 {name=l15 lab=up}
C {devices/lab_pin.sym} 320 900 0 1 {name=l16 lab=VDDA}
T {lvt, about 8 kOhm at ss, 1 ns into 100 fF} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1080 0 0 {name=MNY1p L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l17 lab=y1p}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l18 lab=p1d}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l19 lab=by1p}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l20 lab=VSSA}
T {lvt, twice the u gate for twice the load} 340 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 1260 0 0 {name=MPY1p L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l21 lab=by1p}
C {devices/lab_pin.sym} 280 1260 0 0 {name=l22 lab=p1db}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l23 lab=y1p}
C {devices/lab_pin.sym} 320 1260 0 1 {name=l24 lab=VDDA}
T {lvt, twice the u gate for twice the load} 340 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 0 0 0 {name=MNY2p L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l25 lab=y2p}
C {devices/lab_pin.sym} 540 0 0 0 {name=l26 lab=p1d}
C {devices/lab_pin.sym} 580 30 0 1 {name=l27 lab=by2p}
C {devices/lab_pin.sym} 580 0 0 1 {name=l28 lab=VSSA}
T {lvt, about 8 kOhm at ss, 1 ns into 100 fF} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 560 180 0 0 {name=MPY2p L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 1 {name=l29 lab=by2p}
C {devices/lab_pin.sym} 540 180 0 0 {name=l30 lab=p1db}
C {devices/lab_pin.sym} 580 210 0 1 {name=l31 lab=y2p}
C {devices/lab_pin.sym} 580 180 0 1 {name=l32 lab=VDDA}
T {lvt, about 8 kOhm at ss, 1 ns into 100 fF} 600 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 360 0 0 {name=MRBUP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 330 0 1 {name=l33 lab=bup}
C {devices/lab_pin.sym} 540 360 0 0 {name=l34 lab=p2}
C {devices/lab_pin.sym} 580 390 0 1 {name=l35 lab=VCM}
C {devices/lab_pin.sym} 580 360 0 1 {name=l36 lab=VSSA}
T {lvt, VCM passes at ss, wide enough to reset its capacitors within p2 at slow} 600 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 540 0 0 {name=MRBY1P L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 510 0 1 {name=l37 lab=by1p}
C {devices/lab_pin.sym} 540 540 0 0 {name=l38 lab=p2}
C {devices/lab_pin.sym} 580 570 0 1 {name=l39 lab=VCM}
C {devices/lab_pin.sym} 580 540 0 1 {name=l40 lab=VSSA}
T {lvt, VCM passes at ss, wide enough to reset its capacitors within p2 at slow} 600 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 720 0 0 {name=MRBY2P L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 690 0 1 {name=l41 lab=by2p}
C {devices/lab_pin.sym} 540 720 0 0 {name=l42 lab=p2}
C {devices/lab_pin.sym} 580 750 0 1 {name=l43 lab=VCM}
C {devices/lab_pin.sym} 580 720 0 1 {name=l44 lab=VSSA}
T {lvt, VCM passes at ss, wide enough to reset its capacitors within p2 at slow} 600 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 560 900 0 0 {name=MRSUMP L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 580 870 0 1 {name=l45 lab=sump}
C {devices/lab_pin.sym} 540 900 0 0 {name=l46 lab=p2}
C {devices/lab_pin.sym} 580 930 0 1 {name=l47 lab=VCM}
C {devices/lab_pin.sym} 580 900 0 1 {name=l48 lab=VSSA}
T {lvt, VCM passes at ss, wide enough to reset its capacitors within p2 at slow} 600 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1080 0 0 {name=Cun model=cap_mim_m3_1 W=13.85 L=13.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 1050 0 0 {name=l49 lab=sumn}
C {devices/lab_pin.sym} 560 1110 0 0 {name=l50 lab=bun}
T {400 fF unit, weight 1, so the preamplifiers' gate load stays near a fifth of the sum} 600 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1260 0 0 {name=Cy1na model=cap_mim_m3_1 W=13.85 L=13.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 1230 0 0 {name=l51 lab=sumn}
C {devices/lab_pin.sym} 560 1290 0 0 {name=l52 lab=by1n}
T {weight 2, two units} 600 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=Cy1nb model=cap_mim_m3_1 W=13.85 L=13.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l53 lab=sumn}
C {devices/lab_pin.sym} 820 30 0 0 {name=l54 lab=by1n}
T {weight 2, two units} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 180 0 0 {name=Cy2n model=cap_mim_m3_1 W=13.85 L=13.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 150 0 0 {name=l55 lab=sumn}
C {devices/lab_pin.sym} 820 210 0 0 {name=l56 lab=by2n}
T {400 fF unit, weight 1, so the preamplifiers' gate load stays near a fifth of the sum} 860 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 360 0 0 {name=MNUn L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 330 0 1 {name=l57 lab=un}
C {devices/lab_pin.sym} 800 360 0 0 {name=l58 lab=p1d}
C {devices/lab_pin.sym} 840 390 0 1 {name=l59 lab=bun}
C {devices/lab_pin.sym} 840 360 0 1 {name=l60 lab=VSSA}
T {lvt, about 8 kOhm at ss, 1 ns into 100 fF} 860 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 540 0 0 {name=MPUn L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 510 0 1 {name=l61 lab=bun}
C {devices/lab_pin.sym} 800 540 0 0 {name=l62 lab=p1db}
C {devices/lab_pin.sym} 840 570 0 1 {name=l63 lab=un}
C {devices/lab_pin.sym} 840 540 0 1 {name=l64 lab=VDDA}
T {lvt, about 8 kOhm at ss, 1 ns into 100 fF} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 720 0 0 {name=MNY1n L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 690 0 1 {name=l65 lab=y1n}
C {devices/lab_pin.sym} 800 720 0 0 {name=l66 lab=p1d}
C {devices/lab_pin.sym} 840 750 0 1 {name=l67 lab=by1n}
C {devices/lab_pin.sym} 840 720 0 1 {name=l68 lab=VSSA}
T {lvt, twice the u gate for twice the load} 860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 900 0 0 {name=MPY1n L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 870 0 1 {name=l69 lab=by1n}
C {devices/lab_pin.sym} 800 900 0 0 {name=l70 lab=p1db}
C {devices/lab_pin.sym} 840 930 0 1 {name=l71 lab=y1n}
C {devices/lab_pin.sym} 840 900 0 1 {name=l72 lab=VDDA}
T {lvt, twice the u gate for twice the load} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 820 1080 0 0 {name=MNY2n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 1050 0 1 {name=l73 lab=y2n}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l74 lab=p1d}
C {devices/lab_pin.sym} 840 1110 0 1 {name=l75 lab=by2n}
C {devices/lab_pin.sym} 840 1080 0 1 {name=l76 lab=VSSA}
T {lvt, about 8 kOhm at ss, 1 ns into 100 fF} 860 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 820 1260 0 0 {name=MPY2n L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 840 1230 0 1 {name=l77 lab=by2n}
C {devices/lab_pin.sym} 800 1260 0 0 {name=l78 lab=p1db}
C {devices/lab_pin.sym} 840 1290 0 1 {name=l79 lab=y2n}
C {devices/lab_pin.sym} 840 1260 0 1 {name=l80 lab=VDDA}
T {lvt, about 8 kOhm at ss, 1 ns into 100 fF} 860 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=MRBUN L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l81 lab=bun}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l82 lab=p2}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l83 lab=VCM}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l84 lab=VSSA}
T {lvt, VCM passes at ss, wide enough to reset its capacitors within p2 at slow} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 180 0 0 {name=MRBY1N L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l85 lab=by1n}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l86 lab=p2}
C {devices/lab_pin.sym} 1100 210 0 1 {name=l87 lab=VCM}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l88 lab=VSSA}
T {lvt, VCM passes at ss, wide enough to reset its capacitors within p2 at slow} 1120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 360 0 0 {name=MRBY2N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l89 lab=by2n}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l90 lab=p2}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l91 lab=VCM}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l92 lab=VSSA}
T {lvt, VCM passes at ss, wide enough to reset its capacitors within p2 at slow} 1120 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 540 0 0 {name=MRSUMN L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 510 0 1 {name=l93 lab=sumn}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l94 lab=p2}
C {devices/lab_pin.sym} 1100 570 0 1 {name=l95 lab=VCM}
C {devices/lab_pin.sym} 1100 540 0 1 {name=l96 lab=VSSA}
T {lvt, VCM passes at ss, wide enough to reset its capacitors within p2 at slow} 1120 580 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 0 700 0 0 {name=wires only_toplevel=false value="* estimated wire load
C_wire_sump sump VSSA 10f
C_wire_sumn sumn VSSA 10f
C_wire_bup bup VSSA 3f
C_wire_bun bun VSSA 3f
C_wire_by1p by1p VSSA 5f
C_wire_by1n by1n VSSA 5f
C_wire_by2p by2p VSSA 3f
C_wire_by2n by2n VSSA 3f"}

v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=VREFP}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VREFN}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=PD}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=t3p}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=t2p}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=t1p}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=t0}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=t1n}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=t2n}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=t3n}
C {devices/iopin.sym} 0 400 0 0 {name=p11 lab=VDDA}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=VSSA}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=R1 W=1 L=97.23 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l1 lab=VREFP}
C {devices/lab_pin.sym} 300 30 0 0 {name=l2 lab=t3p}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=VSSA}
T {upper end, A = 3.6} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 180 0 0 {name=R2 W=1 L=5.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 150 0 0 {name=l4 lab=t3p}
C {devices/lab_pin.sym} 300 210 0 0 {name=l5 lab=t2p}
C {devices/lab_pin.sym} 280 180 0 0 {name=l6 lab=VSSA}
T {tap step set by the quantizer bench gain} 340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 360 0 0 {name=R3 W=1 L=5.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 330 0 0 {name=l7 lab=t2p}
C {devices/lab_pin.sym} 300 390 0 0 {name=l8 lab=t1p}
C {devices/lab_pin.sym} 280 360 0 0 {name=l9 lab=VSSA}
T {tap step set by the quantizer bench gain} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 540 0 0 {name=R4 W=1 L=5.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 510 0 0 {name=l10 lab=t1p}
C {devices/lab_pin.sym} 300 570 0 0 {name=l11 lab=t0}
C {devices/lab_pin.sym} 280 540 0 0 {name=l12 lab=VSSA}
T {tap step set by the quantizer bench gain} 340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 720 0 0 {name=R5 W=1 L=5.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 690 0 0 {name=l13 lab=t0}
C {devices/lab_pin.sym} 300 750 0 0 {name=l14 lab=t1n}
C {devices/lab_pin.sym} 280 720 0 0 {name=l15 lab=VSSA}
T {tap step set by the quantizer bench gain} 340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 900 0 0 {name=R6 W=1 L=5.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 870 0 0 {name=l16 lab=t1n}
C {devices/lab_pin.sym} 300 930 0 0 {name=l17 lab=t2n}
C {devices/lab_pin.sym} 280 900 0 0 {name=l18 lab=VSSA}
T {tap step set by the quantizer bench gain} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1080 0 0 {name=R7 W=1 L=5.08 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1050 0 0 {name=l19 lab=t2n}
C {devices/lab_pin.sym} 300 1110 0 0 {name=l20 lab=t3n}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l21 lab=VSSA}
T {tap step set by the quantizer bench gain} 340 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 1260 0 0 {name=R8 W=1 L=96.46 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 300 1230 0 0 {name=l22 lab=t3n}
C {devices/lab_pin.sym} 300 1290 0 0 {name=l23 lab=bot}
C {devices/lab_pin.sym} 280 1260 0 0 {name=l24 lab=VSSA}
T {lower end less the switch} 340 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l25 lab=bot}
C {devices/lab_pin.sym} 540 0 0 0 {name=l26 lab=pdb}
C {devices/lab_pin.sym} 580 30 0 1 {name=l27 lab=VREFN}
C {devices/lab_pin.sym} 580 0 0 1 {name=l28 lab=VSSA}
T {about 250 Ohm, PD opens the string} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 180 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 540 180 0 0 {name=l30 lab=PD}
C {devices/lab_pin.sym} 580 210 0 1 {name=l31 lab=pdb}
C {devices/lab_pin.sym} 580 180 0 1 {name=l32 lab=VDDA}
T {long channel, on across the supply in PD} 600 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 560 360 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 330 0 1 {name=l33 lab=pdb}
C {devices/lab_pin.sym} 540 360 0 0 {name=l34 lab=PD}
C {devices/lab_pin.sym} 580 390 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 580 360 0 1 {name=l36 lab=VSSA}
T {long channel, on across the supply in PD} 600 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 540 0 0 {name=Ct3 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 510 0 0 {name=l37 lab=t3p}
C {devices/lab_pin.sym} 560 570 0 0 {name=l38 lab=t3n}
T {1 pF across the pair} 600 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 720 0 0 {name=Ct2 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 690 0 0 {name=l39 lab=t2p}
C {devices/lab_pin.sym} 560 750 0 0 {name=l40 lab=t2n}
T {1 pF across the pair} 600 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 900 0 0 {name=Ct1 model=cap_mim_m3_1 W=22.3 L=22.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 870 0 0 {name=l41 lab=t1p}
C {devices/lab_pin.sym} 560 930 0 0 {name=l42 lab=t1n}
T {1 pF across the pair} 600 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1080 0 0 {name=Ct0 model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 1050 0 0 {name=l43 lab=t0}
C {devices/lab_pin.sym} 560 1110 0 0 {name=l44 lab=VSSA}
T {common mode as the other taps} 600 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 560 1260 0 0 {name=Ccmt3p model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 560 1230 0 0 {name=l45 lab=t3p}
C {devices/lab_pin.sym} 560 1290 0 0 {name=l46 lab=VSSA}
T {common mode as the summing node per gate} 600 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 0 0 0 {name=Ccmt2p model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l47 lab=t2p}
C {devices/lab_pin.sym} 820 30 0 0 {name=l48 lab=VSSA}
T {common mode as the summing node per gate} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 180 0 0 {name=Ccmt1p model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 150 0 0 {name=l49 lab=t1p}
C {devices/lab_pin.sym} 820 210 0 0 {name=l50 lab=VSSA}
T {common mode as the summing node per gate} 860 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 360 0 0 {name=Ccmt1n model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 330 0 0 {name=l51 lab=t1n}
C {devices/lab_pin.sym} 820 390 0 0 {name=l52 lab=VSSA}
T {common mode as the summing node per gate} 860 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 540 0 0 {name=Ccmt2n model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 510 0 0 {name=l53 lab=t2n}
C {devices/lab_pin.sym} 820 570 0 0 {name=l54 lab=VSSA}
T {common mode as the summing node per gate} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 820 720 0 0 {name=Ccmt3n model=cap_mim_m3_1 W=6.0 L=6.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 820 690 0 0 {name=l55 lab=t3n}
C {devices/lab_pin.sym} 820 750 0 0 {name=l56 lab=VSSA}
T {common mode as the summing node per gate} 860 760 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 0 580 0 0 {name=wires only_toplevel=false value="* estimated wire load
C_wire_t3p t3p VSSA 5f
C_wire_t2p t2p VSSA 5f
C_wire_t1p t1p VSSA 5f
C_wire_t0 t0 VSSA 5f
C_wire_t1n t1n VSSA 5f
C_wire_t2n t2n VSSA 5f
C_wire_t3n t3n VSSA 5f"}

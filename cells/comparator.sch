v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=refp}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=refn}
C {devices/ipin.sym} 0 160 0 0 {name=p5 lab=lat}
C {devices/ipin.sym} 0 200 0 0 {name=p6 lab=PD}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=q}
C {devices/iopin.sym} 0 280 0 0 {name=p8 lab=VDDA}
C {devices/iopin.sym} 0 320 0 0 {name=p9 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=tail}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=lat}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSSA}
T {tail, fast pull-down} 340 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 180 0 0 {name=M2 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 150 0 1 {name=l5 lab=xl}
C {devices/lab_pin.sym} 280 180 0 0 {name=l6 lab=pre_r}
C {devices/lab_pin.sym} 320 210 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 320 180 0 1 {name=l8 lab=VSSA}
T {latch pair on the preamplifier, small, its offset divided by the gain} 340 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 360 0 0 {name=M3 L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 330 0 1 {name=l9 lab=pre_l}
C {devices/lab_pin.sym} 280 360 0 0 {name=l10 lab=refn}
C {devices/lab_pin.sym} 320 390 0 1 {name=l11 lab=ps}
C {devices/lab_pin.sym} 320 360 0 1 {name=l12 lab=VSSA}
T {threshold pair, same as the signal pair} 340 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 540 0 0 {name=M4 L=0.5 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 510 0 1 {name=l13 lab=xr}
C {devices/lab_pin.sym} 280 540 0 0 {name=l14 lab=pre_l}
C {devices/lab_pin.sym} 320 570 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 320 540 0 1 {name=l16 lab=VSSA}
T {latch pair on the preamplifier, small, its offset divided by the gain} 340 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 720 0 0 {name=M5 L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 690 0 1 {name=l17 lab=pre_r}
C {devices/lab_pin.sym} 280 720 0 0 {name=l18 lab=refp}
C {devices/lab_pin.sym} 320 750 0 1 {name=l19 lab=ps}
C {devices/lab_pin.sym} 320 720 0 1 {name=l20 lab=VSSA}
T {threshold pair, same as the signal pair} 340 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 900 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 870 0 1 {name=l21 lab=outl}
C {devices/lab_pin.sym} 280 900 0 0 {name=l22 lab=outr}
C {devices/lab_pin.sym} 320 930 0 1 {name=l23 lab=xl}
C {devices/lab_pin.sym} 320 900 0 1 {name=l24 lab=VSSA}
T {latch, minimum L for speed} 340 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1080 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1050 0 1 {name=l25 lab=outr}
C {devices/lab_pin.sym} 280 1080 0 0 {name=l26 lab=outl}
C {devices/lab_pin.sym} 320 1110 0 1 {name=l27 lab=xr}
C {devices/lab_pin.sym} 320 1080 0 1 {name=l28 lab=VSSA}
T {latch, minimum L for speed} 340 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1260 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 280 1260 0 0 {name=l30 lab=outr}
C {devices/lab_pin.sym} 320 1290 0 1 {name=l31 lab=outl}
C {devices/lab_pin.sym} 320 1260 0 1 {name=l32 lab=VDDA}
T {latch, minimum L for speed} 340 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l33 lab=VDDA}
C {devices/lab_pin.sym} 540 0 0 0 {name=l34 lab=outl}
C {devices/lab_pin.sym} 580 30 0 1 {name=l35 lab=outr}
C {devices/lab_pin.sym} 580 0 0 1 {name=l36 lab=VDDA}
T {latch, minimum L for speed} 600 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 180 0 0 {name=M10 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 150 0 1 {name=l37 lab=VDDA}
C {devices/lab_pin.sym} 540 180 0 0 {name=l38 lab=lat}
C {devices/lab_pin.sym} 580 210 0 1 {name=l39 lab=outl}
C {devices/lab_pin.sym} 580 180 0 1 {name=l40 lab=VDDA}
T {weak reset, rises after the tail is off} 600 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 360 0 0 {name=M11 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 330 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 540 360 0 0 {name=l42 lab=lat}
C {devices/lab_pin.sym} 580 390 0 1 {name=l43 lab=outr}
C {devices/lab_pin.sym} 580 360 0 1 {name=l44 lab=VDDA}
T {weak reset, rises after the tail is off} 600 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 540 0 0 {name=M12 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 510 0 1 {name=l45 lab=VDDA}
C {devices/lab_pin.sym} 540 540 0 0 {name=l46 lab=lat}
C {devices/lab_pin.sym} 580 570 0 1 {name=l47 lab=xl}
C {devices/lab_pin.sym} 580 540 0 1 {name=l48 lab=VDDA}
T {reset of the inner node, clears memory} 600 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 720 0 0 {name=M13 L=0.15 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 690 0 1 {name=l49 lab=VDDA}
C {devices/lab_pin.sym} 540 720 0 0 {name=l50 lab=lat}
C {devices/lab_pin.sym} 580 750 0 1 {name=l51 lab=xr}
C {devices/lab_pin.sym} 580 720 0 1 {name=l52 lab=VDDA}
T {reset of the inner node, clears memory} 600 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 900 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 870 0 1 {name=l53 lab=VDDA}
C {devices/lab_pin.sym} 540 900 0 0 {name=l54 lab=PD}
C {devices/lab_pin.sym} 580 930 0 1 {name=l55 lab=qtop}
C {devices/lab_pin.sym} 580 900 0 1 {name=l56 lab=VDDA}
T {PD cuts the pull-up} 600 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1080 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1050 0 1 {name=l57 lab=qtop}
C {devices/lab_pin.sym} 540 1080 0 0 {name=l58 lab=outl}
C {devices/lab_pin.sym} 580 1110 0 1 {name=l59 lab=q}
C {devices/lab_pin.sym} 580 1080 0 1 {name=l60 lab=VDDA}
T {set, small load on the latch} 600 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 1260 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 1230 0 1 {name=l61 lab=qtop}
C {devices/lab_pin.sym} 540 1260 0 0 {name=l62 lab=qb}
C {devices/lab_pin.sym} 580 1290 0 1 {name=l63 lab=q}
C {devices/lab_pin.sym} 580 1260 0 1 {name=l64 lab=VDDA}
T {hold} 600 1300 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 0 0 0 {name=M17 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 1 {name=l65 lab=qlow}
C {devices/lab_pin.sym} 800 0 0 0 {name=l66 lab=outl}
C {devices/lab_pin.sym} 840 30 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 840 0 0 1 {name=l68 lab=VSSA}
T {set, at the rail so its load does not follow q} 860 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 180 0 0 {name=M18 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 150 0 1 {name=l69 lab=q}
C {devices/lab_pin.sym} 800 180 0 0 {name=l70 lab=qb}
C {devices/lab_pin.sym} 840 210 0 1 {name=l71 lab=qlow}
C {devices/lab_pin.sym} 840 180 0 1 {name=l72 lab=VSSA}
T {hold} 860 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 360 0 0 {name=M19 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 330 0 1 {name=l73 lab=q}
C {devices/lab_pin.sym} 800 360 0 0 {name=l74 lab=PD}
C {devices/lab_pin.sym} 840 390 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 840 360 0 1 {name=l76 lab=VSSA}
T {PD clears q} 860 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 540 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 510 0 1 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} 800 540 0 0 {name=l78 lab=outr}
C {devices/lab_pin.sym} 840 570 0 1 {name=l79 lab=qb}
C {devices/lab_pin.sym} 840 540 0 1 {name=l80 lab=VDDA}
T {reset, same load as the set side} 860 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 820 720 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 690 0 1 {name=l81 lab=VDDA}
C {devices/lab_pin.sym} 800 720 0 0 {name=l82 lab=q}
C {devices/lab_pin.sym} 840 750 0 1 {name=l83 lab=qb}
C {devices/lab_pin.sym} 840 720 0 1 {name=l84 lab=VDDA}
T {hold} 860 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 900 0 0 {name=M22 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 870 0 1 {name=l85 lab=qblow}
C {devices/lab_pin.sym} 800 900 0 0 {name=l86 lab=outr}
C {devices/lab_pin.sym} 840 930 0 1 {name=l87 lab=VSSA}
C {devices/lab_pin.sym} 840 900 0 1 {name=l88 lab=VSSA}
T {reset, same load as the set side} 860 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 820 1080 0 0 {name=M23 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 840 1050 0 1 {name=l89 lab=qb}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l90 lab=q}
C {devices/lab_pin.sym} 840 1110 0 1 {name=l91 lab=qblow}
C {devices/lab_pin.sym} 840 1080 0 1 {name=l92 lab=VSSA}
T {hold} 860 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 0 0 {name=M24 L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l_M24_d lab=pre_l}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l_M24_g lab=inp}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l_M24_s lab=ps}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l_M24_b lab=VSSA}
T {signal pair, 12 um2 for 0.1 step of offset, weak inversion for gain} 1120 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 180 0 0 {name=M25 L=1 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1100 150 0 1 {name=l_M25_d lab=pre_r}
C {devices/lab_pin.sym} 1060 180 0 0 {name=l_M25_g lab=inn}
C {devices/lab_pin.sym} 1100 210 0 1 {name=l_M25_s lab=ps}
C {devices/lab_pin.sym} 1100 180 0 1 {name=l_M25_b lab=VSSA}
T {signal pair, 12 um2 for 0.1 step of offset, weak inversion for gain} 1120 220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1080 360 0 0 {name=M26 L=0.5 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1100 330 0 1 {name=l_M26_d lab=VDDA}
C {devices/lab_pin.sym} 1060 360 0 0 {name=l_M26_g lab=PD}
C {devices/lab_pin.sym} 1100 390 0 1 {name=l_M26_s lab=ptop}
C {devices/lab_pin.sym} 1100 360 0 1 {name=l_M26_b lab=VDDA}
T {PD cuts the preamplifier} 1120 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 540 0 0 {name=R1 W=0.35 L=323 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 510 0 0 {name=l_R1_p lab=ptop}
C {devices/lab_pin.sym} 1080 570 0 0 {name=l_R1_m lab=pre_l}
C {devices/lab_pin.sym} 1060 540 0 0 {name=l_R1_b lab=VSSA}
T {load, 300k, 0.6 V drop for a gain near 6} 1120 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 720 0 0 {name=R2 W=0.35 L=323 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 690 0 0 {name=l_R2_p lab=ptop}
C {devices/lab_pin.sym} 1080 750 0 0 {name=l_R2_m lab=pre_r}
C {devices/lab_pin.sym} 1060 720 0 0 {name=l_R2_b lab=VSSA}
T {load, 300k, 0.6 V drop for a gain near 6} 1120 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1080 900 0 0 {name=R3 W=0.35 L=108 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1080 870 0 0 {name=l_R3_p lab=ps}
C {devices/lab_pin.sym} 1080 930 0 0 {name=l_R3_m lab=VSSA}
C {devices/lab_pin.sym} 1060 900 0 0 {name=l_R3_b lab=VSSA}
T {tail, 100k, 4 uA; same material as the loads, so the drop tracks} 1120 940 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 0 460 0 0 {name=wires only_toplevel=false value="* estimated wire load
C_wire_inp inp VSSA 2f
C_wire_inn inn VSSA 2f
C_wire_refp refp VSSA 2f
C_wire_refn refn VSSA 2f
C_wire_xl xl VSSA 1f
C_wire_xr xr VSSA 1f
C_wire_pre_l pre_l VSSA 2f
C_wire_pre_r pre_r VSSA 2f
C_wire_ps ps VSSA 2f
C_wire_outl outl VSSA 2f
C_wire_outr outr VSSA 2f
C_wire_q q VSSA 3f
C_wire_qb qb VSSA 1f"}

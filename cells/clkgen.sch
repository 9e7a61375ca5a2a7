v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Two-phase clock generator} 0 -120 0 0 0.4 0.4 {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=PD}
C {devices/opin.sym} 0 80 0 0 {name=p3 lab=p1}
C {devices/opin.sym} 0 120 0 0 {name=p4 lab=p1b}
C {devices/opin.sym} 0 160 0 0 {name=p5 lab=p1d}
C {devices/opin.sym} 0 200 0 0 {name=p6 lab=p1db}
C {devices/opin.sym} 0 240 0 0 {name=p7 lab=p2}
C {devices/opin.sym} 0 280 0 0 {name=p8 lab=p2b}
C {devices/opin.sym} 0 320 0 0 {name=p9 lab=p2d}
C {devices/opin.sym} 0 360 0 0 {name=p10 lab=p2db}
C {devices/opin.sym} 0 400 0 0 {name=p11 lab=lat}
C {devices/iopin.sym} 0 440 0 0 {name=p12 lab=VDDA}
C {devices/iopin.sym} 0 480 0 0 {name=p13 lab=VSSA}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=pdb}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=VSSA}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSSA}
T {logic, long L for leakage} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 200 0 0 {name=MP1 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 170 0 1 {name=l5 lab=VDDA}
C {devices/lab_pin.sym} 280 200 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 320 230 0 1 {name=l7 lab=pdb}
C {devices/lab_pin.sym} 320 200 0 1 {name=l8 lab=VDDA}
T {logic, long L, no lvt} 360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 400 0 0 {name=MN2 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 370 0 1 {name=l9 lab=cb}
C {devices/lab_pin.sym} 280 400 0 0 {name=l10 lab=pdb}
C {devices/lab_pin.sym} 320 430 0 1 {name=l11 lab=nand1}
C {devices/lab_pin.sym} 320 400 0 1 {name=l12 lab=VSSA}
T {PD side at the output} 360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 600 0 0 {name=MN3 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 570 0 1 {name=l13 lab=nand1}
C {devices/lab_pin.sym} 280 600 0 0 {name=l14 lab=CLK}
C {devices/lab_pin.sym} 320 630 0 1 {name=l15 lab=VSSA}
C {devices/lab_pin.sym} 320 600 0 1 {name=l16 lab=VSSA}
T {CLK side at the rail} 360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 800 0 0 {name=MP2 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 770 0 1 {name=l17 lab=VDDA}
C {devices/lab_pin.sym} 280 800 0 0 {name=l18 lab=CLK}
C {devices/lab_pin.sym} 320 830 0 1 {name=l19 lab=cb}
C {devices/lab_pin.sym} 320 800 0 1 {name=l20 lab=VDDA}
T {logic, long L, no lvt} 360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1000 0 0 {name=MP3 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 970 0 1 {name=l21 lab=VDDA}
C {devices/lab_pin.sym} 280 1000 0 0 {name=l22 lab=pdb}
C {devices/lab_pin.sym} 320 1030 0 1 {name=l23 lab=cb}
C {devices/lab_pin.sym} 320 1000 0 1 {name=l24 lab=VDDA}
T {holds cb high in PD} 360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1170 0 1 {name=l25 lab=c}
C {devices/lab_pin.sym} 280 1200 0 0 {name=l26 lab=cb}
C {devices/lab_pin.sym} 320 1230 0 1 {name=l27 lab=VSSA}
C {devices/lab_pin.sym} 320 1200 0 1 {name=l28 lab=VSSA}
T {logic, long L for leakage} 360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1400 0 0 {name=MP4 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1370 0 1 {name=l29 lab=VDDA}
C {devices/lab_pin.sym} 280 1400 0 0 {name=l30 lab=cb}
C {devices/lab_pin.sym} 320 1430 0 1 {name=l31 lab=c}
C {devices/lab_pin.sym} 320 1400 0 1 {name=l32 lab=VDDA}
T {logic, long L, no lvt} 360 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1600 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1570 0 1 {name=l33 lab=x1}
C {devices/lab_pin.sym} 280 1600 0 0 {name=l34 lab=cb}
C {devices/lab_pin.sym} 320 1630 0 1 {name=l35 lab=VSSA}
C {devices/lab_pin.sym} 320 1600 0 1 {name=l36 lab=VSSA}
T {logic, long L for leakage} 360 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1800 0 0 {name=MN6 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1770 0 1 {name=l37 lab=x1}
C {devices/lab_pin.sym} 280 1800 0 0 {name=l38 lab=fb2}
C {devices/lab_pin.sym} 320 1830 0 1 {name=l39 lab=VSSA}
C {devices/lab_pin.sym} 320 1800 0 1 {name=l40 lab=VSSA}
T {logic, long L for leakage} 360 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2000 0 0 {name=MP5 L=0.5 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 1970 0 1 {name=l41 lab=VDDA}
C {devices/lab_pin.sym} 280 2000 0 0 {name=l42 lab=fb2}
C {devices/lab_pin.sym} 320 2030 0 1 {name=l43 lab=x1m}
C {devices/lab_pin.sym} 320 2000 0 1 {name=l44 lab=VDDA}
T {series pair, wide} 360 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 2200 0 0 {name=MP6 L=0.5 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2170 0 1 {name=l45 lab=x1m}
C {devices/lab_pin.sym} 280 2200 0 0 {name=l46 lab=cb}
C {devices/lab_pin.sym} 320 2230 0 1 {name=l47 lab=x1}
C {devices/lab_pin.sym} 320 2200 0 1 {name=l48 lab=VDDA}
T {long L for leakage} 360 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2400 0 0 {name=MN7 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2370 0 1 {name=l49 lab=x2}
C {devices/lab_pin.sym} 280 2400 0 0 {name=l50 lab=c}
C {devices/lab_pin.sym} 320 2430 0 1 {name=l51 lab=VSSA}
C {devices/lab_pin.sym} 320 2400 0 1 {name=l52 lab=VSSA}
T {logic, long L for leakage} 360 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 2600 0 0 {name=MN8 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 2570 0 1 {name=l53 lab=x2}
C {devices/lab_pin.sym} 280 2600 0 0 {name=l54 lab=fb1}
C {devices/lab_pin.sym} 320 2630 0 1 {name=l55 lab=VSSA}
C {devices/lab_pin.sym} 320 2600 0 1 {name=l56 lab=VSSA}
T {logic, long L for leakage} 360 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MP7 L=0.5 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 1 {name=l57 lab=VDDA}
C {devices/lab_pin.sym} 780 0 0 0 {name=l58 lab=fb1}
C {devices/lab_pin.sym} 820 30 0 1 {name=l59 lab=x2m}
C {devices/lab_pin.sym} 820 0 0 1 {name=l60 lab=VDDA}
T {series pair, wide} 860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP8 L=0.5 W=2.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 170 0 1 {name=l61 lab=x2m}
C {devices/lab_pin.sym} 780 200 0 0 {name=l62 lab=c}
C {devices/lab_pin.sym} 820 230 0 1 {name=l63 lab=x2}
C {devices/lab_pin.sym} 820 200 0 1 {name=l64 lab=VDDA}
T {long L for leakage} 860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN9 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 370 0 1 {name=l65 lab=n1}
C {devices/lab_pin.sym} 780 400 0 0 {name=l66 lab=x1}
C {devices/lab_pin.sym} 820 430 0 1 {name=l67 lab=VSSA}
C {devices/lab_pin.sym} 820 400 0 1 {name=l68 lab=VSSA}
T {pre-driver, fan-out 5} 860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP9 L=0.5 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 570 0 1 {name=l69 lab=VDDA}
C {devices/lab_pin.sym} 780 600 0 0 {name=l70 lab=x1}
C {devices/lab_pin.sym} 820 630 0 1 {name=l71 lab=n1}
C {devices/lab_pin.sym} 820 600 0 1 {name=l72 lab=VDDA}
T {pre-driver, fan-out 5} 860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MN10 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 770 0 1 {name=l73 lab=p1}
C {devices/lab_pin.sym} 780 800 0 0 {name=l74 lab=n1}
C {devices/lab_pin.sym} 820 830 0 1 {name=l75 lab=VSSA}
C {devices/lab_pin.sym} 820 800 0 1 {name=l76 lab=VSSA}
T {drives 150 fF in about 1 ns} 860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1000 0 0 {name=MP10 L=0.5 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 970 0 1 {name=l77 lab=VDDA}
C {devices/lab_pin.sym} 780 1000 0 0 {name=l78 lab=n1}
C {devices/lab_pin.sym} 820 1030 0 1 {name=l79 lab=p1}
C {devices/lab_pin.sym} 820 1000 0 1 {name=l80 lab=VDDA}
T {long L for leakage in PD} 860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MN11 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 1 {name=l81 lab=p1b}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l82 lab=p1}
C {devices/lab_pin.sym} 820 1230 0 1 {name=l83 lab=VSSA}
C {devices/lab_pin.sym} 820 1200 0 1 {name=l84 lab=VSSA}
T {drives 150 fF in about 1 ns} 860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 1400 0 0 {name=MP11 L=0.5 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1370 0 1 {name=l85 lab=VDDA}
C {devices/lab_pin.sym} 780 1400 0 0 {name=l86 lab=p1}
C {devices/lab_pin.sym} 820 1430 0 1 {name=l87 lab=p1b}
C {devices/lab_pin.sym} 820 1400 0 1 {name=l88 lab=VDDA}
T {long L for leakage in PD} 860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MN12 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1570 0 1 {name=l89 lab=qn}
C {devices/lab_pin.sym} 780 1600 0 0 {name=l90 lab=p1}
C {devices/lab_pin.sym} 820 1630 0 1 {name=l91 lab=VSSA}
C {devices/lab_pin.sym} 820 1600 0 1 {name=l92 lab=VSSA}
T {latch, set by p1} 860 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MN13 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1770 0 1 {name=l93 lab=qn}
C {devices/lab_pin.sym} 780 1800 0 0 {name=l94 lab=q}
C {devices/lab_pin.sym} 820 1830 0 1 {name=l95 lab=VSSA}
C {devices/lab_pin.sym} 820 1800 0 1 {name=l96 lab=VSSA}
T {logic, long L for leakage} 860 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2000 0 0 {name=MP12 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1970 0 1 {name=l97 lab=VDDA}
C {devices/lab_pin.sym} 780 2000 0 0 {name=l98 lab=p1}
C {devices/lab_pin.sym} 820 2030 0 1 {name=l99 lab=qna}
C {devices/lab_pin.sym} 820 2000 0 1 {name=l100 lab=VDDA}
T {logic, long L for leakage} 860 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 2200 0 0 {name=MP13 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2170 0 1 {name=l101 lab=qna}
C {devices/lab_pin.sym} 780 2200 0 0 {name=l102 lab=q}
C {devices/lab_pin.sym} 820 2230 0 1 {name=l103 lab=qn}
C {devices/lab_pin.sym} 820 2200 0 1 {name=l104 lab=VDDA}
T {logic, long L for leakage} 860 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2400 0 0 {name=MN14 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2370 0 1 {name=l105 lab=q}
C {devices/lab_pin.sym} 780 2400 0 0 {name=l106 lab=latd}
C {devices/lab_pin.sym} 820 2430 0 1 {name=l107 lab=VSSA}
C {devices/lab_pin.sym} 820 2400 0 1 {name=l108 lab=VSSA}
T {reset: p1d falls a fixed time after lat rises} 860 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2600 0 0 {name=MN15 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 2570 0 1 {name=l109 lab=q}
C {devices/lab_pin.sym} 780 2600 0 0 {name=l110 lab=PD}
C {devices/lab_pin.sym} 820 2630 0 1 {name=l111 lab=VSSA}
C {devices/lab_pin.sym} 820 2600 0 1 {name=l112 lab=VSSA}
T {reset: p1d low in PD} 860 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN16 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l113 lab=q}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l114 lab=qn}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l115 lab=VSSA}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l116 lab=VSSA}
T {logic, long L for leakage} 1360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=MP14 L=0.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l117 lab=VDDA}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l118 lab=latd}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l119 lab=qa}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l120 lab=VDDA}
T {three in series, wide} 1360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=MP15 L=0.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 370 0 1 {name=l121 lab=qa}
C {devices/lab_pin.sym} 1280 400 0 0 {name=l122 lab=PD}
C {devices/lab_pin.sym} 1320 430 0 1 {name=l123 lab=qb}
C {devices/lab_pin.sym} 1320 400 0 1 {name=l124 lab=VDDA}
T {three in series, wide} 1360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 600 0 0 {name=MP16 L=0.5 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 570 0 1 {name=l125 lab=qb}
C {devices/lab_pin.sym} 1280 600 0 0 {name=l126 lab=qn}
C {devices/lab_pin.sym} 1320 630 0 1 {name=l127 lab=q}
C {devices/lab_pin.sym} 1320 600 0 1 {name=l128 lab=VDDA}
T {three in series, wide} 1360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 800 0 0 {name=MN17 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 770 0 1 {name=l129 lab=m1}
C {devices/lab_pin.sym} 1280 800 0 0 {name=l130 lab=q}
C {devices/lab_pin.sym} 1320 830 0 1 {name=l131 lab=VSSA}
C {devices/lab_pin.sym} 1320 800 0 1 {name=l132 lab=VSSA}
T {pre-driver, fan-out 5} 1360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1000 0 0 {name=MP17 L=0.5 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 970 0 1 {name=l133 lab=VDDA}
C {devices/lab_pin.sym} 1280 1000 0 0 {name=l134 lab=q}
C {devices/lab_pin.sym} 1320 1030 0 1 {name=l135 lab=m1}
C {devices/lab_pin.sym} 1320 1000 0 1 {name=l136 lab=VDDA}
T {pre-driver, fan-out 5} 1360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1200 0 0 {name=MN18 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l137 lab=p1d}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l138 lab=m1}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l139 lab=VSSA}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l140 lab=VSSA}
T {drives 150 fF in about 1 ns} 1360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1400 0 0 {name=MP18 L=0.5 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1370 0 1 {name=l141 lab=VDDA}
C {devices/lab_pin.sym} 1280 1400 0 0 {name=l142 lab=m1}
C {devices/lab_pin.sym} 1320 1430 0 1 {name=l143 lab=p1d}
C {devices/lab_pin.sym} 1320 1400 0 1 {name=l144 lab=VDDA}
T {long L for leakage in PD} 1360 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1600 0 0 {name=MN19 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1570 0 1 {name=l145 lab=p1db}
C {devices/lab_pin.sym} 1280 1600 0 0 {name=l146 lab=p1d}
C {devices/lab_pin.sym} 1320 1630 0 1 {name=l147 lab=VSSA}
C {devices/lab_pin.sym} 1320 1600 0 1 {name=l148 lab=VSSA}
T {drives 300 fF in about 1.5 ns} 1360 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1800 0 0 {name=MP19 L=0.5 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1770 0 1 {name=l149 lab=VDDA}
C {devices/lab_pin.sym} 1280 1800 0 0 {name=l150 lab=p1d}
C {devices/lab_pin.sym} 1320 1830 0 1 {name=l151 lab=p1db}
C {devices/lab_pin.sym} 1320 1800 0 1 {name=l152 lab=VDDA}
T {long L for leakage in PD} 1360 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2000 0 0 {name=MN20 L=8.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1970 0 1 {name=l153 lab=s1}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l154 lab=p1db}
C {devices/lab_pin.sym} 1320 2030 0 1 {name=l155 lab=VSSA}
C {devices/lab_pin.sym} 1320 2000 0 1 {name=l156 lab=VSSA}
T {nfet long L sets the gap, steadier than a pfet} 1360 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2200 0 0 {name=MP20 L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2170 0 1 {name=l157 lab=VDDA}
C {devices/lab_pin.sym} 1280 2200 0 0 {name=l158 lab=p1db}
C {devices/lab_pin.sym} 1320 2230 0 1 {name=l159 lab=s1}
C {devices/lab_pin.sym} 1320 2200 0 1 {name=l160 lab=VDDA}
T {short L for a fast release} 1360 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2400 0 0 {name=MN21 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2370 0 1 {name=l161 lab=r1}
C {devices/lab_pin.sym} 1280 2400 0 0 {name=l162 lab=s1}
C {devices/lab_pin.sym} 1320 2430 0 1 {name=l163 lab=VSSA}
C {devices/lab_pin.sym} 1320 2400 0 1 {name=l164 lab=VSSA}
T {restores the slow edge} 1360 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2600 0 0 {name=MP21 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2570 0 1 {name=l165 lab=VDDA}
C {devices/lab_pin.sym} 1280 2600 0 0 {name=l166 lab=s1}
C {devices/lab_pin.sym} 1320 2630 0 1 {name=l167 lab=r1}
C {devices/lab_pin.sym} 1320 2600 0 1 {name=l168 lab=VDDA}
T {restores the slow edge} 1360 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 0 0 0 {name=MN22 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 -30 0 1 {name=l169 lab=fb1}
C {devices/lab_pin.sym} 1780 0 0 0 {name=l170 lab=r1}
C {devices/lab_pin.sym} 1820 30 0 1 {name=l171 lab=VSSA}
C {devices/lab_pin.sym} 1820 0 0 1 {name=l172 lab=VSSA}
T {logic, long L for leakage} 1860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 200 0 0 {name=MP22 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 170 0 1 {name=l173 lab=VDDA}
C {devices/lab_pin.sym} 1780 200 0 0 {name=l174 lab=r1}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l175 lab=fb1}
C {devices/lab_pin.sym} 1820 200 0 1 {name=l176 lab=VDDA}
T {logic, long L for leakage} 1860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 400 0 0 {name=MN23 L=0.5 W=1.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 370 0 1 {name=l177 lab=n2}
C {devices/lab_pin.sym} 1780 400 0 0 {name=l178 lab=x2}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l179 lab=VSSA}
C {devices/lab_pin.sym} 1820 400 0 1 {name=l180 lab=VSSA}
T {pre-driver, fan-out 5} 1860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 600 0 0 {name=MP23 L=0.5 W=2.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l181 lab=VDDA}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l182 lab=x2}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l183 lab=n2}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l184 lab=VDDA}
T {pre-driver, fan-out 5} 1860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 800 0 0 {name=MN24 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l185 lab=p2}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l186 lab=n2}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l187 lab=VSSA}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l188 lab=VSSA}
T {drives 150 fF in about 1 ns} 1860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MP24 L=0.5 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l189 lab=VDDA}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l190 lab=n2}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l191 lab=p2}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l192 lab=VDDA}
T {long L for leakage in PD} 1860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MN25 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l193 lab=p2b}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l194 lab=p2}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l195 lab=VSSA}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l196 lab=VSSA}
T {drives 150 fF in about 1 ns} 1860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1400 0 0 {name=MP25 L=0.5 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1370 0 1 {name=l197 lab=VDDA}
C {devices/lab_pin.sym} 1780 1400 0 0 {name=l198 lab=p2}
C {devices/lab_pin.sym} 1820 1430 0 1 {name=l199 lab=p2b}
C {devices/lab_pin.sym} 1820 1400 0 1 {name=l200 lab=VDDA}
T {long L for leakage in PD} 1860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1600 0 0 {name=MN26 L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1570 0 1 {name=l201 lab=l1}
C {devices/lab_pin.sym} 1780 1600 0 0 {name=l202 lab=n1}
C {devices/lab_pin.sym} 1820 1630 0 1 {name=l203 lab=l1a}
C {devices/lab_pin.sym} 1820 1600 0 1 {name=l204 lab=VSSA}
T {n1 nearest the output so lat rises as p1 falls} 1860 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1800 0 0 {name=MN27 L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l205 lab=l1a}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l206 lab=cb}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l207 lab=l1b}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l208 lab=VSSA}
T {three in series, wide} 1860 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 2000 0 0 {name=MN28 L=0.5 W=1.26 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l209 lab=l1b}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l210 lab=p1dd}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l211 lab=VSSA}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l212 lab=VSSA}
T {p1dd: lat falls soon after p1d, and stays low in PD} 1860 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2200 0 0 {name=MP26 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l213 lab=VDDA}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l214 lab=n1}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l215 lab=l1}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l216 lab=VDDA}
T {logic, long L for leakage} 1860 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2400 0 0 {name=MP27 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l217 lab=VDDA}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l218 lab=cb}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l219 lab=l1}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l220 lab=VDDA}
T {logic, long L for leakage} 1860 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 2600 0 0 {name=MP28 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1820 2570 0 1 {name=l221 lab=VDDA}
C {devices/lab_pin.sym} 1780 2600 0 0 {name=l222 lab=p1dd}
C {devices/lab_pin.sym} 1820 2630 0 1 {name=l223 lab=l1}
C {devices/lab_pin.sym} 1820 2600 0 1 {name=l224 lab=VDDA}
T {p1dd: the comparators reset once p1d is low} 1860 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 0 0 0 {name=MN29 L=0.5 W=1.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l225 lab=lat}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l226 lab=l1}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l227 lab=VSSA}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l228 lab=VSSA}
T {drives seven StrongARM clocks} 2360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 200 0 0 {name=MP29 L=0.5 W=3.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 170 0 1 {name=l229 lab=VDDA}
C {devices/lab_pin.sym} 2280 200 0 0 {name=l230 lab=l1}
C {devices/lab_pin.sym} 2320 230 0 1 {name=l231 lab=lat}
C {devices/lab_pin.sym} 2320 200 0 1 {name=l232 lab=VDDA}
T {long L for leakage in PD} 2360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 400 0 0 {name=MN30 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 370 0 1 {name=l233 lab=ld}
C {devices/lab_pin.sym} 2280 400 0 0 {name=l234 lab=lat}
C {devices/lab_pin.sym} 2320 430 0 1 {name=l235 lab=VSSA}
C {devices/lab_pin.sym} 2320 400 0 1 {name=l236 lab=VSSA}
T {sets the decision time before p1d falls} 2360 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 600 0 0 {name=MP30 L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 570 0 1 {name=l237 lab=VDDA}
C {devices/lab_pin.sym} 2280 600 0 0 {name=l238 lab=lat}
C {devices/lab_pin.sym} 2320 630 0 1 {name=l239 lab=ld}
C {devices/lab_pin.sym} 2320 600 0 1 {name=l240 lab=VDDA}
T {sets the wait from lat low to p2d} 2360 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 800 0 0 {name=MN31 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 770 0 1 {name=l241 lab=latd}
C {devices/lab_pin.sym} 2280 800 0 0 {name=l242 lab=ld}
C {devices/lab_pin.sym} 2320 830 0 1 {name=l243 lab=VSSA}
C {devices/lab_pin.sym} 2320 800 0 1 {name=l244 lab=VSSA}
T {restores the slow edge} 2360 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1000 0 0 {name=MP31 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 970 0 1 {name=l245 lab=VDDA}
C {devices/lab_pin.sym} 2280 1000 0 0 {name=l246 lab=ld}
C {devices/lab_pin.sym} 2320 1030 0 1 {name=l247 lab=latd}
C {devices/lab_pin.sym} 2320 1000 0 1 {name=l248 lab=VDDA}
T {restores the slow edge} 2360 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1200 0 0 {name=MN32 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1170 0 1 {name=l249 lab=latdn}
C {devices/lab_pin.sym} 2280 1200 0 0 {name=l250 lab=latd}
C {devices/lab_pin.sym} 2320 1230 0 1 {name=l251 lab=VSSA}
C {devices/lab_pin.sym} 2320 1200 0 1 {name=l252 lab=VSSA}
T {logic, long L for leakage} 2360 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 1400 0 0 {name=MP32 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1370 0 1 {name=l253 lab=VDDA}
C {devices/lab_pin.sym} 2280 1400 0 0 {name=l254 lab=latd}
C {devices/lab_pin.sym} 2320 1430 0 1 {name=l255 lab=latdn}
C {devices/lab_pin.sym} 2320 1400 0 1 {name=l256 lab=VDDA}
T {logic, long L for leakage} 2360 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1600 0 0 {name=MN33 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1570 0 1 {name=l257 lab=m2}
C {devices/lab_pin.sym} 2280 1600 0 0 {name=l258 lab=p2}
C {devices/lab_pin.sym} 2320 1630 0 1 {name=l259 lab=m2a}
C {devices/lab_pin.sym} 2320 1600 0 1 {name=l260 lab=VSSA}
T {logic, long L for leakage} 2360 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 1800 0 0 {name=MN34 L=0.5 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1770 0 1 {name=l261 lab=m2a}
C {devices/lab_pin.sym} 2280 1800 0 0 {name=l262 lab=latdn}
C {devices/lab_pin.sym} 2320 1830 0 1 {name=l263 lab=VSSA}
C {devices/lab_pin.sym} 2320 1800 0 1 {name=l264 lab=VSSA}
T {logic, long L for leakage} 2360 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2000 0 0 {name=MP33 L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 1970 0 1 {name=l265 lab=VDDA}
C {devices/lab_pin.sym} 2280 2000 0 0 {name=l266 lab=p2}
C {devices/lab_pin.sym} 2320 2030 0 1 {name=l267 lab=m2}
C {devices/lab_pin.sym} 2320 2000 0 1 {name=l268 lab=VDDA}
T {weak: p2d falls after p2} 2360 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2200 0 0 {name=MP34 L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2170 0 1 {name=l269 lab=VDDA}
C {devices/lab_pin.sym} 2280 2200 0 0 {name=l270 lab=latdn}
C {devices/lab_pin.sym} 2320 2230 0 1 {name=l271 lab=m2}
C {devices/lab_pin.sym} 2320 2200 0 1 {name=l272 lab=VDDA}
T {logic, long L for leakage} 2360 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2300 2400 0 0 {name=MN35 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2370 0 1 {name=l273 lab=p2d}
C {devices/lab_pin.sym} 2280 2400 0 0 {name=l274 lab=m2}
C {devices/lab_pin.sym} 2320 2430 0 1 {name=l275 lab=VSSA}
C {devices/lab_pin.sym} 2320 2400 0 1 {name=l276 lab=VSSA}
T {drives 150 fF in about 1 ns} 2360 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2300 2600 0 0 {name=MP35 L=0.5 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2320 2570 0 1 {name=l277 lab=VDDA}
C {devices/lab_pin.sym} 2280 2600 0 0 {name=l278 lab=m2}
C {devices/lab_pin.sym} 2320 2630 0 1 {name=l279 lab=p2d}
C {devices/lab_pin.sym} 2320 2600 0 1 {name=l280 lab=VDDA}
T {long L for leakage in PD} 2360 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MN36 L=0.5 W=2.0 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l281 lab=p2db}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l282 lab=p2d}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l283 lab=VSSA}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l284 lab=VSSA}
T {drives 150 fF in about 1 ns} 2860 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 200 0 0 {name=MP36 L=0.5 W=5.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 170 0 1 {name=l285 lab=VDDA}
C {devices/lab_pin.sym} 2780 200 0 0 {name=l286 lab=p2d}
C {devices/lab_pin.sym} 2820 230 0 1 {name=l287 lab=p2db}
C {devices/lab_pin.sym} 2820 200 0 1 {name=l288 lab=VDDA}
T {long L for leakage in PD} 2860 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 400 0 0 {name=MN37 L=8.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 370 0 1 {name=l289 lab=s2}
C {devices/lab_pin.sym} 2780 400 0 0 {name=l290 lab=p2db}
C {devices/lab_pin.sym} 2820 430 0 1 {name=l291 lab=VSSA}
C {devices/lab_pin.sym} 2820 400 0 1 {name=l292 lab=VSSA}
T {nfet long L sets the gap, steadier than a pfet} 2860 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MP37 L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 570 0 1 {name=l293 lab=VDDA}
C {devices/lab_pin.sym} 2780 600 0 0 {name=l294 lab=p2db}
C {devices/lab_pin.sym} 2820 630 0 1 {name=l295 lab=s2}
C {devices/lab_pin.sym} 2820 600 0 1 {name=l296 lab=VDDA}
T {short L for a fast release} 2860 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 800 0 0 {name=MN38 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l297 lab=r2}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l298 lab=s2}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l299 lab=VSSA}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l300 lab=VSSA}
T {restores the slow edge} 2860 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1000 0 0 {name=MP38 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l301 lab=VDDA}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l302 lab=s2}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l303 lab=r2}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l304 lab=VDDA}
T {restores the slow edge} 2860 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1200 0 0 {name=MN39 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 1 {name=l305 lab=fb2}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l306 lab=r2}
C {devices/lab_pin.sym} 2820 1230 0 1 {name=l307 lab=VSSA}
C {devices/lab_pin.sym} 2820 1200 0 1 {name=l308 lab=VSSA}
T {logic, long L for leakage} 2860 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1400 0 0 {name=MP39 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1370 0 1 {name=l309 lab=VDDA}
C {devices/lab_pin.sym} 2780 1400 0 0 {name=l310 lab=r2}
C {devices/lab_pin.sym} 2820 1430 0 1 {name=l311 lab=fb2}
C {devices/lab_pin.sym} 2820 1400 0 1 {name=l312 lab=VDDA}
T {logic, long L for leakage} 2860 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1600 0 0 {name=MN40 L=1.0 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1570 0 1 {name=l313 lab=p1dd}
C {devices/lab_pin.sym} 2780 1600 0 0 {name=l314 lab=p1db}
C {devices/lab_pin.sym} 2820 1630 0 1 {name=l315 lab=VSSA}
C {devices/lab_pin.sym} 2820 1600 0 1 {name=l316 lab=VSSA}
T {sets the hold of lat after p1d falls} 2860 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1800 0 0 {name=MP40 L=0.5 W=1.0 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1770 0 1 {name=l317 lab=VDDA}
C {devices/lab_pin.sym} 2780 1800 0 0 {name=l318 lab=p1db}
C {devices/lab_pin.sym} 2820 1830 0 1 {name=l319 lab=p1dd}
C {devices/lab_pin.sym} 2820 1800 0 1 {name=l320 lab=VDDA}
T {logic, long L for leakage} 2860 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2000 0 0 {name=C1 model=cap_mim_m3_1 W=4.0 L=4.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1970 0 0 {name=l321 lab=ld}
C {devices/lab_pin.sym} 2800 2030 0 0 {name=l322 lab=VSSA}
T {sets both lat delays} 2860 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2200 0 0 {name=C2 model=cap_mim_m3_1 W=8.0 L=8.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2170 0 0 {name=l323 lab=s1}
C {devices/lab_pin.sym} 2800 2230 0 0 {name=l324 lab=VSSA}
T {sets the gap from p1d to p2} 2860 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2400 0 0 {name=C3 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2370 0 0 {name=l325 lab=m2}
C {devices/lab_pin.sym} 2800 2430 0 0 {name=l326 lab=VSSA}
T {delays the fall of p2d} 2860 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2600 0 0 {name=C4 model=cap_mim_m3_1 W=5.2 L=5.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 2570 0 0 {name=l327 lab=s2}
C {devices/lab_pin.sym} 2800 2630 0 0 {name=l328 lab=VSSA}
T {sets the gap from p2d to p1} 2860 2590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3300 0 0 0 {name=C5 model=cap_mim_m3_1 W=2.0 L=2.0 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3300 -30 0 0 {name=l329 lab=p1dd}
C {devices/lab_pin.sym} 3300 30 0 0 {name=l330 lab=VSSA}
T {sets the hold of lat after p1d falls} 3360 -10 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 0 660 0 0 {name=wires only_toplevel=false value="* estimated wire load
C_wire_p1 p1 VSSA 30f
C_wire_p1b p1b VSSA 30f
C_wire_p1d p1d VSSA 30f
C_wire_p1db p1db VSSA 30f
C_wire_p2 p2 VSSA 30f
C_wire_p2b p2b VSSA 30f
C_wire_p2d p2d VSSA 30f
C_wire_p2db p2db VSSA 30f
C_wire_lat lat VSSA 30f
C_wire_m1 m1 VSSA 2f
C_wire_m2 m2 VSSA 2f
C_wire_s1 s1 VSSA 2f
C_wire_s2 s2 VSSA 2f
C_wire_x1 x1 VSSA 2f
C_wire_x2 x2 VSSA 2f
C_wire_c c VSSA 2f
C_wire_cb cb VSSA 2f
C_wire_n1 n1 VSSA 2f
C_wire_n2 n2 VSSA 2f
C_wire_l1 l1 VSSA 2f
C_wire_ld ld VSSA 2f
C_wire_latd latd VSSA 2f
C_wire_latdn latdn VSSA 2f
C_wire_q q VSSA 2f
C_wire_qn qn VSSA 2f
C_wire_p1dd p1dd VSSA 2f"}

* Clock phase loads of the modulator core

* Gates of int1 and int2 on each phase
* Each line stands for the gates of one device type, with its widths added up. Source and drain sit
* at VCM for the switches and at their rails for the logic, so only the gate loads the phase.
.subckt core_phase_loads p1 p1b p1d p1db p2 p2b p2d p2db VCM VDDA VSSA

* p1: top-plate gates of int1 and int2, CMFB refresh
Xp1_tg VCM p1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp1_cmfb VCM p1 VCM VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xp1b_tg VCM p1b VCM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xp1b_cmfb VCM p1b VCM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* p1d: fourteen DAC sampling switches and int2's bottom plates
Xp1d_tg VCM p1d VCM VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=32 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
Xp1db_tg VCM p1db VCM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=64 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58

* p2: virtual-ground gates of int1 and int2, CMFB transfer
Xp2_tg VCM p2 VCM VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp2_cmfb VCM p2 VCM VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
Xp2b_tg VCM p2b VCM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xp2b_cmfb VCM p2b VCM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94

* p2d: seven DAC select gates and int2's bottom-plate reset
Xp2d_nand_p VDDA p2d VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=5.88 nf=1 ad=1.71 as=1.71 pd=12.34 ps=12.34
Xp2d_nand_n VSSA p2d VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=5.88 nf=1 ad=1.71 as=1.71 pd=12.34 ps=12.34
Xp2d_tg VCM p2d VCM VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xp2db_nor_p VDDA p2db VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=11.76 nf=1 ad=3.41 as=3.41 pd=24.1 ps=24.1
Xp2db_nor_n VSSA p2db VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=2.94 nf=1 ad=0.85 as=0.85 pd=6.46 ps=6.46
Xp2db_tg VCM p2db VCM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.ends core_phase_loads

* Gates of ffsum and the seven comparators on each phase
.subckt sum_phase_loads p1d p1db p2d lat VCM VDDA VSSA

* ffsum: bottom-plate drive on p1d, resets on p2d
Xp1d_sum VCM p1d VCM VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
Xp1db_sum VCM p1db VCM VDDA sky130_fd_pr__pfet_01v8_lvt L=0.35 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xp2d_sum VCM p2d VCM VSSA sky130_fd_pr__nfet_01v8_lvt L=0.15 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Comparators: tail, output reset and first-stage reset
Xlat_tail VSSA lat VSSA VSSA sky130_fd_pr__nfet_01v8 L=0.15 W=14 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
Xlat_out VDDA lat VDDA VDDA sky130_fd_pr__pfet_01v8 L=1 W=5.88 nf=1 ad=1.71 as=1.71 pd=12.34 ps=12.34
Xlat_first VDDA lat VDDA VDDA sky130_fd_pr__pfet_01v8 L=0.15 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

.ends sum_phase_loads

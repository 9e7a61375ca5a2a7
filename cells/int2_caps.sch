v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Second integrator capacitors} 0 -200 0 0 0.4 0.4 {}
T {Cs2 = Ci2 = one 150 fF unit a side, so a2 = 1} 0 -160 0 0 0.25 0.25 {}
T {Top plates (c0) face the OTA input, bottom plates (c1) the driven side} 0 -135 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 0 {name=p_stp lab=stp}
C {devices/iopin.sym} 0 40 0 0 {name=p_stn lab=stn}
C {devices/iopin.sym} 0 80 0 0 {name=p_bp lab=bp}
C {devices/iopin.sym} 0 120 0 0 {name=p_bn lab=bn}
C {devices/iopin.sym} 0 160 0 0 {name=p_fip lab=fip}
C {devices/iopin.sym} 0 200 0 0 {name=p_fin lab=fin}
C {devices/iopin.sym} 0 240 0 0 {name=p_fop lab=fop}
C {devices/iopin.sym} 0 280 0 0 {name=p_fon lab=fon}
C {devices/iopin.sym} 0 320 0 0 {name=p_VSSA lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CSP W=8.51 L=8.51 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l1 lab=stp}
C {devices/lab_pin.sym} 400 30 0 0 {name=l2 lab=bp}
T {Cs2 150 fF} 460 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CSN W=8.51 L=8.51 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l3 lab=stn}
C {devices/lab_pin.sym} 800 30 0 0 {name=l4 lab=bn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CIP W=8.51 L=8.51 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l5 lab=fip}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l6 lab=fop}
T {Ci2 150 fF} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 0 0 0 {name=CIN W=8.51 L=8.51 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 -30 0 0 {name=l7 lab=fin}
C {devices/lab_pin.sym} 1600 30 0 0 {name=l8 lab=fon}
C {devices/code_shown.sym} 0 400 0 0 {name=wires only_toplevel=false value="* estimated wire load
* The MIM model has no bottom-plate capacitance, so 5 fF of metal3 to substrate is added per unit.
C_bottom_bp bp VSSA 5f
C_bottom_bn bn VSSA 5f
C_bottom_fop fop VSSA 5f
C_bottom_fon fon VSSA 5f
C_wire_stp stp VSSA 3f
C_wire_stn stn VSSA 3f
C_wire_fip fip VSSA 3f
C_wire_fin fin VSSA 3f"}

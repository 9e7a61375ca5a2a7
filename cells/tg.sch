v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gate} 0 -120 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 0 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 0 80 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 120 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 0 160 0 0 {name=p5 lab=VDDA}
C {devices/iopin.sym} 0 200 0 0 {name=p6 lab=VSSA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l1 lab=a}
C {devices/lab_pin.sym} 280 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 320 30 0 1 {name=l3 lab=b}
C {devices/lab_pin.sym} 320 0 0 1 {name=l4 lab=VSSA}
T {lvt: conducts at mid-rail at ss, -20 C, 1.7 V} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 300 160 0 0 {name=M2 L=0.35 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 320 130 0 1 {name=l5 lab=a}
C {devices/lab_pin.sym} 280 160 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 320 190 0 1 {name=l7 lab=b}
C {devices/lab_pin.sym} 320 160 0 1 {name=l8 lab=VDDA}
T {W twice the nfet: about 4 kOhm at ss, -20 C, 1.7 V} 360 150 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 0 300 0 0 {name=wires only_toplevel=false value="* estimated wire load
C_wire_a a VSSA 1f
C_wire_b b VSSA 1f"}

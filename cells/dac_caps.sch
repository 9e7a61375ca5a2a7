v {xschem version=3.4.4 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {First integrator capacitors: seven Cs units and seven Ci units a side} 0 -160 0 0 0.4 0.4 {}
T {Unit 150 fF: (8.51 + 0.15) um squared at 2 fF/um2, so Cs = Ci = 1.05 pF and a1 = 1} 0 -120 0 0 0.25 0.25 {}
T {Top plates (c0) face the OTA input, bottom plates (c1) the driven side} 0 -95 0 0 0.25 0.25 {}
C {devices/iopin.sym} 0 0 0 0 {name=p_stp lab=stp}
C {devices/iopin.sym} 0 40 0 0 {name=p_stn lab=stn}
C {devices/iopin.sym} 0 80 0 0 {name=p_bp0 lab=bp0}
C {devices/iopin.sym} 0 120 0 0 {name=p_bp1 lab=bp1}
C {devices/iopin.sym} 0 160 0 0 {name=p_bp2 lab=bp2}
C {devices/iopin.sym} 0 200 0 0 {name=p_bp3 lab=bp3}
C {devices/iopin.sym} 0 240 0 0 {name=p_bp4 lab=bp4}
C {devices/iopin.sym} 0 280 0 0 {name=p_bp5 lab=bp5}
C {devices/iopin.sym} 0 320 0 0 {name=p_bp6 lab=bp6}
C {devices/iopin.sym} 0 360 0 0 {name=p_bn0 lab=bn0}
C {devices/iopin.sym} 0 400 0 0 {name=p_bn1 lab=bn1}
C {devices/iopin.sym} 0 440 0 0 {name=p_bn2 lab=bn2}
C {devices/iopin.sym} 0 480 0 0 {name=p_bn3 lab=bn3}
C {devices/iopin.sym} 0 520 0 0 {name=p_bn4 lab=bn4}
C {devices/iopin.sym} 0 560 0 0 {name=p_bn5 lab=bn5}
C {devices/iopin.sym} 0 600 0 0 {name=p_bn6 lab=bn6}
C {devices/iopin.sym} 0 640 0 0 {name=p_fip lab=fip}
C {devices/iopin.sym} 0 680 0 0 {name=p_fin lab=fin}
C {devices/iopin.sym} 0 720 0 0 {name=p_fop lab=fop}
C {devices/iopin.sym} 0 760 0 0 {name=p_fon lab=fon}
C {devices/iopin.sym} 0 800 0 0 {name=p_VSSA lab=VSSA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 0 0 0 {name=CSp0 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -30 0 0 {name=lt_sp0 lab=stp}
C {devices/lab_pin.sym} 300 30 0 0 {name=lb_sp0 lab=bp0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 0 {name=CSp1 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 0 {name=lt_sp1 lab=stp}
C {devices/lab_pin.sym} 380 30 0 0 {name=lb_sp1 lab=bp1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 0 0 0 {name=CSp2 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 0 {name=lt_sp2 lab=stp}
C {devices/lab_pin.sym} 460 30 0 0 {name=lb_sp2 lab=bp2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 0 0 {name=CSp3 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=lt_sp3 lab=stp}
C {devices/lab_pin.sym} 540 30 0 0 {name=lb_sp3 lab=bp3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 0 0 0 {name=CSp4 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 -30 0 0 {name=lt_sp4 lab=stp}
C {devices/lab_pin.sym} 620 30 0 0 {name=lb_sp4 lab=bp4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 0 0 0 {name=CSp5 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -30 0 0 {name=lt_sp5 lab=stp}
C {devices/lab_pin.sym} 700 30 0 0 {name=lb_sp5 lab=bp5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 0 0 0 {name=CSp6 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 -30 0 0 {name=lt_sp6 lab=stp}
C {devices/lab_pin.sym} 780 30 0 0 {name=lb_sp6 lab=bp6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 0 0 0 {name=CSn0 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 -30 0 0 {name=lt_sn0 lab=stn}
C {devices/lab_pin.sym} 860 30 0 0 {name=lb_sn0 lab=bn0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=CSn1 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=lt_sn1 lab=stn}
C {devices/lab_pin.sym} 940 30 0 0 {name=lb_sn1 lab=bn1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 0 0 0 {name=CSn2 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -30 0 0 {name=lt_sn2 lab=stn}
C {devices/lab_pin.sym} 1020 30 0 0 {name=lb_sn2 lab=bn2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 0 0 0 {name=CSn3 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -30 0 0 {name=lt_sn3 lab=stn}
C {devices/lab_pin.sym} 1100 30 0 0 {name=lb_sn3 lab=bn3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 0 0 0 {name=CSn4 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 -30 0 0 {name=lt_sn4 lab=stn}
C {devices/lab_pin.sym} 1180 30 0 0 {name=lb_sn4 lab=bn4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 0 0 0 {name=CSn5 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 0 {name=lt_sn5 lab=stn}
C {devices/lab_pin.sym} 1260 30 0 0 {name=lb_sn5 lab=bn5}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 0 0 0 {name=CSn6 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 -30 0 0 {name=lt_sn6 lab=stn}
C {devices/lab_pin.sym} 1340 30 0 0 {name=lb_sn6 lab=bn6}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 200 0 0 {name=CIp0 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 170 0 0 {name=lt_ip0 lab=fip}
C {devices/lab_pin.sym} 300 230 0 0 {name=lb_ip0 lab=fop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 200 0 0 {name=CIp1 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 380 170 0 0 {name=lt_ip1 lab=fip}
C {devices/lab_pin.sym} 380 230 0 0 {name=lb_ip1 lab=fop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 460 200 0 0 {name=CIp2 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 460 170 0 0 {name=lt_ip2 lab=fip}
C {devices/lab_pin.sym} 460 230 0 0 {name=lb_ip2 lab=fop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 200 0 0 {name=CIp3 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 170 0 0 {name=lt_ip3 lab=fip}
C {devices/lab_pin.sym} 540 230 0 0 {name=lb_ip3 lab=fop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 200 0 0 {name=CIp4 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 170 0 0 {name=lt_ip4 lab=fip}
C {devices/lab_pin.sym} 620 230 0 0 {name=lb_ip4 lab=fop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 200 0 0 {name=CIp5 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 170 0 0 {name=lt_ip5 lab=fip}
C {devices/lab_pin.sym} 700 230 0 0 {name=lb_ip5 lab=fop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 200 0 0 {name=CIp6 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 170 0 0 {name=lt_ip6 lab=fip}
C {devices/lab_pin.sym} 780 230 0 0 {name=lb_ip6 lab=fop}
C {sky130_fd_pr/cap_mim_m3_1.sym} 860 200 0 0 {name=CIn0 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 860 170 0 0 {name=lt_in0 lab=fin}
C {devices/lab_pin.sym} 860 230 0 0 {name=lb_in0 lab=fon}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 200 0 0 {name=CIn1 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 170 0 0 {name=lt_in1 lab=fin}
C {devices/lab_pin.sym} 940 230 0 0 {name=lb_in1 lab=fon}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 200 0 0 {name=CIn2 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 0 {name=lt_in2 lab=fin}
C {devices/lab_pin.sym} 1020 230 0 0 {name=lb_in2 lab=fon}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 200 0 0 {name=CIn3 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 170 0 0 {name=lt_in3 lab=fin}
C {devices/lab_pin.sym} 1100 230 0 0 {name=lb_in3 lab=fon}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 200 0 0 {name=CIn4 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 170 0 0 {name=lt_in4 lab=fin}
C {devices/lab_pin.sym} 1180 230 0 0 {name=lb_in4 lab=fon}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1260 200 0 0 {name=CIn5 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 0 {name=lt_in5 lab=fin}
C {devices/lab_pin.sym} 1260 230 0 0 {name=lb_in5 lab=fon}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1340 200 0 0 {name=CIn6 model=cap_mim_m3_1 W=8.51 L=8.51 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1340 170 0 0 {name=lt_in6 lab=fin}
C {devices/lab_pin.sym} 1340 230 0 0 {name=lb_in6 lab=fon}
T {Ci matches Cs unit for unit, for the array} 300 260 0 0 0.2 0.2 {}

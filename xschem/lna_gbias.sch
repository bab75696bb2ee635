v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate bias of the LNA pair} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=VREP}
C {devices/iopin.sym} 120 -100 0 0 {name=p2 lab=GP}
C {devices/iopin.sym} 240 -100 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} 360 -100 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 60 40 0 0 {name=RBP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 60 10 0 0 {name=l1 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 60 70 0 0 {name=l2 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 40 40 0 0 {name=l3 sig_type=std_logic lab=VSS}
T {RBP R_B: 0.35 x 20 um res_high_po, about 21 kohm (18 kohm at
low res). The two add 0.017 to F at tt (budget 0.03); the
gates settle to 1 % 0.26 us after a 1 us ramp} 0 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 620 40 0 0 {name=RBN W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 620 10 0 0 {name=l4 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 620 70 0 0 {name=l5 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} 600 40 0 0 {name=l6 sig_type=std_logic lab=VSS}
T {RBN R_B: 0.35 x 20 um res_high_po, about 21 kohm (18 kohm at
low res). The two add 0.017 to F at tt (budget 0.03); the
gates settle to 1 % 0.26 us after a 1 us ramp} 560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 40 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 10 0 0 {name=l7 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 1180 70 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {CD VREP decoupling: 20 x 20 um MIM, about 0.8 pF; 30 x 30 um
(1.8 pF) cut the replica loop's phase margin to 63 deg} 1120 90 0 0 0.2 0.2 {}

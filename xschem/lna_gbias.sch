v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Gate bias of the LNA pair} 60 -160 0 0 0.4 0.4 {}
N 100 -60 200 -60 {lab=VREP}
N 200 -60 400 -60 {lab=VREP}
N 400 -60 600 -60 {lab=VREP}
N 200 -60 200 -30 {lab=VREP}
N 400 -60 400 -30 {lab=VREP}
N 600 -60 600 -30 {lab=VREP}
N 200 30 200 80 {lab=GP}
N 200 80 240 80 {lab=GP}
N 400 30 400 80 {lab=GN}
N 400 80 440 80 {lab=GN}
N 180 0 160 0 {lab=VSS}
N 160 0 160 140 {lab=VSS}
N 380 0 360 0 {lab=VSS}
N 360 0 360 140 {lab=VSS}
N 600 30 600 140 {lab=VSS}
N 100 140 160 140 {lab=VSS}
N 160 140 360 140 {lab=VSS}
N 360 140 600 140 {lab=VSS}
C {devices/iopin.sym} 100 -60 0 1 {name=p1 lab=VREP}
C {devices/iopin.sym} 240 80 0 0 {name=p2 lab=GP}
C {devices/iopin.sym} 440 80 0 0 {name=p3 lab=GN}
C {devices/iopin.sym} 100 140 0 1 {name=p4 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=RBP W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
T {RBP, RBN R_B: 0.35 x 20 um res_high_po, about 21 kohm (18 kohm at
low res). The two add 0.017 to F at tt (budget 0.03); the
gates settle to 1 % 0.26 us after a 1 us ramp} 60 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RBN W=0.35 L=20 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 0 0 0 {name=CD model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
T {CD VREP decoupling: 20 x 20 um MIM, about 0.8 pF; 30 x 30 um
(1.8 pF) cut the replica loop's phase margin to 63 deg} 640 -20 0 0 0.2 0.2 {}

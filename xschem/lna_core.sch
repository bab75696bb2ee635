v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Neutralized input pair and replica} 0 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=GP}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=GN}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=DP}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=SP}
C {devices/iopin.sym} 0 -250 0 0 {name=p6 lab=SN}
C {devices/iopin.sym} 0 -220 0 0 {name=p7 lab=VREP}
C {devices/iopin.sym} 0 -190 0 0 {name=p8 lab=DREP}
C {devices/iopin.sym} 0 -160 0 0 {name=p9 lab=VSS}
T {pair: 104 fingers of 3 um (four groups of 26, each ending on sources) give Cgs near 0.3 pF and gm near 32 mS at 2.2 mA} 160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1 W=312 L=0.15 nf=104 mult=1 ad=45.24 as=46.11 pd=342.16 ps=348.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=DP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=GP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=SP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M2 W=312 L=0.15 nf=104 mult=1 ad=45.24 as=46.11 pd=342.16 ps=348.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l5 lab=DN}
C {devices/lab_pin.sym} 480 0 0 0 {name=l6 lab=GN}
C {devices/lab_pin.sym} 520 30 0 0 {name=l7 lab=SN}
C {devices/lab_pin.sym} 520 0 0 0 {name=l8 lab=VSS}
T {C_N: 6.35 x 6.35 um MIM, 85 fF, centred on the extracted Cgd and gate-drain wiring over the corners and the MIM corners} 160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=C1 model=cap_mim_m3_1 W=6.35 L=6.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 220 0 0 {name=l9 lab=GN}
C {devices/lab_pin.sym} 200 280 0 0 {name=l10 lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 250 0 0 {name=C2 model=cap_mim_m3_1 W=6.35 L=6.35 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 220 0 0 {name=l11 lab=GP}
C {devices/lab_pin.sym} 500 280 0 0 {name=l12 lab=DN}
T {replica: same L and finger, 16 fingers, carries I_pair / 6.5; the area keeps its share of the current's mismatch spread near 2 %} 660 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=MR W=48 L=0.15 nf=16 mult=1 ad=6.96 as=7.83 pd=52.64 ps=59.22 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l13 lab=DREP}
C {devices/lab_pin.sym} 780 0 0 0 {name=l14 lab=VREP}
C {devices/lab_pin.sym} 820 30 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 820 0 0 0 {name=l16 lab=VSS}
T {C_ex: 10 x 10 um MIM, 0.2 pF gate-source, brings the gate to 0.5 pF so Lg stays small} 160 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 450 0 0 {name=C3 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 420 0 0 {name=l17 lab=GP}
C {devices/lab_pin.sym} 200 480 0 0 {name=l18 lab=SP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 450 0 0 {name=C4 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 420 0 0 {name=l19 lab=GN}
C {devices/lab_pin.sym} 500 480 0 0 {name=l20 lab=SN}
T {dummies: two fingers at each row end of the drawing, all on VSS; listed so that KLayout's LVS, which keeps shorted dummies, matches} 660 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MD W=24 L=0.15 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 780 450 0 0 {name=l22 lab=VSS}
C {devices/lab_pin.sym} 820 480 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 820 450 0 0 {name=l24 lab=VSS}

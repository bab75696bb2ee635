v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_buf: output source follower, one a side} -300 -360 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 240 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} 460 0 0 1 {name=p4 lab=OUT}
C {devices/iopin.sym} -200 100 0 0 {name=p5 lab=NBIAS}
N -200 -260 220 -260 {lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M1 W=96 L=0.15 nf=48 mult=1 ad=14.5 as=13.92 pd=114.5 ps=109.92 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 220 -260 220 -130 {lab=VDD}
N -200 -100 180 -100 {lab=IN}
N 220 -100 260 -100 {lab=VSS}
C {devices/lab_pin.sym} 260 -100 0 1 {name=l1 lab=VSS}
N 220 -70 220 0 {lab=OUT}
N 220 0 220 70 {lab=OUT}
N 220 0 460 0 {lab=OUT}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 W=94 L=0.5 nf=47 mult=1 ad=13.92 as=13.92 pd=109.92 ps=109.92 nrd=0.0031 nrs=0.0031 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -200 100 180 100 {lab=NBIAS}
N 220 100 260 100 {lab=VSS}
C {devices/lab_pin.sym} 260 100 0 1 {name=l2 lab=VSS}
N 220 130 220 240 {lab=VSS}
N -200 240 220 240 {lab=VSS}
T {M1 follower: lvt, W 96 um (48 x 2 um), L 0.15: gm 16 mS at 0.96 mA, input 62 fF (tt).
lvt lifts the output 0.1 V, which the sink needs at ss, 1.62 V, -40 C.
Drain on the 25 outer strips, the output on the 24 inner ones} 300 -220 0 0 0.2 0.2 {}
T {M2 sink: 23.5 x the NBIAS diode of lna_bias (nf 2, 2 um fingers, L 0.5): 0.98 mA,
0.90 mA at ss, 85 C and 0.76 mA at ss, -40 C. Its current sets the follower's IIP3 into 150 fF.
V_DS,sat 0.12-0.18 V; the output sits 0.4 V or more above it} 300 60 0 0 0.2 0.2 {}

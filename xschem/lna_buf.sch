v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_buf: output source follower, one a side} -300 -260 0 0 0.4 0.4 {}
T {ports} -300 -200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -280 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -280 -130 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -280 -100 0 0 {name=p3 lab=IN}
C {devices/iopin.sym} -280 -70 0 0 {name=p4 lab=OUT}
C {devices/iopin.sym} -280 -40 0 0 {name=p5 lab=NBIAS}
T {follower} 140 -220 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -100 0 0 {name=M1 W=96 L=0.15 nf=48 mult=1 ad=14.5 as=13.92 pd=114.5 ps=109.92 nrd=0.003 nrs=0.003 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l2 lab=IN}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l3 lab=OUT}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l4 lab=VSS}
T {lvt, W 96 um (48 x 2 um), L 0.15: gm 17 mS at 1.07 mA, input 62 fF (tt).
lvt lifts the output 0.1 V, which the sink needs at ss, 1.62 V, -40 C.
Drain on the 25 outer strips, the output on the 24 inner ones} 260 -160 0 0 0.2 0.2 {}
T {current sink} 140 20 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2 W=94 L=0.5 nf=47 mult=1 ad=13.92 as=13.92 pd=109.92 ps=109.92 nrd=0.0028 nrs=0.0028 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 70 0 1 {name=l5 lab=OUT}
C {devices/lab_pin.sym} 180 100 0 0 {name=l6 lab=NBIAS}
C {devices/lab_pin.sym} 220 130 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 220 100 0 1 {name=l8 lab=VSS}
T {23.5 x the NBIAS diode of lna_bias (nf 2, 2 um fingers, L 0.5): 0.97 mA,
about 0.69 mA at ss, -40 C. Its current sets the follower's IIP3 into 150 fF.
V_DS,sat 0.12-0.18 V; the output sits 0.4 V or more above it} 260 60 0 0 0.2 0.2 {}

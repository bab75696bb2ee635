v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_step_in: input part of the gain step, a switched shunt across the input pins, on with STEP high} -300 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 260 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=INP}
C {devices/iopin.sym} -200 60 0 0 {name=p3 lab=INN}
C {devices/iopin.sym} 300 -50 0 0 {name=p4 lab=STEP}
N -200 260 -140 260 {lab=VSS}
C {devices/lab_pin.sym} -140 260 0 1 {name=l1 lab=VSS}
N -200 -260 200 -260 {lab=INP}
N 200 -260 200 -230 {lab=INP}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R1 W=5.73 L=1.06 model=res_high_po spiceprefix=X mult=2}
N 180 -200 140 -200 {lab=VSS}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l2 lab=VSS}
N 200 -170 200 -130 {lab=XA}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l3 lab=XA}
C {sky130_fd_pr/nfet_01v8.sym} 180 -100 0 0 {name=M1 W=40 L=0.15 nf=9 mult=1 ad=6.44 as=6.44 pd=47.3 ps=47.3 nrd=0.00725 nrs=0.00725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 200 -100 240 -100 {lab=VSS}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l4 lab=VSS}
N 160 -100 100 -100 {lab=STEP}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l5 lab=STEP}
N 200 -70 200 -30 {lab=XB}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l6 lab=XB}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=5.73 L=1.06 model=res_high_po spiceprefix=X mult=2}
N 180 0 140 0 {lab=VSS}
C {devices/lab_pin.sym} 140 0 0 0 {name=l7 lab=VSS}
N 200 30 200 60 {lab=INN}
N -200 60 200 60 {lab=INN}
N 300 -50 340 -50 {lab=STEP}
C {devices/lab_pin.sym} 340 -50 0 1 {name=l8 lab=STEP}
T {R1, R2: R/2, 66 ohm a side (two 132 ohm legs, res_high_po). With M1's R_on/2 (about 10 ohm)
they make about 76 ohm a side across the 50 ohm source: 1.9 to 3.0 dB of the step ahead of the pair
at the four corners, and the low-gain S11 at -10.5 dB worst (ss_cold); 54 ohm a side read -9.8 dB.
They carry seven eighths of the shunt's drop. Bodies on VSS, where the pins sit} -200 320 0 0 0.2 0.2 {}
T {M1 switch: nfet, W 40 um (9 x 4.44 um), L 0.15, gate on STEP. The input pins sit at VSS (the source
ties them there), so its channel is at 0 V and V_GS is the whole VDD: R_on about 19 ohm at tt and
ss_cold. After the blocking capacitors, at the gates' 0.72 V, a 20 um nfet with its body on VSS read
110 ohm at tt and 720 ohm at ss_cold. 40 rather than 20 um: its own |v| v term is nine times the drain
pfet's at tt, so it gets a small share of the drop. Off, about 40 fF a side behind R/2 on the 50 ohm pins.
Odd nf: equal junctions on both sides} -200 420 0 0 0.2 0.2 {}

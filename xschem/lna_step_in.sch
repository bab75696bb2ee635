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
N 160 -100 100 -100 {lab=G}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l5 lab=G}
N 200 -70 200 -30 {lab=XB}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l6 lab=XB}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=5.73 L=1.06 model=res_high_po spiceprefix=X mult=2}
N 180 0 140 0 {lab=VSS}
C {devices/lab_pin.sym} 140 0 0 0 {name=l7 lab=VSS}
N 200 30 200 60 {lab=INN}
N -200 60 200 60 {lab=INN}
N 300 -50 500 -50 {lab=STEP}
N 500 -50 500 -30 {lab=STEP}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RGT W=0.35 L=11 model=res_high_po spiceprefix=X mult=1}
N 480 0 440 0 {lab=VSS}
C {devices/lab_pin.sym} 440 0 0 0 {name=l9 lab=VSS}
N 500 30 500 70 {lab=G}
C {devices/lab_pin.sym} 540 50 0 1 {name=l10 lab=G}
N 500 50 540 50 {lab=G}
C {sky130_fd_pr/res_high_po.sym} 500 100 0 0 {name=RGB W=0.35 L=99 model=res_high_po spiceprefix=X mult=1}
N 480 100 440 100 {lab=VSS}
C {devices/lab_pin.sym} 440 100 0 0 {name=l11 lab=VSS}
N 500 130 500 160 {lab=VSS}
C {devices/lab_pin.sym} 500 160 0 1 {name=l12 lab=VSS}
T {R1, R2: R/2, 66 ohm a side (two 132 ohm legs, res_high_po). With M1's R_on/2 (about 10 ohm)
they make about 76 ohm a side across the 50 ohm source: 1.9 to 3.0 dB of the step ahead of the pair
at the four corners, and the low-gain S11 at -10.5 dB worst (ss_cold); 54 ohm a side read -9.8 dB.
They carry seven eighths of the shunt's drop. Bodies on VSS, where the pins sit} -200 320 0 0 0.2 0.2 {}
T {M1 switch: nfet, W 40 um (9 x 4.44 um), L 0.15, gate on G, nine tenths of STEP. The input pins sit
at VSS (the source ties them there), so its channel is at 0 V: with its gate on STEP its V_GS was the
whole VDD, 1.98 V at ff_cold, over the 1.95 V rating. R_on about 20 ohm at tt. After the blocking capacitors, at the gates' 0.72 V, a 20 um nfet with its body on VSS read
110 ohm at tt and 720 ohm at ss_cold. 40 rather than 20 um: its own |v| v term is nine times the drain
pfet's at tt, so it gets a small share of the drop. Off, about 40 fF a side behind R/2 on the 50 ohm pins.
Odd nf: equal junctions on both sides} -200 420 0 0 0.2 0.2 {}
T {RGT, RGB: 10 and 90 kohm (res_high_po 0.35 um wide, 11 and 99 um), G at 0.9 x STEP, so M1's V_GS is
at most 1.78 V plus the pins' swing at 1.98 V; 20 uA from STEP in the low-gain mode, none in high gain.
About 10 kohm into M1's gate (about 60 fF): under 1 ns} 600 -80 0 0 0.2 0.2 {}

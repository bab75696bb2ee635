v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_step: gain step, a switched shunt across the drains, on with STEP high} -300 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -260 0 0 {name=p3 lab=DP}
C {devices/iopin.sym} -200 60 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} 300 -50 0 0 {name=p5 lab=STEP}
N -200 -360 -140 -360 {lab=VDD}
C {devices/lab_pin.sym} -140 -360 0 1 {name=l1 lab=VDD}
N -200 260 -140 260 {lab=VSS}
C {devices/lab_pin.sym} -140 260 0 1 {name=l2 lab=VSS}
N -200 -260 200 -260 {lab=DP}
N 200 -260 200 -230 {lab=DP}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R1 W=5.73 L=1.27 model=res_high_po spiceprefix=X mult=3}
N 180 -200 140 -200 {lab=VDD}
C {devices/lab_pin.sym} 140 -200 0 0 {name=l3 lab=VDD}
N 200 -170 200 -130 {lab=SA}
C {devices/lab_pin.sym} 200 -150 0 1 {name=l4 lab=SA}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=M1 W=84 L=0.15 nf=17 mult=1 ad=12.9 as=12.9 pd=94.1 ps=94.1 nrd=0.0035 nrs=0.0035 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 200 -100 240 -100 {lab=VDD}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l5 lab=VDD}
N 160 -100 100 -100 {lab=STEPB}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l6 lab=STEPB}
N 200 -70 200 -30 {lab=SB}
C {devices/lab_pin.sym} 200 -50 0 1 {name=l7 lab=SB}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R2 W=5.73 L=1.27 model=res_high_po spiceprefix=X mult=3}
N 180 0 140 0 {lab=VDD}
C {devices/lab_pin.sym} 140 0 0 0 {name=l8 lab=VDD}
N 200 30 200 60 {lab=DN}
N -200 60 200 60 {lab=DN}
C {sky130_fd_pr/pfet_01v8.sym} 480 -100 0 0 {name=M2 W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.0363 nrs=0.0363 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=4 L=0.15 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -160 500 -130 {lab=VDD}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l9 lab=VDD}
N 500 -100 540 -100 {lab=VDD}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l10 lab=VDD}
N 500 -70 500 -30 {lab=STEPB}
N 500 -50 640 -50 {lab=STEPB}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l11 lab=STEPB}
N 640 -50 640 -20 {lab=STEPB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 10 0 0 {name=CSB model=cap_mim_m3_1 W=20 L=20 MF=1 spiceprefix=X}
N 640 40 640 60 {lab=VSS}
C {devices/lab_pin.sym} 640 60 0 1 {name=l14 lab=VSS}
N 500 0 540 0 {lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
N 500 30 500 60 {lab=VSS}
C {devices/lab_pin.sym} 500 60 0 1 {name=l13 lab=VSS}
N 460 -100 420 -100 {lab=STEP}
N 460 0 420 0 {lab=STEP}
N 420 -100 420 0 {lab=STEP}
N 300 -50 420 -50 {lab=STEP}
T {R1, R2: R_S/2, 48 ohm a side (three 144 ohm legs, res_high_po as R_D). In series with M1 they
take about 60 % of the drain swing off the switch, whose own distortion at V_DS near 0 sets the
low-gain IIP3, and they follow R_D's resistor corner. 48 rather than 33.7 ohm: lna_step_in takes
part of the step ahead of the pair; 66 ohm gave the larger IIP3 but a step at the pins under 10.5 dB.
Bodies on VDD, as in lna_load} -200 320 0 0 0.2 0.2 {}
T {M1 switch: pfet, W 84 um (17 x 4.94 um), L 0.15, on with its gate at VSS (STEP high); R_on 68 ohm
at tt (V_SG 1.4 V), so R_S/2 + R_on/2 is 82 ohm a side to the differential virtual ground: 10.6 to
11.3 dB at the pins, about 12 dB from the source with lna_step_in. Its R_on falls at the fast corner
and high supply as R_D does. Width from R_on x C_off: off, its terminals (31 fF each at tt) sit behind
R_S/2 on each tank; 155 um with 45 ohm cost 0.4 dB of high-gain gain, 134 um with 73 ohm 0.36 dB.
Odd nf: equal junctions on both sides. Body on VDD} -200 420 0 0 0.2 0.2 {}
T {M2, M3: inverter from VDD, STEP to STEPB, about 0.5 and 1 kohm into M1's gate (about 0.15 pF) and CSB,
so M1 switches within a few ns. CSB, 20 x 20 um MIM (about 0.8 pF): holds STEPB against the drains'
common-mode swing, which M1's gate capacitance couples onto it under a blocker; with M3 at 1 um and no
CSB, STEPB fell below VSS and M2 held 2.1 V at -5 dBm in the low-gain mode} 700 -80 0 0 0.2 0.2 {}

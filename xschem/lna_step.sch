v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lna_step: gain step, a pfet across the drains, on with STEP high} -300 -460 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -360 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 260 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -200 -160 0 0 {name=p3 lab=DP}
C {devices/iopin.sym} -200 -40 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} 300 -50 0 0 {name=p5 lab=STEP}
N -200 -360 -140 -360 {lab=VDD}
C {devices/lab_pin.sym} -140 -360 0 1 {name=l1 lab=VDD}
N -200 260 -140 260 {lab=VSS}
C {devices/lab_pin.sym} -140 260 0 1 {name=l2 lab=VSS}
N -200 -160 200 -160 {lab=DP}
N 200 -160 200 -130 {lab=DP}
C {sky130_fd_pr/pfet_01v8.sym} 180 -100 0 0 {name=M1 W=42 L=0.15 nf=9 mult=1 ad=6.77 as=6.77 pd=49.57 ps=49.57 nrd=0.0069 nrs=0.0069 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 200 -100 240 -100 {lab=VDD}
C {devices/lab_pin.sym} 240 -100 0 1 {name=l5 lab=VDD}
N 160 -100 100 -100 {lab=STEPB}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l6 lab=STEPB}
N 200 -70 200 -40 {lab=DN}
N -200 -40 200 -40 {lab=DN}
C {sky130_fd_pr/pfet_01v8.sym} 480 -100 0 0 {name=M2 W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 500 -160 500 -130 {lab=VDD}
C {devices/lab_pin.sym} 500 -160 0 1 {name=l9 lab=VDD}
N 500 -100 540 -100 {lab=VDD}
C {devices/lab_pin.sym} 540 -100 0 1 {name=l10 lab=VDD}
N 500 -70 500 -30 {lab=STEPB}
N 500 -50 560 -50 {lab=STEPB}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l11 lab=STEPB}
N 500 0 540 0 {lab=VSS}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 lab=VSS}
N 500 30 500 60 {lab=VSS}
C {devices/lab_pin.sym} 500 60 0 1 {name=l13 lab=VSS}
N 460 -100 420 -100 {lab=STEP}
N 460 0 420 0 {lab=STEP}
N 420 -100 420 0 {lab=STEP}
N 300 -50 420 -50 {lab=STEP}
T {M1 switch: pfet, W 42 um (9 x 4.67 um), L 0.15. On (gate at VSS) its R_on,
about 134 ohm (67 ohm a side to the virtual ground), gives the 12 dB step.
Its R_on falls at fast corners as R_D does, so the step tracks R_D.
Off, only its junctions (about 25 fF a terminal) load the drains:
no series resistor, which would add loss and noise with them.
At the differential virtual ground: no differential swing, no common-mode load.
Body on VDD, the highest level the drains reach} -200 100 0 0 0.2 0.2 {}
T {M2, M3: inverter from VDD, STEP to STEPB, sized to
switch M1's gate (about 0.1 pF) in a few ns} 600 -80 0 0 0.2 0.2 {}

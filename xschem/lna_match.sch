v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input blocking capacitors} 40 -200 0 0 0.5 0.5 {}
N 120 -80 200 -80 {lab=INP}
N 200 -80 200 -30 {lab=INP}
N 200 30 200 80 {lab=OUTP}
N 200 80 280 80 {lab=OUTP}
N 320 -80 400 -80 {lab=INN}
N 400 -80 400 -30 {lab=INN}
N 400 30 400 80 {lab=OUTN}
N 400 80 480 80 {lab=OUTN}
C {devices/iopin.sym} 120 -80 0 1 {name=p1 lab=INP}
C {devices/iopin.sym} 320 -80 0 1 {name=p2 lab=INN}
C {devices/iopin.sym} 280 80 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 480 80 0 0 {name=p4 lab=OUTN}
T {two 30 x 30 um MIM, 3.6 pF: 18 ohm at 2.44 GHz, taken up by Lg} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Input blocking capacitors} 0 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=INP}
C {devices/iopin.sym} 0 -170 0 0 {name=p2 lab=INN}
C {devices/iopin.sym} 0 -140 0 0 {name=p3 lab=OUTP}
C {devices/iopin.sym} 0 -110 0 0 {name=p4 lab=OUTN}
T {two 30 x 30 um MIM, 3.6 pF: 18 ohm at 2.44 GHz, taken up by Lg} 160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 0 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=INP}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l3 lab=INN}
C {devices/lab_pin.sym} 400 30 0 0 {name=l4 lab=OUTN}

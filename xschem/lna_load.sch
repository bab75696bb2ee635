v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drain shunts and common-mode feed} 0 -400 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -260 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 40 0 0 {name=p2 lab=VCM}
C {devices/iopin.sym} 400 260 0 1 {name=p3 lab=DP}
C {devices/iopin.sym} 800 260 0 1 {name=p4 lab=DN}
N 0 -260 200 -260 {lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 200 -140 0 0 {name=R1 W=5.73 L=5.07 model=res_high_po spiceprefix=X mult=4}
N 200 -260 200 -170 {lab=VDD}
N 180 -140 140 -140 {lab=VDD}
N 140 -140 140 -260 {lab=VDD}
N 200 -110 200 40 {lab=VCM}
N 0 40 200 40 {lab=VCM}
N 200 40 400 40 {lab=VCM}
N 400 40 800 40 {lab=VCM}
C {sky130_fd_pr/res_high_po.sym} 400 140 0 0 {name=R2 W=5.73 L=2.9 model=res_high_po spiceprefix=X mult=1}
N 400 40 400 110 {lab=VCM}
N 400 170 400 260 {lab=DP}
N 380 140 340 140 {lab=VDD}
C {devices/lab_pin.sym} 340 140 0 0 {name=l1 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 800 140 0 0 {name=R3 W=5.73 L=2.9 model=res_high_po spiceprefix=X mult=1}
N 800 40 800 110 {lab=VCM}
N 800 170 800 260 {lab=DN}
N 780 140 740 140 {lab=VDD}
C {devices/lab_pin.sym} 740 140 0 0 {name=l2 lab=VDD}
T {resistor bodies on VDD: the resistors sit over an n-well tied to VDD, since the cell has no VSS} 0 -340 0 0 0.2 0.2 {}
T {R1, R_CM: four 360 ohm legs, 90 ohm; damps the common
mode and drops 0.4 V} 240 -200 0 0 0.2 0.2 {}
T {R_D, R2 and R3: 237 ohm sets the gain with gm and keeps
the tank Q low; above the first 200 ohm it takes the
follower's and its own noise down enough for 4.0 dB NF
at ss_hot, extracted} 840 180 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Drain shunts and common-mode feed} 0 -300 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -170 0 0 {name=p2 lab=VCM}
C {devices/iopin.sym} 0 -140 0 0 {name=p3 lab=DP}
C {devices/iopin.sym} 0 -110 0 0 {name=p4 lab=DN}
T {resistor bodies on VDD: the resistors sit over an n-well tied to VDD, since the cell has no VSS} 160 -120 0 0 0.2 0.2 {}
T {R_CM: four 360 ohm legs, 90 ohm; damps the common mode and drops 0.4 V} 160 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 0 0 0 {name=R1 W=5.73 L=5.07 model=res_high_po spiceprefix=X mult=4}
C {devices/lab_pin.sym} 200 -30 0 0 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 0 {name=l2 lab=VCM}
C {devices/lab_pin.sym} 180 0 0 0 {name=l3 lab=VDD}
T {R_D: 237 ohm sets the gain with gm and keeps the tank Q low; above the first 200 ohm it takes the follower's and its own noise down enough for 4.0 dB NF at ss_hot, extracted} 360 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=5.73 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l4 lab=VCM}
C {devices/lab_pin.sym} 400 30 0 0 {name=l5 lab=DP}
C {devices/lab_pin.sym} 380 0 0 0 {name=l6 lab=VDD}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=R3 W=5.73 L=2.9 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -30 0 0 {name=l7 lab=VCM}
C {devices/lab_pin.sym} 600 30 0 0 {name=l8 lab=DN}
C {devices/lab_pin.sym} 580 0 0 0 {name=l9 lab=VDD}

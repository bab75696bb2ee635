v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Neutralized input pair and replica} 0 -520 0 0 0.5 0.5 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=GP}
C {devices/iopin.sym} 0 -370 0 0 {name=p2 lab=GN}
C {devices/iopin.sym} 0 -340 0 0 {name=p3 lab=DP}
C {devices/iopin.sym} 0 -310 0 0 {name=p4 lab=DN}
C {devices/iopin.sym} 0 -280 0 0 {name=p5 lab=SP}
C {devices/iopin.sym} 0 -250 0 0 {name=p6 lab=SN}
C {devices/iopin.sym} 0 -220 0 0 {name=p7 lab=VREP}
C {devices/iopin.sym} 0 -190 0 0 {name=p8 lab=DREP}
C {devices/iopin.sym} 0 -160 0 0 {name=p9 lab=VSS}
T {pair: 104 fingers of 3 um a side (gate near 0.3 pF, gm near 32 mS at 2.2 mA), drawn as four groups of 26, each one instance: sa = sb = 0.79 um (one dummy finger at each end), sd = 0.33 um. BSIM4 averages the stress over an instance's fingers as one diffusion, so one nf = 104 instance would not be the drawing.} 160 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M1A W=78 L=0.15 nf=26 mult=1 ad=11.31 as=12.18 pd=85.54 ps=92.12 nrd=0 nrs=0 sa=0.79 sb=0.79 sd=0.33 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l1 lab=DP}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=GP}
C {devices/lab_pin.sym} 220 30 0 0 {name=l3 lab=SP}
C {devices/lab_pin.sym} 220 0 0 0 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 350 0 0 0 {name=M1B W=78 L=0.15 nf=26 mult=1 ad=11.31 as=12.18 pd=85.54 ps=92.12 nrd=0 nrs=0 sa=0.79 sb=0.79 sd=0.33 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 370 -30 0 0 {name=l5 lab=DP}
C {devices/lab_pin.sym} 330 0 0 0 {name=l6 lab=GP}
C {devices/lab_pin.sym} 370 30 0 0 {name=l7 lab=SP}
C {devices/lab_pin.sym} 370 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=M1C W=78 L=0.15 nf=26 mult=1 ad=11.31 as=12.18 pd=85.54 ps=92.12 nrd=0 nrs=0 sa=0.79 sb=0.79 sd=0.33 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l9 lab=DP}
C {devices/lab_pin.sym} 480 0 0 0 {name=l10 lab=GP}
C {devices/lab_pin.sym} 520 30 0 0 {name=l11 lab=SP}
C {devices/lab_pin.sym} 520 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 650 0 0 0 {name=M1D W=78 L=0.15 nf=26 mult=1 ad=11.31 as=12.18 pd=85.54 ps=92.12 nrd=0 nrs=0 sa=0.79 sb=0.79 sd=0.33 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l13 lab=DP}
C {devices/lab_pin.sym} 630 0 0 0 {name=l14 lab=GP}
C {devices/lab_pin.sym} 670 30 0 0 {name=l15 lab=SP}
C {devices/lab_pin.sym} 670 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M2A W=78 L=0.15 nf=26 mult=1 ad=11.31 as=12.18 pd=85.54 ps=92.12 nrd=0 nrs=0 sa=0.79 sb=0.79 sd=0.33 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l17 lab=DN}
C {devices/lab_pin.sym} 780 0 0 0 {name=l18 lab=GN}
C {devices/lab_pin.sym} 820 30 0 0 {name=l19 lab=SN}
C {devices/lab_pin.sym} 820 0 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 0 0 0 {name=M2B W=78 L=0.15 nf=26 mult=1 ad=11.31 as=12.18 pd=85.54 ps=92.12 nrd=0 nrs=0 sa=0.79 sb=0.79 sd=0.33 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -30 0 0 {name=l21 lab=DN}
C {devices/lab_pin.sym} 930 0 0 0 {name=l22 lab=GN}
C {devices/lab_pin.sym} 970 30 0 0 {name=l23 lab=SN}
C {devices/lab_pin.sym} 970 0 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M2C W=78 L=0.15 nf=26 mult=1 ad=11.31 as=12.18 pd=85.54 ps=92.12 nrd=0 nrs=0 sa=0.79 sb=0.79 sd=0.33 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 -30 0 0 {name=l25 lab=DN}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l26 lab=GN}
C {devices/lab_pin.sym} 1120 30 0 0 {name=l27 lab=SN}
C {devices/lab_pin.sym} 1120 0 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1250 0 0 0 {name=M2D W=78 L=0.15 nf=26 mult=1 ad=11.31 as=12.18 pd=85.54 ps=92.12 nrd=0 nrs=0 sa=0.79 sb=0.79 sd=0.33 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1270 -30 0 0 {name=l29 lab=DN}
C {devices/lab_pin.sym} 1230 0 0 0 {name=l30 lab=GN}
C {devices/lab_pin.sym} 1270 30 0 0 {name=l31 lab=SN}
C {devices/lab_pin.sym} 1270 0 0 0 {name=l32 lab=VSS}
T {C_N: two halves a side, 4.41 x 4.41 um MIM each, 84 fF a side, drawn in a common-centroid quad; centred on the extracted Cgd and gate-drain wiring over the corners and the MIM corners} 160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 250 0 0 {name=C1A model=cap_mim_m3_1 W=4.41 L=4.41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 220 0 0 {name=l33 lab=GN}
C {devices/lab_pin.sym} 200 280 0 0 {name=l34 lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 250 0 0 {name=C1B model=cap_mim_m3_1 W=4.41 L=4.41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 220 0 0 {name=l35 lab=GN}
C {devices/lab_pin.sym} 350 280 0 0 {name=l36 lab=DP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 250 0 0 {name=C2A model=cap_mim_m3_1 W=4.41 L=4.41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 220 0 0 {name=l37 lab=GP}
C {devices/lab_pin.sym} 500 280 0 0 {name=l38 lab=DN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 650 250 0 0 {name=C2B model=cap_mim_m3_1 W=4.41 L=4.41 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 650 220 0 0 {name=l39 lab=GP}
C {devices/lab_pin.sym} 650 280 0 0 {name=l40 lab=DN}
T {replica: same L and finger, 16 fingers in two halves of 8 (I_pair / 6.5), each one instance: sa = sb = 2.71 um (five dummy fingers at each end), so that its average stress equals a pair group's} 1460 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MRA W=24 L=0.15 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0 nrs=0 sa=2.71 sb=2.71 sd=0.33 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 0 {name=l41 lab=DREP}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l42 lab=VREP}
C {devices/lab_pin.sym} 1520 30 0 0 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=MRB W=24 L=0.15 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0 nrs=0 sa=2.71 sb=2.71 sd=0.33 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1670 -30 0 0 {name=l45 lab=DREP}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l46 lab=VREP}
C {devices/lab_pin.sym} 1670 30 0 0 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1670 0 0 0 {name=l48 lab=VSS}
T {C_ex: 8 x 8 um MIM, 0.13 pF gate-source, so Lg stays near 8 nH. A smaller gate raises the stage gain and lowers NF; a smaller C_ex would raise the gain that the IIP3 of the followers pays for} 160 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 450 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 200 420 0 0 {name=l49 lab=GP}
C {devices/lab_pin.sym} 200 480 0 0 {name=l50 lab=SP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 350 450 0 0 {name=C4 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 350 420 0 0 {name=l51 lab=GN}
C {devices/lab_pin.sym} 350 480 0 0 {name=l52 lab=SN}
T {dummies: the end fingers of every group, off; the pair's on its source net, the replica's on VSS. Listed so that KLayout's LVS, which keeps them, matches} 660 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 450 0 0 {name=MDP W=24 L=0.15 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l53 lab=SP}
C {devices/lab_pin.sym} 780 450 0 0 {name=l54 lab=SP}
C {devices/lab_pin.sym} 820 480 0 0 {name=l55 lab=SP}
C {devices/lab_pin.sym} 820 450 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 450 0 0 {name=MDN W=24 L=0.15 nf=8 mult=1 ad=3.48 as=4.35 pd=26.32 ps=32.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 420 0 0 {name=l57 lab=SN}
C {devices/lab_pin.sym} 930 450 0 0 {name=l58 lab=SN}
C {devices/lab_pin.sym} 970 480 0 0 {name=l59 lab=SN}
C {devices/lab_pin.sym} 970 450 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MD W=60 L=0.15 nf=20 mult=1 ad=8.7 as=9.57 pd=65.8 ps=72.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1120 420 0 0 {name=l61 lab=VSS}
C {devices/lab_pin.sym} 1080 450 0 0 {name=l62 lab=VSS}
C {devices/lab_pin.sym} 1120 480 0 0 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1120 450 0 0 {name=l64 lab=VSS}

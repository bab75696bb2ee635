v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference of the LNA} 0 -160 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 120 -100 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} 240 -100 0 0 {name=p3 lab=DREP}
C {devices/iopin.sym} 360 -100 0 0 {name=p4 lab=VREP}
C {devices/iopin.sym} 480 -100 0 0 {name=p5 lab=NBIAS}
C {sky130_fd_pr/nfet_01v8.sym} 60 40 0 0 {name=MN1 W=18 L=1 nf=3 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 10 0 0 {name=l1 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 40 40 0 0 {name=l2 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 80 70 0 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 40 0 0 {name=l4 sig_type=std_logic lab=VSS}
T {MN1 core unit: 3 x 6 um, L 1 at I_ref 20 uA. Long, not
the pair's 0.15: at 0.15 I_ref rose 34 % from 1.62 to 1.98
V. Area four times that of L 0.5 halves its share of the
supply current's mismatch spread} 0 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 620 40 0 0 {name=MN2 W=72 L=1 nf=12 mult=1 ad=10.44 as=12.18 pd=75.48 ps=88.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 10 0 0 {name=l5 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 600 40 0 0 {name=l6 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 640 70 0 0 {name=l7 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 640 40 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {MN2: K = 4, four times MN1's fingers (12 x 6 um), same L} 560 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1180 40 0 0 {name=RREF W=2 L=16.2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1180 10 0 0 {name=l9 sig_type=std_logic lab=NS}
C {devices/lab_pin.sym} 1180 70 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1160 40 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {RREF: gm(MN1) = 1/R, about 3.0 kohm of res_high_po (2 x
16.2 um, four times the area of 1 x 8.1 for matching)} 1120 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 40 0 0 {name=MP3 W=160 L=2 nf=10 mult=1 ad=23.2 as=27.84 pd=162.9 ps=195.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 70 0 0 {name=l12 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1720 40 0 0 {name=l13 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1760 10 0 0 {name=l14 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1760 40 0 0 {name=l15 sig_type=std_logic lab=VDD}
T {MP3 mirror diode: 10 x 16 um, L 2, 2 uA a finger, near weak
inversion. pfet_01v8, not lvt: with lvt, MP5 gave 19 % too
little at ss_cold} 1680 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 60 340 0 0 {name=MP4 W=160 L=2 nf=10 mult=1 ad=23.2 as=27.84 pd=162.9 ps=195.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 370 0 0 {name=l16 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 40 340 0 0 {name=l17 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 80 310 0 0 {name=l18 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 80 340 0 0 {name=l19 sig_type=std_logic lab=VDD}
T {MP4: feeds MN1, 1:1 with MP3} 0 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 620 340 0 0 {name=MP5 W=2432 L=2 nf=152 mult=1 ad=352.64 as=357.28 pd=2476.08 ps=2508.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 640 370 0 0 {name=l20 sig_type=std_logic lab=DREP}
C {devices/lab_pin.sym} 600 340 0 0 {name=l21 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 640 310 0 0 {name=l22 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 640 340 0 0 {name=l23 sig_type=std_logic lab=VDD}
T {MP5 replica feed: 152 fingers, about 0.31 mA = I_pair/6.5
at tt, for 11.5 mW in all. L 2 with MP3 and MP4 four times their L 1 area: MP3 set
the largest share of the current's spread after the replica} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 340 0 0 {name=MP6 W=320 L=2 nf=20 mult=1 ad=46.4 as=51.04 pd=325.8 ps=358.38 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 370 0 0 {name=l24 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1160 340 0 0 {name=l25 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1200 310 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 340 0 0 {name=l27 sig_type=std_logic lab=VDD}
T {MP6: 20 fingers, 40 uA into the NBIAS diode} 1120 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 340 0 0 {name=MN7 W=4 L=0.5 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 310 0 0 {name=l28 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1720 340 0 0 {name=l29 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1760 370 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 340 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {MN7 NBIAS diode: 2 x 2 um, L 0.5 at 40 uA; the lna_buf sinks
use the same finger with nf 52 for 1.05 mA} 1680 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 640 0 0 {name=MN8 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 610 0 0 {name=l32 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 40 640 0 0 {name=l33 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 80 670 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 640 0 0 {name=l35 sig_type=std_logic lab=VSS}
T {MN8 follower sink: one NBIAS finger, 20 uA} 0 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 620 640 0 0 {name=MF W=120 L=0.5 nf=30 mult=1 ad=17.4 as=18.56 pd=128.7 ps=137.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 640 610 0 0 {name=l36 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 600 640 0 0 {name=l37 sig_type=std_logic lab=DREP}
C {devices/lab_pin.sym} 640 670 0 0 {name=l38 sig_type=std_logic lab=VREP}
C {devices/lab_pin.sym} 640 640 0 0 {name=l39 sig_type=std_logic lab=VSS}
T {MF replica follower: lvt, 30 x 4 um, L 0.5 at 20 uA. Its
0.56 V shift holds DREP at 1.28 V at tt; an nfet_01v8 (4 /
0.5 um, 40 uA) shifted 0.8 V, which leaves MP5 no headroom
at 1.62 V} 560 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1180 640 0 0 {name=MSP W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1200 670 0 0 {name=l40 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1160 640 0 0 {name=l41 sig_type=std_logic lab=NBIAS}
C {devices/lab_pin.sym} 1200 610 0 0 {name=l42 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1200 640 0 0 {name=l43 sig_type=std_logic lab=VDD}
T {MSP start-up pull-up: 0.42 / 20 um, gate on NBIAS, which
is low while the loop is off. A gate on VSS put 1.98 V on it at
ff_cold. A 0.5 / 8 um one against a 1 um MSD held SU at
0.67 V, and MS leaked 4 % of I_ref} 1120 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1740 640 0 0 {name=MSD W=4 L=0.5 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 610 0 0 {name=l44 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1720 640 0 0 {name=l45 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1760 670 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1760 640 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {MSD start-up sense: 2 x 2 um, L 0.5, pulls SU low once NG is
up} 1680 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 60 940 0 0 {name=MS W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 910 0 0 {name=l48 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 40 940 0 0 {name=l49 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 80 970 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 80 940 0 0 {name=l51 sig_type=std_logic lab=VSS}
T {MS start-up: pulls PG down while SU is high (loop off); once
running SU is under 10 mV and MS carries under 1e-7 of I_ref} 0 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 620 940 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 620 910 0 0 {name=l52 sig_type=std_logic lab=DREP}
C {devices/lab_pin.sym} 620 970 0 0 {name=l53 sig_type=std_logic lab=VSS}
T {CC1: 30 x 30 um MIM (the largest one cell), about 1.8 pF;
CC1 + CC2 make DREP the replica loop's dominant pole: phase
margin about 60 deg with lna_gbias's 0.8 pF (bench loop)} 560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1180 940 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1180 910 0 0 {name=l54 sig_type=std_logic lab=DREP}
C {devices/lab_pin.sym} 1180 970 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {CC2: 30 x 30 um MIM (the largest one cell), about 1.8 pF;
CC1 + CC2 make DREP the replica loop's dominant pole: phase
margin about 60 deg with lna_gbias's 0.8 pF (bench loop)} 1120 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1740 940 0 0 {name=MSC W=4 L=0.5 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1760 970 0 0 {name=l56 sig_type=std_logic lab=SU}
C {devices/lab_pin.sym} 1720 940 0 0 {name=l57 sig_type=std_logic lab=NG}
C {devices/lab_pin.sym} 1760 910 0 0 {name=l58 sig_type=std_logic lab=SH}
C {devices/lab_pin.sym} 1760 940 0 0 {name=l59 sig_type=std_logic lab=VDD}
T {MSC stack: 2 x 2 um, L 0.5, gate on NG: once running, SH sits
about 1 V above NG, so no start-up device sees over 1.7 V at ff_cold} 1680 990 0 0 0.2 0.2 {}

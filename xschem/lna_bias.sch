v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bias reference of the LNA} 0 -560 0 0 0.4 0.4 {}
C {devices/iopin.sym} 0 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 560 0 0 {name=p2 lab=VSS}
N 0 -400 120 -400 {lab=VDD}
N 120 -400 920 -400 {lab=VDD}
N 920 -400 2520 -400 {lab=VDD}
N 2520 -400 3320 -400 {lab=VDD}
N 3320 -400 4120 -400 {lab=VDD}
N 4120 -400 4920 -400 {lab=VDD}
N 0 560 120 560 {lab=VSS}
N 120 560 920 560 {lab=VSS}
N 920 560 1720 560 {lab=VSS}
N 1720 560 2520 560 {lab=VSS}
N 2520 560 2900 560 {lab=VSS}
N 2900 560 3320 560 {lab=VSS}
N 3320 560 4120 560 {lab=VSS}
N 4120 560 4920 560 {lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=MP4 W=160 L=2 nf=10 mult=1 ad=23.2 as=27.84 pd=162.9 ps=195.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 100 250 0 0 {name=MN1 W=18 L=1 nf=3 mult=1 ad=3.48 as=3.48 pd=25.16 ps=25.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 120 -400 120 -280 {lab=VDD}
N 120 -250 160 -250 {lab=VDD}
C {devices/lab_pin.sym} 160 -250 0 1 {name=l1 sig_type=std_logic lab=VDD}
N 120 -220 120 140 {lab=NG}
N 120 140 120 220 {lab=NG}
N 80 250 80 140 {lab=NG}
N 80 140 120 140 {lab=NG}
C {devices/lab_pin.sym} 80 140 0 0 {name=l2 sig_type=std_logic lab=NG}
N 120 280 120 560 {lab=VSS}
N 120 250 160 250 {lab=VSS}
C {devices/lab_pin.sym} 160 250 0 1 {name=l3 sig_type=std_logic lab=VSS}
N 80 -250 80 -130 {lab=PG}
C {sky130_fd_pr/pfet_01v8.sym} 900 -250 0 0 {name=MP3 W=160 L=2 nf=10 mult=1 ad=23.2 as=27.84 pd=162.9 ps=195.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 900 250 0 0 {name=MN2 W=72 L=1 nf=12 mult=1 ad=10.44 as=12.18 pd=75.48 ps=88.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/res_high_po.sym} 920 420 0 0 {name=RREF W=2 L=16.2 model=res_high_po spiceprefix=X mult=1}
N 920 -400 920 -280 {lab=VDD}
N 920 -250 960 -250 {lab=VDD}
C {devices/lab_pin.sym} 960 -250 0 1 {name=l4 sig_type=std_logic lab=VDD}
N 920 -220 920 -130 {lab=PG}
N 920 -130 920 60 {lab=PG}
N 920 60 920 220 {lab=PG}
N 880 -250 880 -130 {lab=PG}
N 80 -130 880 -130 {lab=PG}
N 880 -130 920 -130 {lab=PG}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l5 sig_type=std_logic lab=PG}
N 120 140 880 140 {lab=NG}
N 880 140 880 250 {lab=NG}
N 920 280 920 330 {lab=NS}
N 920 330 920 390 {lab=NS}
C {devices/lab_pin.sym} 920 330 0 1 {name=l6 sig_type=std_logic lab=NS}
N 920 450 920 560 {lab=VSS}
N 920 250 960 250 {lab=VSS}
C {devices/lab_pin.sym} 960 250 0 1 {name=l7 sig_type=std_logic lab=VSS}
N 900 420 860 420 {lab=VSS}
C {devices/lab_pin.sym} 860 420 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 250 0 0 {name=MS W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 920 60 1720 60 {lab=PG}
N 1720 60 1720 220 {lab=PG}
N 1680 250 1640 250 {lab=SU}
C {devices/lab_pin.sym} 1640 250 0 0 {name=l9 sig_type=std_logic lab=SU}
N 1720 280 1720 560 {lab=VSS}
N 1720 250 1760 250 {lab=VSS}
C {devices/lab_pin.sym} 1760 250 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2500 -250 0 0 {name=MP5 W=2496 L=2 nf=156 mult=1 ad=361.92 as=366.56 pd=2541.24 ps=2573.82 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2520 100 0 0 {name=CC1 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2900 100 0 0 {name=CC2 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 2520 -400 2520 -280 {lab=VDD}
N 2520 -250 2560 -250 {lab=VDD}
C {devices/lab_pin.sym} 2560 -250 0 1 {name=l11 sig_type=std_logic lab=VDD}
N 920 -130 2480 -130 {lab=PG}
N 2480 -130 2480 -250 {lab=PG}
N 2520 -220 2520 0 {lab=DREP}
N 2520 0 2520 70 {lab=DREP}
N 2520 130 2520 560 {lab=VSS}
N 2520 0 2900 0 {lab=DREP}
N 2900 0 2900 70 {lab=DREP}
N 2900 130 2900 560 {lab=VSS}
N 2400 0 2520 0 {lab=DREP}
C {devices/iopin.sym} 2400 0 0 0 {name=p3 lab=DREP}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3300 0 0 0 {name=MF W=120 L=0.5 nf=30 mult=1 ad=17.4 as=18.56 pd=128.7 ps=137.28 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 3300 250 0 0 {name=MN8 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 2900 0 3280 0 {lab=DREP}
N 3320 -30 3320 -400 {lab=VDD}
N 3320 0 3360 0 {lab=VSS}
C {devices/lab_pin.sym} 3360 0 0 1 {name=l12 sig_type=std_logic lab=VSS}
N 3320 30 3320 120 {lab=VREP}
N 3320 120 3320 220 {lab=VREP}
N 3320 120 3440 120 {lab=VREP}
C {devices/iopin.sym} 3440 120 0 1 {name=p4 lab=VREP}
N 3320 280 3320 560 {lab=VSS}
N 3320 250 3360 250 {lab=VSS}
C {devices/lab_pin.sym} 3360 250 0 1 {name=l13 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -250 0 0 {name=MP6 W=208 L=2 nf=13 mult=1 ad=32.48 as=32.48 pd=228.06 ps=228.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4100 250 0 0 {name=MN7 W=4 L=0.5 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4120 -400 4120 -280 {lab=VDD}
N 4120 -250 4160 -250 {lab=VDD}
C {devices/lab_pin.sym} 4160 -250 0 1 {name=l14 sig_type=std_logic lab=VDD}
N 2480 -130 4080 -130 {lab=PG}
N 4080 -130 4080 -250 {lab=PG}
N 4120 -220 4120 140 {lab=NBIAS}
N 4120 140 4120 220 {lab=NBIAS}
N 4080 250 4080 140 {lab=NBIAS}
N 4080 140 4120 140 {lab=NBIAS}
N 3280 140 4080 140 {lab=NBIAS}
N 3280 140 3280 250 {lab=NBIAS}
N 4120 140 4240 140 {lab=NBIAS}
C {devices/iopin.sym} 4240 140 0 1 {name=p5 lab=NBIAS}
N 4120 280 4120 560 {lab=VSS}
N 4120 250 4160 250 {lab=VSS}
C {devices/lab_pin.sym} 4160 250 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 4900 -250 0 0 {name=MSP W=0.42 L=20 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 4900 0 0 0 {name=MSC W=4 L=0.5 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 4900 250 0 0 {name=MSD W=4 L=0.5 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 4920 -280 4920 -320 {lab=SE}
C {devices/lab_pin.sym} 4920 -320 0 0 {name=l128 sig_type=std_logic lab=SE}
N 4920 -250 4960 -250 {lab=VDD}
C {devices/lab_pin.sym} 4960 -250 0 1 {name=l16 sig_type=std_logic lab=VDD}
N 4880 -250 4840 -250 {lab=NBIAS}
C {devices/lab_pin.sym} 4840 -250 0 0 {name=l17 sig_type=std_logic lab=NBIAS}
N 4920 -220 4920 -130 {lab=SH}
N 4920 -130 4920 -30 {lab=SH}
C {devices/lab_pin.sym} 4920 -130 0 1 {name=l18 sig_type=std_logic lab=SH}
N 4920 0 4960 0 {lab=VDD}
C {devices/lab_pin.sym} 4960 0 0 1 {name=l19 sig_type=std_logic lab=VDD}
N 4920 30 4920 120 {lab=SU}
N 4920 120 4920 220 {lab=SU}
N 4920 120 5040 120 {lab=SU}
C {devices/lab_pin.sym} 5040 120 0 1 {name=l20 sig_type=std_logic lab=SU}
N 4880 0 4840 0 {lab=NG}
N 4840 0 4840 250 {lab=NG}
N 4840 250 4880 250 {lab=NG}
C {devices/lab_pin.sym} 4840 0 0 0 {name=l21 sig_type=std_logic lab=NG}
N 4920 280 4920 560 {lab=VSS}
N 4920 250 4960 250 {lab=VSS}
C {devices/lab_pin.sym} 4960 250 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {MP4: feeds MN1, 1:1 with MP3} 180 -330 0 0 0.2 0.2 {}
T {MN1 core unit: 3 x 6 um, L 1 at I_ref 20 uA. Long, not
the pair's 0.15: at 0.15 I_ref rose 34 % from 1.62 to 1.98
V. Area four times that of L 0.5 halves its share of the
supply current's mismatch spread} 180 300 0 0 0.2 0.2 {}
T {MP3 mirror diode: 10 x 16 um, L 2, 2 uA a finger, near weak
inversion. pfet_01v8, not lvt: with lvt, MP5 gave 19 % too
little at ss_cold} 980 -330 0 0 0.2 0.2 {}
T {MN2: K = 4, four times MN1's fingers (12 x 6 um), same L} 980 170 0 0 0.2 0.2 {}
T {RREF: gm(MN1) = 1/R, about 3.0 kohm of res_high_po (2 x
16.2 um, four times the area of 1 x 8.1 for matching)} 980 400 0 0 0.2 0.2 {}
T {MS start-up: pulls PG down while SU is high (loop off); once
running SU is under 10 mV and MS carries under 1e-7 of I_ref} 1780 300 0 0 0.2 0.2 {}
T {MP5 replica feed: 156 fingers, 0.32 mA; the pair's 2.03 mA a side
at tt with the 0.77 ohm source path, 11.5 mW in all. L 2 with MP3 and MP4 four times their L 1 area: MP3 set
the largest share of the current's spread after the replica} 2580 -330 0 0 0.2 0.2 {}
T {CC1: 30 x 30 um MIM (the largest one cell), about 1.8 pF;
CC1 + CC2 make DREP the replica loop's dominant pole: phase
margin about 60 deg with lna_gbias's 0.8 pF (bench loop)} 2560 160 0 0 0.2 0.2 {}
T {CC2: 30 x 30 um MIM (the largest one cell), about 1.8 pF;
CC1 + CC2 make DREP the replica loop's dominant pole: phase
margin about 60 deg with lna_gbias's 0.8 pF (bench loop)} 2960 160 0 0 0.2 0.2 {}
T {MF replica follower: lvt, 30 x 4 um, L 0.5 at 20 uA. Its
0.56 V shift holds DREP at 1.28 V at tt; an nfet_01v8 (4 /
0.5 um, 40 uA) shifted 0.8 V, which leaves MP5 no headroom
at 1.62 V} 3400 -80 0 0 0.2 0.2 {}
T {MN8 follower sink: one NBIAS finger, 20 uA} 3380 300 0 0 0.2 0.2 {}
T {MP6: 13 fingers, 28 uA into the NBIAS diode at tt; MP9 gives
the rest} 4180 -330 0 0 0.2 0.2 {}
T {MN7 NBIAS diode: 2 x 2 um, L 0.5 at 43 uA (MP6 and MP9); the
lna_buf sinks use the same finger with nf 47 for 0.98 mA} 4180 300 0 0 0.2 0.2 {}
T {MSP start-up pull-up: 0.42 / 20 um, gate on NBIAS, which
is low while the loop is off. A gate on VSS put 1.98 V on it at
ff_cold. A 0.5 / 8 um one against a 1 um MSD held SU at
0.67 V, and MS leaked 4 % of I_ref} 4980 -330 0 0 0.2 0.2 {}
T {MSC stack: 2 x 2 um, L 0.5, gate on NG: once running, SH sits
about 1 V above NG, so no start-up device sees over 1.7 V at ff_cold} 4980 -20 0 0 0.2 0.2 {}
T {MSD start-up sense: 2 x 2 um, L 0.5, pulls SU low once NG is
up} 4980 300 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 5800 -250 0 0 {name=MP7 W=16 L=2 nf=1 mult=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 5820 -280 5820 -320 {lab=VDD}
C {devices/lab_pin.sym} 5820 -320 0 0 {name=l101 sig_type=std_logic lab=VDD}
N 5820 -220 5820 -180 {lab=VF}
C {devices/lab_pin.sym} 5820 -180 0 0 {name=l102 sig_type=std_logic lab=VF}
N 5780 -250 5740 -250 {lab=PG}
C {devices/lab_pin.sym} 5740 -250 0 0 {name=l103 sig_type=std_logic lab=PG}
N 5820 -250 5860 -250 {lab=VDD}
C {devices/lab_pin.sym} 5860 -250 0 0 {name=l104 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5820 0 0 0 {name=CV model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
N 5820 -30 5820 -70 {lab=VF}
C {devices/lab_pin.sym} 5820 -70 0 0 {name=l105 sig_type=std_logic lab=VF}
N 5820 30 5820 70 {lab=VSS}
C {devices/lab_pin.sym} 5820 70 0 0 {name=l106 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5800 250 0 0 {name=MV W=8 L=1 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 5820 220 5820 180 {lab=VF}
C {devices/lab_pin.sym} 5820 180 0 0 {name=l107 sig_type=std_logic lab=VF}
N 5820 280 5820 320 {lab=VSS}
C {devices/lab_pin.sym} 5820 320 0 0 {name=l108 sig_type=std_logic lab=VSS}
N 5780 250 5740 250 {lab=VR}
C {devices/lab_pin.sym} 5740 250 0 0 {name=l109 sig_type=std_logic lab=VR}
N 5820 250 5860 250 {lab=VSS}
C {devices/lab_pin.sym} 5860 250 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {devices/vsource.sym} 6200 0 0 0 {name=VSLP value=0}
N 6200 -30 6200 -70 {lab=VFG}
C {devices/lab_pin.sym} 6200 -70 0 0 {name=l111 sig_type=std_logic lab=VFG}
N 6200 30 6200 70 {lab=VF}
C {devices/lab_pin.sym} 6200 70 0 0 {name=l112 sig_type=std_logic lab=VF}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6600 -250 0 0 {name=MP8 W=16 L=2 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 6620 -280 6620 -320 {lab=VDD}
C {devices/lab_pin.sym} 6620 -320 0 0 {name=l113 sig_type=std_logic lab=VDD}
N 6620 -220 6620 -180 {lab=PV}
C {devices/lab_pin.sym} 6620 -180 0 0 {name=l114 sig_type=std_logic lab=PV}
N 6580 -250 6540 -250 {lab=PV}
C {devices/lab_pin.sym} 6540 -250 0 0 {name=l115 sig_type=std_logic lab=PV}
N 6620 -250 6660 -250 {lab=VDD}
C {devices/lab_pin.sym} 6660 -250 0 0 {name=l116 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6600 0 0 0 {name=MVF W=8 L=0.5 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
N 6620 -30 6620 -70 {lab=PV}
C {devices/lab_pin.sym} 6620 -70 0 0 {name=l117 sig_type=std_logic lab=PV}
N 6620 30 6620 70 {lab=VR}
C {devices/lab_pin.sym} 6620 70 0 0 {name=l118 sig_type=std_logic lab=VR}
N 6580 0 6540 0 {lab=VFG}
C {devices/lab_pin.sym} 6540 0 0 0 {name=l119 sig_type=std_logic lab=VFG}
N 6620 0 6660 0 {lab=VSS}
C {devices/lab_pin.sym} 6660 0 0 0 {name=l120 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 6620 300 0 0 {name=RV W=0.5 L=112 model=res_high_po spiceprefix=X mult=1}
N 6620 270 6620 230 {lab=VR}
C {devices/lab_pin.sym} 6620 230 0 0 {name=l121 sig_type=std_logic lab=VR}
N 6620 330 6620 370 {lab=VSS}
C {devices/lab_pin.sym} 6620 370 0 0 {name=l122 sig_type=std_logic lab=VSS}
N 6600 300 6560 300 {lab=VSS}
C {devices/lab_pin.sym} 6560 300 0 0 {name=l123 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 -250 0 0 {name=MP9 W=40 L=2 nf=10 mult=1 ad=5.8 as=6.96 pd=42.9 ps=51.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
N 7220 -280 7220 -320 {lab=VDD}
C {devices/lab_pin.sym} 7220 -320 0 0 {name=l124 sig_type=std_logic lab=VDD}
N 7220 -220 7220 -180 {lab=NBIAS}
C {devices/lab_pin.sym} 7220 -180 0 0 {name=l125 sig_type=std_logic lab=NBIAS}
N 7180 -250 7140 -250 {lab=PV}
C {devices/lab_pin.sym} 7140 -250 0 0 {name=l126 sig_type=std_logic lab=PV}
N 7220 -250 7260 -250 {lab=VDD}
C {devices/lab_pin.sym} 7260 -250 0 0 {name=l127 sig_type=std_logic lab=VDD}
T {MP7 feed of MV: one MP6 finger on PG, 2 uA at tt. The
reference starts the branch through it, so the branch has no
state without current and no start-up of its own} 5880 -330 0 0 0.2 0.2 {}
T {CV: 16 x 16 um MIM, about 0.55 pF on VF, the V_GS/R loop's
dominant pole: phase margin 89 deg, 32 to 39 deg without it
(bench sinkloop)} 5880 20 0 0 0.2 0.2 {}
T {MV V_GS device: lvt, 2 x 4 um, L 1 at 2 uA, near weak
inversion, so VR follows its threshold: 0.47 V at tt, 0.52 V at
ss, -40 C. An nfet_01v8 stack left MP8 no headroom at 1.62 V} 5880 300 0 0 0.2 0.2 {}
T {VSLP: zero-valued break of the loop for benches/sinkloop.sp,
a wire in every analysis} 6260 -20 0 0 0.2 0.2 {}
T {MP8 mirror diode: lvt, 4 x 4 um, L 2 at 6.2 uA, V_SG 0.80 V at
ss, -40 C. A pfet_01v8 diode needed over 1 V there and left MVF in
triode} 6680 -330 0 0 0.2 0.2 {}
T {MVF follower: lvt, 2 x 4 um, L 0.5; holds VR at MV's V_GS,
0.29 V of V_DS left at ss, -40 C} 6680 -60 0 0 0.2 0.2 {}
T {RV: 0.5 x 112 um res_high_po, 75 kohm at tt; V_GS(MV)/RV is
6.2 uA at tt. It falls as 1/R, not as 1/R^2, and rises in the cold} 6680 300 0 0 0.2 0.2 {}
T {MP9: 2.5 x MP8, 15.5 uA into the NBIAS diode at tt, 36 % of
its 43 uA. The sinks lose 2 % at ss, 85 C, where they are short of
headroom, not current, and gain 18 % at ss, -40 C} 7280 -330 0 0 0.2 0.2 {}
C {devices/ipin.sym} 7800 -800 0 0 {name=p6 lab=EN}
N 7800 -800 7880 -800 {lab=EN}
C {devices/lab_pin.sym} 7880 -800 0 0 {name=l201 sig_type=std_logic lab=EN}
T {Power-down: EN high (VDD) runs the bias, EN low leaves no current path. PMOS lines go to VDD,
NMOS lines to VSS, and the start-up is cut and held reset, so it re-arms when EN rises} 7800 -1000 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 7900 -500 0 0 {name=MIP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 7920 -530 7920 -570 {lab=VDD}
C {devices/lab_pin.sym} 7920 -570 0 0 {name=l202 sig_type=std_logic lab=VDD}
N 7920 -470 7920 -430 {lab=ENB}
C {devices/lab_pin.sym} 7920 -430 0 0 {name=l203 sig_type=std_logic lab=ENB}
N 7880 -500 7840 -500 {lab=EN}
C {devices/lab_pin.sym} 7840 -500 0 0 {name=l204 sig_type=std_logic lab=EN}
N 7920 -500 7960 -500 {lab=VDD}
C {devices/lab_pin.sym} 7960 -500 0 0 {name=l205 sig_type=std_logic lab=VDD}
T {MIP, MIN: inverter for ENB, EN's complement;
smallest devices, gates of eight switches only} 7980 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 7900 -200 0 0 {name=MIN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 7920 -230 7920 -270 {lab=ENB}
C {devices/lab_pin.sym} 7920 -270 0 0 {name=l206 sig_type=std_logic lab=ENB}
N 7920 -170 7920 -130 {lab=VSS}
C {devices/lab_pin.sym} 7920 -130 0 0 {name=l207 sig_type=std_logic lab=VSS}
N 7880 -200 7840 -200 {lab=EN}
C {devices/lab_pin.sym} 7840 -200 0 0 {name=l208 sig_type=std_logic lab=EN}
N 7920 -200 7960 -200 {lab=VSS}
C {devices/lab_pin.sym} 7960 -200 0 0 {name=l209 sig_type=std_logic lab=VSS}
T {MIN: 0.5 / 0.15 um, draws leakage only} 7980 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 8800 -500 0 0 {name=MPG W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 8820 -530 8820 -570 {lab=VDD}
C {devices/lab_pin.sym} 8820 -570 0 0 {name=l210 sig_type=std_logic lab=VDD}
N 8820 -470 8820 -430 {lab=PG}
C {devices/lab_pin.sym} 8820 -430 0 0 {name=l211 sig_type=std_logic lab=PG}
N 8780 -500 8740 -500 {lab=EN}
C {devices/lab_pin.sym} 8740 -500 0 0 {name=l212 sig_type=std_logic lab=EN}
N 8820 -500 8860 -500 {lab=VDD}
C {devices/lab_pin.sym} 8860 -500 0 0 {name=l213 sig_type=std_logic lab=VDD}
T {MPG: PG to VDD, MP3 to MP7 off; 2 um lifts PG's
40 pF (MP5's gate) within 0.1 us at tt (bench off)} 8880 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 -200 0 0 {name=MNG W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8820 -230 8820 -270 {lab=NG}
C {devices/lab_pin.sym} 8820 -270 0 0 {name=l214 sig_type=std_logic lab=NG}
N 8820 -170 8820 -130 {lab=VSS}
C {devices/lab_pin.sym} 8820 -130 0 0 {name=l215 sig_type=std_logic lab=VSS}
N 8780 -200 8740 -200 {lab=ENB}
C {devices/lab_pin.sym} 8740 -200 0 0 {name=l216 sig_type=std_logic lab=ENB}
N 8820 -200 8860 -200 {lab=VSS}
C {devices/lab_pin.sym} 8860 -200 0 0 {name=l217 sig_type=std_logic lab=VSS}
T {MNG: NG to VSS, off MN1, MN2, MSD} 8880 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 100 0 0 {name=MDR W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8820 70 8820 30 {lab=DREP}
C {devices/lab_pin.sym} 8820 30 0 0 {name=l218 sig_type=std_logic lab=DREP}
N 8820 130 8820 170 {lab=VSS}
C {devices/lab_pin.sym} 8820 170 0 0 {name=l219 sig_type=std_logic lab=VSS}
N 8780 100 8740 100 {lab=ENB}
C {devices/lab_pin.sym} 8740 100 0 0 {name=l220 sig_type=std_logic lab=ENB}
N 8820 100 8860 100 {lab=VSS}
C {devices/lab_pin.sym} 8860 100 0 0 {name=l221 sig_type=std_logic lab=VSS}
T {MDR: DREP to VSS, so that MF (drain on VDD)
turns off; empties CC1 + CC2 (3.6 pF) in tens of ns} 8880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 400 0 0 {name=MVR W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8820 370 8820 330 {lab=VREP}
C {devices/lab_pin.sym} 8820 330 0 0 {name=l222 sig_type=std_logic lab=VREP}
N 8820 430 8820 470 {lab=VSS}
C {devices/lab_pin.sym} 8820 470 0 0 {name=l223 sig_type=std_logic lab=VSS}
N 8780 400 8740 400 {lab=ENB}
C {devices/lab_pin.sym} 8740 400 0 0 {name=l224 sig_type=std_logic lab=ENB}
N 8820 400 8860 400 {lab=VSS}
C {devices/lab_pin.sym} 8860 400 0 0 {name=l225 sig_type=std_logic lab=VSS}
T {MVR: VREP to VSS, and the pair's gates
through R_B: the pair off} 8880 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 8800 700 0 0 {name=MNB W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 8820 670 8820 630 {lab=NBIAS}
C {devices/lab_pin.sym} 8820 630 0 0 {name=l226 sig_type=std_logic lab=NBIAS}
N 8820 730 8820 770 {lab=VSS}
C {devices/lab_pin.sym} 8820 770 0 0 {name=l227 sig_type=std_logic lab=VSS}
N 8780 700 8740 700 {lab=ENB}
C {devices/lab_pin.sym} 8740 700 0 0 {name=l228 sig_type=std_logic lab=ENB}
N 8820 700 8860 700 {lab=VSS}
C {devices/lab_pin.sym} 8860 700 0 0 {name=l229 sig_type=std_logic lab=VSS}
T {MNB: NBIAS to VSS: MN7, MN8 and the
follower sinks off} 8880 650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 -500 0 0 {name=MSE W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 9820 -530 9820 -570 {lab=VDD}
C {devices/lab_pin.sym} 9820 -570 0 0 {name=l230 sig_type=std_logic lab=VDD}
N 9820 -470 9820 -430 {lab=SE}
C {devices/lab_pin.sym} 9820 -430 0 0 {name=l231 sig_type=std_logic lab=SE}
N 9780 -500 9740 -500 {lab=ENB}
C {devices/lab_pin.sym} 9740 -500 0 0 {name=l232 sig_type=std_logic lab=ENB}
N 9820 -500 9860 -500 {lab=VDD}
C {devices/lab_pin.sym} 9860 -500 0 0 {name=l233 sig_type=std_logic lab=VDD}
T {MSE: cuts the start-up pull-up MSP, which NBIAS
at VSS turns on; on VDD above MSP, so that off
MSP sees no whole supply from gate to source} 9880 -550 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 -200 0 0 {name=MSU W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 9820 -230 9820 -270 {lab=SU}
C {devices/lab_pin.sym} 9820 -270 0 0 {name=l234 sig_type=std_logic lab=SU}
N 9820 -170 9820 -130 {lab=VSS}
C {devices/lab_pin.sym} 9820 -130 0 0 {name=l235 sig_type=std_logic lab=VSS}
N 9780 -200 9740 -200 {lab=ENB}
C {devices/lab_pin.sym} 9740 -200 0 0 {name=l236 sig_type=std_logic lab=ENB}
N 9820 -200 9860 -200 {lab=VSS}
C {devices/lab_pin.sym} 9860 -200 0 0 {name=l237 sig_type=std_logic lab=VSS}
T {MSU: holds SU and so MS off; released with EN,
SU rises through MSP as after a supply ramp} 9880 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 9800 100 0 0 {name=MPV W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 9820 70 9820 30 {lab=VDD}
C {devices/lab_pin.sym} 9820 30 0 0 {name=l238 sig_type=std_logic lab=VDD}
N 9820 130 9820 170 {lab=PV}
C {devices/lab_pin.sym} 9820 170 0 0 {name=l239 sig_type=std_logic lab=PV}
N 9780 100 9740 100 {lab=EN}
C {devices/lab_pin.sym} 9740 100 0 0 {name=l240 sig_type=std_logic lab=EN}
N 9820 100 9860 100 {lab=VDD}
C {devices/lab_pin.sym} 9860 100 0 0 {name=l241 sig_type=std_logic lab=VDD}
T {MPV: PV to VDD, MP8 and MP9 off} 9880 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 400 0 0 {name=MVFD W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 9820 370 9820 330 {lab=VF}
C {devices/lab_pin.sym} 9820 330 0 0 {name=l242 sig_type=std_logic lab=VF}
N 9820 430 9820 470 {lab=VSS}
C {devices/lab_pin.sym} 9820 470 0 0 {name=l243 sig_type=std_logic lab=VSS}
N 9780 400 9740 400 {lab=ENB}
C {devices/lab_pin.sym} 9740 400 0 0 {name=l244 sig_type=std_logic lab=ENB}
N 9820 400 9860 400 {lab=VSS}
C {devices/lab_pin.sym} 9860 400 0 0 {name=l245 sig_type=std_logic lab=VSS}
T {MVFD: VF (and VFG) to VSS, MVF off; CV
empties, so the branch restarts from MP7} 9880 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 9800 700 0 0 {name=MVRD W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 9820 670 9820 630 {lab=VR}
C {devices/lab_pin.sym} 9820 630 0 0 {name=l246 sig_type=std_logic lab=VR}
N 9820 730 9820 770 {lab=VSS}
C {devices/lab_pin.sym} 9820 770 0 0 {name=l247 sig_type=std_logic lab=VSS}
N 9780 700 9740 700 {lab=ENB}
C {devices/lab_pin.sym} 9740 700 0 0 {name=l248 sig_type=std_logic lab=ENB}
N 9820 700 9860 700 {lab=VSS}
C {devices/lab_pin.sym} 9860 700 0 0 {name=l249 sig_type=std_logic lab=VSS}
T {MVRD: VR to VSS, MV off} 9880 650 0 0 0.2 0.2 {}

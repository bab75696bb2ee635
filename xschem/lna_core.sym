v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -60 80 -60 {}
L 4 -80 60 80 60 {}
L 4 -80 -60 -80 60 {}
L 4 80 -60 80 60 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=GP dir=inout}
L 4 -100 -40 -80 -40 {}
T {GP} -75 -44 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=GN dir=inout}
L 4 -100 -20 -80 -20 {}
T {GN} -75 -24 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=DP dir=inout}
L 4 80 -40 100 -40 {}
T {DP} 75 -44 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=DN dir=inout}
L 4 80 -20 100 -20 {}
T {DN} 75 -24 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=SP dir=inout}
L 4 -100 0 -80 0 {}
T {SP} -75 -4 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=SN dir=inout}
L 4 -100 20 -80 20 {}
T {SN} -75 16 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=VREP dir=inout}
L 4 -100 40 -80 40 {}
T {VREP} -75 36 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=DREP dir=inout}
L 4 80 0 100 0 {}
T {DREP} 75 -4 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=VSS dir=inout}
L 4 80 20 100 20 {}
T {VSS} 75 16 0 1 0.2 0.2 {}
T {@symname} -60 -90 0 0 0.3 0.3 {}
T {@name} -60 65 0 0 0.2 0.2 {}
T {neutralized pair and replica} -60 -74 0 0 0.15 0.15 {}

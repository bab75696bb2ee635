v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -30 80 -30 {}
L 4 -80 30 80 30 {}
L 4 -80 -30 -80 30 {}
L 4 80 -30 80 30 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=VREP dir=inout}
L 4 -100 -10 -80 -10 {}
T {VREP} -75 -14 0 0 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=GP dir=inout}
L 4 80 -10 100 -10 {}
T {GP} 75 -14 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=GN dir=inout}
L 4 80 10 100 10 {}
T {GN} 75 6 0 1 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=VSS dir=inout}
L 4 -100 10 -80 10 {}
T {VSS} -75 6 0 0 0.2 0.2 {}
T {@symname} -60 -60 0 0 0.3 0.3 {}
T {@name} -60 35 0 0 0.2 0.2 {}
T {gate bias} -60 -44 0 0 0.15 0.15 {}

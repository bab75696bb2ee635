v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 -102.5 27.5 -97.5 32.5 {name=VSS dir=inout}
L 4 -100 30 -80 30 {}
T {VSS} -75 26 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=INP dir=inout}
L 4 80 -30 100 -30 {}
T {INP} 75 -34 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=INN dir=inout}
L 4 80 -10 100 -10 {}
T {INN} 75 -14 0 1 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=STEP dir=inout}
L 4 -100 0 -80 0 {}
T {STEP} -75 -4 0 0 0.2 0.2 {}
T {@symname} -60 -80 0 0 0.3 0.3 {}
T {@name} -60 55 0 0 0.2 0.2 {}

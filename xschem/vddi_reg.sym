v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -10 80 110 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vm dir=inout}
L 4 -100 10 -80 10 {}
T {vm} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vddi dir=inout}
L 4 -100 30 -80 30 {}
T {vddi} -75 24 0 0 0.2 0.2 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pd dir=inout}
L 4 -100 50 -80 50 {}
T {pd} -75 44 0 0 0.2 0.2 {}
B 5 -102.5 67.5 -97.5 72.5 {name=vdd dir=inout}
L 4 -100 70 -80 70 {}
T {vdd} -75 64 0 0 0.2 0.2 {}
B 5 -102.5 87.5 -97.5 92.5 {name=vss dir=inout}
L 4 -100 90 -80 90 {}
T {vss} -75 84 0 0 0.2 0.2 {}
T {@symname} -75 120 0 0 0.2 0.2 {}
T {@name} -75 -30 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
B 4 -80 -50 80 50 {}
B 5 97.5 -32.5 102.5 -27.5 {name=vdd dir=inout}
L 4 80 -30 100 -30 {}
T {vdd} 75 -36 0 1 0.15 0.15 {}
B 5 97.5 -12.5 102.5 -7.5 {name=vss dir=inout}
L 4 80 -10 100 -10 {}
T {vss} 75 -16 0 1 0.15 0.15 {}
B 5 97.5 7.5 102.5 12.5 {name=tport dir=inout}
L 4 80 10 100 10 {}
T {tport} 75 4 0 1 0.15 0.15 {}
B 5 97.5 27.5 102.5 32.5 {name=rfin dir=inout}
L 4 80 30 100 30 {}
T {rfin} 75 24 0 1 0.15 0.15 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=att_hi dir=in}
L 4 -100 -30 -80 -30 {}
T {att_hi} -75 -36 0 0 0.15 0.15 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=att_lo dir=in}
L 4 -100 -10 -80 -10 {}
T {att_lo} -75 -16 0 0 0.15 0.15 {}
T {@symname} -60 55 0 0 0.2 0.2 {}
T {@name} -60 -75 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
G {}
V {}
S {}
E {}
B 4 -80 -80 80 80 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
L 4 80 -60 100 -60 {}
T {vdd} 75 -66 0 1 0.15 0.15 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
L 4 80 -40 100 -40 {}
T {vss} 75 -46 0 1 0.15 0.15 {}
B 5 97.5 -22.5 102.5 -17.5 {name=drain dir=inout}
L 4 80 -20 100 -20 {}
T {drain} 75 -26 0 1 0.15 0.15 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=en dir=in}
L 4 -100 -60 -80 -60 {}
T {en} -75 -66 0 0 0.15 0.15 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pins_on dir=in}
L 4 -100 -40 -80 -40 {}
T {pins_on} -75 -46 0 0 0.15 0.15 {}
B 5 97.5 -2.5 102.5 2.5 {name=fdet dir=out}
L 4 80 0 100 0 {}
T {fdet} 75 -6 0 1 0.15 0.15 {}
B 5 97.5 17.5 102.5 22.5 {name=frep dir=out}
L 4 80 20 100 20 {}
T {frep} 75 14 0 1 0.15 0.15 {}
B 5 97.5 37.5 102.5 42.5 {name=vdet dir=out}
L 4 80 40 100 40 {}
T {vdet} 75 34 0 1 0.15 0.15 {}
B 5 97.5 57.5 102.5 62.5 {name=vrep dir=out}
L 4 80 60 100 60 {}
T {vrep} 75 54 0 1 0.15 0.15 {}
T {@symname} -60 85 0 0 0.2 0.2 {}
T {@name} -60 -105 0 0 0.2 0.2 {}

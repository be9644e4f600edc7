v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -60 50 -60 {}
L 4 50 -60 50 60 {}
L 4 50 60 -50 60 {}
L 4 -50 60 -50 -60 {}
L 4 -70 -40 -50 -40 {}
L 4 -70 -20 -50 -20 {}
L 4 -70 0 -50 0 {}
L 4 -70 20 -50 20 {}
L 4 50 -40 70 -40 {}
L 4 50 -20 70 -20 {}
B 5 -72.5 -42.5 -67.5 -37.5 {name=vddd dir=inout}
B 5 -72.5 -22.5 -67.5 -17.5 {name=vdd dir=inout}
B 5 -72.5 -2.5 -67.5 2.5 {name=vss dir=inout}
B 5 -72.5 17.5 -67.5 22.5 {name=a dir=in}
B 5 67.5 -42.5 72.5 -37.5 {name=y dir=out}
B 5 67.5 -22.5 72.5 -17.5 {name=yb dir=out}
T {vddd} -45 -45 0 0 0.15 0.15 {}
T {vdd} -45 -25 0 0 0.15 0.15 {}
T {vss} -45 -5 0 0 0.15 0.15 {}
T {a} -45 15 0 0 0.15 0.15 {}
T {y} 37 -45 0 0 0.15 0.15 {}
T {yb} 29 -25 0 0 0.15 0.15 {}
T {@name} -50 -75 0 0 0.2 0.2 {}
T {level_up} -50 65 0 0 0.2 0.2 {}

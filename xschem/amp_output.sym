v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -50 -50 50 -50 {}
L 4 50 -50 50 50 {}
L 4 50 50 -50 50 {}
L 4 -50 50 -50 -50 {}
L 4 -70 -30 -50 -30 {}
L 4 -70 -10 -50 -10 {}
L 4 -70 10 -50 10 {}
L 4 50 0 70 0 {}
L 4 -70 30 -50 30 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=vdd dir=inout}
B 5 -72.5 -12.5 -67.5 -7.5 {name=vss dir=inout}
B 5 -72.5 7.5 -67.5 12.5 {name=out1 dir=in}
B 5 67.5 -2.5 72.5 2.5 {name=out dir=out}
B 5 -72.5 27.5 -67.5 32.5 {name=vbp dir=in}
T {vdd} -45 -35 0 0 0.15 0.15 {}
T {vss} -45 -15 0 0 0.15 0.15 {}
T {out1} -45 5 0 0 0.15 0.15 {}
T {out} 25 -5 0 0 0.15 0.15 {}
T {vbp} -45 25 0 0 0.15 0.15 {}
T {@name} -50 -65 0 0 0.2 0.2 {}
T {amp_output} -50 55 0 0 0.2 0.2 {}

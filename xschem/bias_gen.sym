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
L 4 50 -30 70 -30 {}
L 4 50 -10 70 -10 {}
B 5 -72.5 -32.5 -67.5 -27.5 {name=vdd dir=inout}
B 5 -72.5 -12.5 -67.5 -7.5 {name=vss dir=inout}
B 5 -72.5 7.5 -67.5 12.5 {name=en dir=in}
B 5 67.5 -32.5 72.5 -27.5 {name=vbp dir=out}
B 5 67.5 -12.5 72.5 -7.5 {name=vbn dir=out}
T {vdd} -45 -35 0 0 0.15 0.15 {}
T {vss} -45 -15 0 0 0.15 0.15 {}
T {en} -45 5 0 0 0.15 0.15 {}
T {vbp} 21 -35 0 0 0.15 0.15 {}
T {vbn} 21 -15 0 0 0.15 0.15 {}
T {@name} -50 -65 0 0 0.2 0.2 {}
T {bias_gen} -50 55 0 0 0.2 0.2 {}

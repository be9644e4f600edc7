v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -60 -60 -60 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 60 0 80 0 {}
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 -80 60 -60 60 {}
L 4 -80 70 -60 70 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=inm dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=out1 dir=out}
B 5 -82.5 17.5 -77.5 22.5 {name=fg_a dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=fg_b dir=inout}
B 5 -82.5 57.5 -77.5 62.5 {name=cg dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=vbp dir=in}
T {vdd} -55 -65 0 0 0.15 0.15 {}
T {vss} -55 -45 0 0 0.15 0.15 {}
T {inp} -55 -25 0 0 0.15 0.15 {}
T {inm} -55 -5 0 0 0.15 0.15 {}
T {out1} 30 -5 0 0 0.15 0.15 {}
T {fg_a} -55 15 0 0 0.15 0.15 {}
T {fg_b} -55 35 0 0 0.15 0.15 {}
T {cg} -55 55 0 0 0.15 0.15 {}
T {vbp} -55 65 0 0 0.15 0.15 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
T {trim_core} -60 85 0 0 0.2 0.2 {}

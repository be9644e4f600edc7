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
L 4 -80 20 -60 20 {}
L 4 -80 40 -60 40 {}
L 4 60 0 80 0 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=open dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=open_n dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=inp dir=inout}
B 5 -82.5 37.5 -77.5 42.5 {name=inm dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=gate dir=inout}
T {vdd} -55 -65 0 0 0.15 0.15 {}
T {vss} -55 -45 0 0 0.15 0.15 {}
T {open} -55 -25 0 0 0.15 0.15 {}
T {open_n} -55 -5 0 0 0.15 0.15 {}
T {inp} -55 15 0 0 0.15 0.15 {}
T {inm} -55 35 0 0 0.15 0.15 {}
T {gate} 25 -5 0 0 0.15 0.15 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
T {cal_switch} -60 85 0 0 0.2 0.2 {}

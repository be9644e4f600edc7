v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname pair_width=@pair_width"
template="name=x1 pair_width=10u"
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
L 4 -80 60 -60 60 {}
L 4 60 0 80 0 {}
B 5 -82.5 -62.5 -77.5 -57.5 {name=vdd dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=vss dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=vddd dir=inout}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=vbp dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=in dir=in}
B 5 -82.5 57.5 -77.5 62.5 {name=ref dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=cmp dir=out}
T {vdd} -55 -65 0 0 0.15 0.15 {}
T {vss} -55 -45 0 0 0.15 0.15 {}
T {vddd} -55 -25 0 0 0.15 0.15 {}
T {en} -55 -5 0 0 0.15 0.15 {}
T {vbp} -55 15 0 0 0.15 0.15 {}
T {in} -55 35 0 0 0.15 0.15 {}
T {ref} -55 55 0 0 0.15 0.15 {}
T {cmp} 30 -5 0 0 0.15 0.15 {}
T {@name} -60 -95 0 0 0.2 0.2 {}
T {window_cmp pair_width=@pair_width} -60 85 0 0 0.2 0.2 {}

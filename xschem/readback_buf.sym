v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -130 60 -130 {}
L 4 60 -130 60 130 {}
L 4 60 130 -60 130 {}
L 4 -60 130 -60 -130 {}
L 4 -80 -110 -60 -110 {}
L 4 -80 -90 -60 -90 {}
L 4 -80 -70 -60 -70 {}
L 4 -80 -50 -60 -50 {}
L 4 -80 -30 -60 -30 {}
L 4 -80 -10 -60 -10 {}
L 4 -80 10 -60 10 {}
L 4 -80 30 -60 30 {}
L 4 -80 50 -60 50 {}
L 4 -80 70 -60 70 {}
L 4 -80 90 -60 90 {}
L 4 60 0 80 0 {}
B 5 -82.5 -112.5 -77.5 -107.5 {name=vdd dir=inout}
B 5 -82.5 -92.5 -77.5 -87.5 {name=vss dir=inout}
B 5 -82.5 -72.5 -77.5 -67.5 {name=en dir=in}
B 5 -82.5 -52.5 -77.5 -47.5 {name=en_n dir=in}
B 5 -82.5 -32.5 -77.5 -27.5 {name=sel_a dir=in}
B 5 -82.5 -12.5 -77.5 -7.5 {name=sel_a_n dir=in}
B 5 -82.5 7.5 -77.5 12.5 {name=sel_b dir=in}
B 5 -82.5 27.5 -77.5 32.5 {name=sel_b_n dir=in}
B 5 -82.5 47.5 -77.5 52.5 {name=fg_a dir=inout}
B 5 -82.5 67.5 -77.5 72.5 {name=fg_b dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=rb_out dir=out}
B 5 -82.5 87.5 -77.5 92.5 {name=vbp dir=in}
T {vdd} -55 -115 0 0 0.15 0.15 {}
T {vss} -55 -95 0 0 0.15 0.15 {}
T {en} -55 -75 0 0 0.15 0.15 {}
T {en_n} -55 -55 0 0 0.15 0.15 {}
T {sel_a} -55 -35 0 0 0.15 0.15 {}
T {sel_a_n} -55 -15 0 0 0.15 0.15 {}
T {sel_b} -55 5 0 0 0.15 0.15 {}
T {sel_b_n} -55 25 0 0 0.15 0.15 {}
T {fg_a} -55 45 0 0 0.15 0.15 {}
T {fg_b} -55 65 0 0 0.15 0.15 {}
T {vbp} -55 85 0 0 0.15 0.15 {}
T {rb_out} 20 -5 0 0 0.15 0.15 {}
T {@name} -60 -145 0 0 0.2 0.2 {}
T {readback_buf} -60 135 0 0 0.2 0.2 {}

v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname q=@q age=@age age_temp=@age_temp loss_ratio=@loss_ratio tun_rate=@tun_rate cfg=@cfg release=@release"
template="name=x1 q=1276 age=0 age_temp=125 loss_ratio=1 tun_rate=5 cfg=1.45p release=0"
}
V {}
S {}
E {}
L 4 -40 -30 40 -30 {}
L 4 40 -30 40 30 {}
L 4 40 30 -40 30 {}
L 4 -40 30 -40 -30 {}
L 4 -60 -20 -40 -20 {}
L 4 -60 0 -40 0 {}
L 4 -60 20 -40 20 {}
L 4 40 0 60 0 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=fg dir=inout}
B 5 -62.5 -2.5 -57.5 2.5 {name=cg dir=inout}
B 5 -62.5 17.5 -57.5 22.5 {name=vss dir=inout}
B 5 57.5 -2.5 62.5 2.5 {name=tun dir=in}
T {fg} -35 -25 0 0 0.15 0.15 {}
T {cg} -35 -5 0 0 0.15 0.15 {}
T {vss} -35 15 0 0 0.15 0.15 {}
T {tun} 20 -5 0 0 0.15 0.15 {}
T {@name} -40 -45 0 0 0.2 0.2 {}
T {fg_store q=@q} -40 35 0 0 0.2 0.2 {}

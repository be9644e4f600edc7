v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Cross-coupled shifter. The hv pull-downs see only vddd at their gates,
so they must overpower the PMOS pair with 1.08 V of gate drive.} -400 -760 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=vddd}
C {devices/iopin.sym} -400 -650 0 0 {name=p2 lab=vdd}
C {devices/iopin.sym} -400 -620 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -400 -590 0 0 {name=p4 lab=a}
C {devices/opin.sym} -400 -560 0 0 {name=p5 lab=y}
C {devices/opin.sym} -400 -530 0 0 {name=p6 lab=yb}
T {vddd 1.08 < 1.2 < 1.32 V, vdd 3.0 < 3.3 < 3.6 V
y follows a at vdd swing, yb is its complement
no static current in either state} -400 -500 0 0 0.2 0.2 {}
T {complement of a on vddd,
sg13_lv as in the logic domain} 0 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -660 0 0 {name=Mi_p l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l1 lab=ab}
C {devices/lab_pin.sym} -20 -660 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l3 lab=vddd}
C {devices/lab_pin.sym} 20 -660 0 0 {name=l4 lab=vddd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Mi_n l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -530 0 0 {name=l5 lab=ab}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -500 0 0 {name=l8 lab=vss}
T {weak and long PMOS pair at 0.5u/1u, about 3x weaker
than a pull-down at ss, 3.0 V, 1.08 V and -40 C} 250 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 250 -660 0 0 {name=Mp_a l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -630 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 230 -660 0 0 {name=l10 lab=n2}
C {devices/lab_pin.sym} 270 -690 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 270 -660 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -660 0 0 {name=Mp_b l=1u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -630 0 0 {name=l13 lab=n2}
C {devices/lab_pin.sym} 430 -660 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 470 -690 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 470 -660 0 0 {name=l16 lab=vdd}
T {wide pull-downs at 4u/0.45u, since an hv Vth of up to 0.68 V
leaves 0.4 V of overdrive at 1.08 V and -40 C} 250 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 250 -500 0 0 {name=Mn_a l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 270 -530 0 0 {name=l17 lab=n1}
C {devices/lab_pin.sym} 230 -500 0 0 {name=l18 lab=a}
C {devices/lab_pin.sym} 270 -470 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 270 -500 0 0 {name=l20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -500 0 0 {name=Mn_b l=0.45u w=4u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -530 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 430 -500 0 0 {name=l22 lab=ab}
C {devices/lab_pin.sym} 470 -470 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 470 -500 0 0 {name=l24 lab=vss}
T {output inverters on vdd at 2u and 1u drive 50 fF,
a transmission gate or two, within 2 ns at every corner} 700 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -660 0 0 {name=Moy_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -630 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} 680 -660 0 0 {name=l26 lab=n1}
C {devices/lab_pin.sym} 720 -690 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 720 -660 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -500 0 0 {name=Moy_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -530 0 0 {name=l29 lab=y}
C {devices/lab_pin.sym} 680 -500 0 0 {name=l30 lab=n1}
C {devices/lab_pin.sym} 720 -470 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -660 0 0 {name=Mob_p l=0.45u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -630 0 0 {name=l33 lab=yb}
C {devices/lab_pin.sym} 880 -660 0 0 {name=l34 lab=n2}
C {devices/lab_pin.sym} 920 -690 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 920 -660 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -500 0 0 {name=Mob_n l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -530 0 0 {name=l37 lab=yb}
C {devices/lab_pin.sym} 880 -500 0 0 {name=l38 lab=n2}
C {devices/lab_pin.sym} 920 -470 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 920 -500 0 0 {name=l40 lab=vss}

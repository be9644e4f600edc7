v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Follower loop: the selected read device is the non-inverting input, rb_out drives the other input device.} -400 -960 0 0 0.2 0.2 {}
C {devices/iopin.sym} -400 -880 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -850 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 -790 0 0 {name=p4 lab=en_n}
C {devices/ipin.sym} -400 -760 0 0 {name=p5 lab=sel_a}
C {devices/ipin.sym} -400 -730 0 0 {name=p6 lab=sel_a_n}
C {devices/ipin.sym} -400 -700 0 0 {name=p7 lab=sel_b}
C {devices/ipin.sym} -400 -670 0 0 {name=p8 lab=sel_b_n}
C {devices/iopin.sym} -400 -640 0 0 {name=p9 lab=fg_a}
C {devices/iopin.sym} -400 -610 0 0 {name=p10 lab=fg_b}
C {devices/opin.sym} -400 -580 0 0 {name=p11 lab=rb_out}
C {devices/ipin.sym} -400 -550 0 0 {name=p12 lab=vbp}
T {vdd 3.0 < 3.3 (nom) < 3.6 V
en, sel: full-swing vdd logic, sel_a or sel_b high while en is high} -400 -500 0 0 0.2 0.2 {}
T {local bias copy, 1 uA a branch, so power-down never touches the shared vbp line} 0 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -840 0 0 {name=Mref l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -870 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -840 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -810 0 0 {name=l3 lab=ref}
C {devices/lab_pin.sym} 20 -840 0 0 {name=l4 lab=vdd}
T {1 uA, 1:1 with the 2u/2u bias reference} -80 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -720 0 0 {name=Mref_en l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -750 0 0 {name=l5 lab=ref}
C {devices/lab_pin.sym} -20 -720 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -690 0 0 {name=l7 lab=nb}
C {devices/lab_pin.sym} 20 -720 0 0 {name=l8 lab=vss}
T {series switch, opens the reference branch while off} -80 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -600 0 0 {name=Mnd l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -630 0 0 {name=l9 lab=nb}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l10 lab=nb}
C {devices/lab_pin.sym} 20 -570 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -600 0 0 {name=l12 lab=vss}
T {nb 0.79 V (0.88 V cold)} -80 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -600 0 0 {name=Mnm l=4u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -630 0 0 {name=l13 lab=pb}
C {devices/lab_pin.sym} 180 -600 0 0 {name=l14 lab=nb}
C {devices/lab_pin.sym} 220 -570 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 220 -600 0 0 {name=l16 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -840 0 0 {name=Mpd l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -870 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 180 -840 0 0 {name=l18 lab=pb}
C {devices/lab_pin.sym} 220 -810 0 0 {name=l19 lab=pb}
C {devices/lab_pin.sym} 220 -840 0 0 {name=l20 lab=vdd}
T {pb diode 2u/2u at 1 uA, pb 2.39 V, the same Vgs as vbp} 160 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -600 0 0 {name=Mpd_nb l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -630 0 0 {name=l21 lab=nb}
C {devices/lab_pin.sym} 380 -600 0 0 {name=l22 lab=en_n}
C {devices/lab_pin.sym} 420 -570 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -840 0 0 {name=Mpd_pb l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -870 0 0 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 380 -840 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 420 -810 0 0 {name=l27 lab=pb}
C {devices/lab_pin.sym} 420 -840 0 0 {name=l28 lab=vdd}
T {power-down pulls nb to vss and pb to vdd} 360 -920 0 0 0.2 0.2 {}
T {tail 2 uA, 2 units of 2u/2u: slew 2 uA / Cc = 1.3 V/us;
tail node 1.75 to 2.61 V for fg 0.3 to 1.5 V, 0.39 V left at 3.0 V cold} 700 -960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -840 0 0 {name=Mtail l=2u w=4u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -870 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 680 -840 0 0 {name=l30 lab=pb}
C {devices/lab_pin.sym} 720 -810 0 0 {name=l31 lab=tail}
C {devices/lab_pin.sym} 720 -840 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -840 0 0 {name=Mtail_off l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -870 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 880 -840 0 0 {name=l34 lab=en_n}
C {devices/lab_pin.sym} 920 -810 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 920 -840 0 0 {name=l36 lab=vss}
T {common source to vss while off,
so the read devices have no channel} 880 -920 0 0 0.2 0.2 {}
T {read devices and feedback device matched, 4u/2u, 1 uA:
8 um2 for 1.6 mV of Vth sigma, 23 fF of gate on each FG;
gm 9.5 uS, gm/Id 9 keeps slew above 1 V/us at 1 MHz GBW} 700 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -640 0 0 {name=Mrd_a l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -670 0 0 {name=l37 lab=tail}
C {devices/lab_pin.sym} 680 -640 0 0 {name=l38 lab=fg_a}
C {devices/lab_pin.sym} 720 -610 0 0 {name=l39 lab=dr_a}
C {devices/lab_pin.sym} 720 -640 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -640 0 0 {name=Mrd_b l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -670 0 0 {name=l41 lab=tail}
C {devices/lab_pin.sym} 880 -640 0 0 {name=l42 lab=fg_b}
C {devices/lab_pin.sym} 920 -610 0 0 {name=l43 lab=dr_b}
C {devices/lab_pin.sym} 920 -640 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -640 0 0 {name=Mfb l=2u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -670 0 0 {name=l45 lab=tail}
C {devices/lab_pin.sym} 1080 -640 0 0 {name=l46 lab=rb_out}
C {devices/lab_pin.sym} 1120 -610 0 0 {name=l47 lab=mir}
C {devices/lab_pin.sym} 1120 -640 0 0 {name=l48 lab=vdd}
T {n-well of all three at vdd} 1060 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -480 0 0 {name=Mda_off l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -510 0 0 {name=l49 lab=dr_a}
C {devices/lab_pin.sym} 680 -480 0 0 {name=l50 lab=en_n}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l52 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -480 0 0 {name=Mdb_off l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -510 0 0 {name=l53 lab=dr_b}
C {devices/lab_pin.sym} 880 -480 0 0 {name=l54 lab=en_n}
C {devices/lab_pin.sym} 920 -450 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 920 -480 0 0 {name=l56 lab=vss}
T {drain clamps while off, no node near an FG floats} 700 -420 0 0 0.2 0.2 {}
T {drain transmission gates, never on an FG;
make before break, a few kOhm on at 1 uA} 1300 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -840 0 0 {name=Msel_an l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -870 0 0 {name=l57 lab=dr_a}
C {devices/lab_pin.sym} 1280 -840 0 0 {name=l58 lab=sel_a}
C {devices/lab_pin.sym} 1320 -810 0 0 {name=l59 lab=out1}
C {devices/lab_pin.sym} 1320 -840 0 0 {name=l60 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -840 0 0 {name=Msel_ap l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -870 0 0 {name=l61 lab=dr_a}
C {devices/lab_pin.sym} 1430 -840 0 0 {name=l62 lab=sel_a_n}
C {devices/lab_pin.sym} 1470 -810 0 0 {name=l63 lab=out1}
C {devices/lab_pin.sym} 1470 -840 0 0 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -700 0 0 {name=Msel_bn l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -730 0 0 {name=l65 lab=dr_b}
C {devices/lab_pin.sym} 1280 -700 0 0 {name=l66 lab=sel_b}
C {devices/lab_pin.sym} 1320 -670 0 0 {name=l67 lab=out1}
C {devices/lab_pin.sym} 1320 -700 0 0 {name=l68 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -700 0 0 {name=Msel_bp l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1470 -730 0 0 {name=l69 lab=dr_b}
C {devices/lab_pin.sym} 1430 -700 0 0 {name=l70 lab=sel_b_n}
C {devices/lab_pin.sym} 1470 -670 0 0 {name=l71 lab=out1}
C {devices/lab_pin.sym} 1470 -700 0 0 {name=l72 lab=vdd}
T {mirror load 4u/8u, 1 uA a side, gm 8.5 uS:
32 um2 keeps its share of offset below the pair's;
mir 0.79 V, out1 0.73 V} 1300 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -480 0 0 {name=Mload_d l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1320 -510 0 0 {name=l73 lab=mir}
C {devices/lab_pin.sym} 1280 -480 0 0 {name=l74 lab=mir}
C {devices/lab_pin.sym} 1320 -450 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1320 -480 0 0 {name=l76 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -480 0 0 {name=Mload_o l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -510 0 0 {name=l77 lab=out1}
C {devices/lab_pin.sym} 1480 -480 0 0 {name=l78 lab=mir}
C {devices/lab_pin.sym} 1520 -450 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 1520 -480 0 0 {name=l80 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 -480 0 0 {name=Mout1_off l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -510 0 0 {name=l81 lab=out1}
C {devices/lab_pin.sym} 1680 -480 0 0 {name=l82 lab=en_n}
C {devices/lab_pin.sym} 1720 -450 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1720 -480 0 0 {name=l84 lab=vss}
T {holds the second stage off} 1660 -420 0 0 0.2 0.2 {}
T {second stage 18 uA, 18 units of 2u/2u:
sources 1.8 V/us into the 10 pF pin} 1900 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -840 0 0 {name=Mout l=2u w=36u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -870 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1880 -840 0 0 {name=l86 lab=pb}
C {devices/lab_pin.sym} 1920 -810 0 0 {name=l87 lab=rb_out}
C {devices/lab_pin.sym} 1920 -840 0 0 {name=l88 lab=vdd}
T {common source 20u/1u at 18 uA, gm 220 uS:
p2 = gm6 / 2 pi CL = 3.5 MHz, 3.7x GBW} 1900 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 -480 0 0 {name=Mcs l=1u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 -510 0 0 {name=l89 lab=rb_out}
C {devices/lab_pin.sym} 1880 -480 0 0 {name=l90 lab=out1}
C {devices/lab_pin.sym} 1920 -450 0 0 {name=l91 lab=vss}
C {devices/lab_pin.sym} 1920 -480 0 0 {name=l92 lab=vss}
T {Cc 1.5 pF: GBW = gm1 / 2 pi Cc = 1 MHz;
Rz 10 kOhm, over 1/gm6 = 4.6 kOhm,
puts the zero in the left half plane} 2100 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2100 -840 0 0 {name=Rz w=1e-6 l=38e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -870 0 0 {name=l93 lab=out1}
C {devices/lab_pin.sym} 2100 -810 0 0 {name=l94 lab=zc}
T {Cc as four 15.8 um units in parallel, since the kit's capacitor cell stops at 30 um} 2100 -600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 -700 0 0 {name=Cc_1 model=cap_cmim w=15.8e-6 l=15.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2100 -730 0 0 {name=l95 lab=zc}
C {devices/lab_pin.sym} 2100 -670 0 0 {name=l96 lab=rb_out}
C {sg13g2_pr/cap_cmim.sym} 2200 -700 0 0 {name=Cc_2 model=cap_cmim w=15.8e-6 l=15.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 -730 0 0 {name=l202 lab=zc}
C {devices/lab_pin.sym} 2200 -670 0 0 {name=l203 lab=rb_out}
C {sg13g2_pr/cap_cmim.sym} 2300 -700 0 0 {name=Cc_3 model=cap_cmim w=15.8e-6 l=15.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -730 0 0 {name=l204 lab=zc}
C {devices/lab_pin.sym} 2300 -670 0 0 {name=l205 lab=rb_out}
C {sg13g2_pr/cap_cmim.sym} 2400 -700 0 0 {name=Cc_4 model=cap_cmim w=15.8e-6 l=15.8e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -730 0 0 {name=l206 lab=zc}
C {devices/lab_pin.sym} 2400 -670 0 0 {name=l207 lab=rb_out}
T {dummy resistors beside Rz, both ends on vss} 2300 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2300 -840 0 0 {name=Rdum_1 w=1e-6 l=38e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2300 -870 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 2300 -810 0 0 {name=l211 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 -840 0 0 {name=Rdum_2 w=1e-6 l=38e-6 model=rppd body=vss b=0 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 2400 -870 0 0 {name=l212 lab=vss}
C {devices/lab_pin.sym} 2400 -810 0 0 {name=l213 lab=vss}

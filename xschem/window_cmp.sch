v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Trip point within 10 mV of ref from 0.3 to 1.5 V, about 3 uA with en high, none with en low.} -400 -880 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -800 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -770 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 -740 0 0 {name=p3 lab=vddd}
C {devices/ipin.sym} -400 -710 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -400 -680 0 0 {name=p5 lab=vbp}
C {devices/ipin.sym} -400 -650 0 0 {name=p6 lab=in}
C {devices/ipin.sym} -400 -620 0 0 {name=p7 lab=ref}
C {devices/opin.sym} -400 -590 0 0 {name=p8 lab=cmp}
T {vdd 3.0 < 3.3 < 3.6 V, vddd 1.08 < 1.2 < 1.32 V
in, ref 0.3 to 1.5 V
vbp: 1 uA in a 2u/2u PMOS at vdd} -400 -540 0 0 0.2 0.2 {}
T {enable complement, no static current} 0 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=Mpd_inv_p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l3 lab=en_b}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=Mpd_inv_n l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l5 lab=en_b}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l8 lab=vss}
T {tail 2 uA: two 2u/2u units of the bias reference
about 0.6 V of source-drain left at in = 1.5 V, cold, 3.0 V} 300 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -780 0 0 {name=Mtail1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -810 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 280 -780 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 320 -750 0 0 {name=l11 lab=tsw}
C {devices/lab_pin.sym} 320 -780 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -780 0 0 {name=Mtail2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -810 0 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 430 -780 0 0 {name=l14 lab=vbp}
C {devices/lab_pin.sym} 470 -750 0 0 {name=l15 lab=tsw}
C {devices/lab_pin.sym} 470 -780 0 0 {name=l16 lab=vdd}
T {tail switch, about 30 mV drop at 2 uA
opens the tail with en low} 600 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -780 0 0 {name=Mpd_tail l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -810 0 0 {name=l17 lab=tsw}
C {devices/lab_pin.sym} 580 -780 0 0 {name=l18 lab=en_b}
C {devices/lab_pin.sym} 620 -750 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 620 -780 0 0 {name=l20 lab=vdd}
T {input pair, two pair_width/4u units a side for a common-centroid array
at 10u: 1 uA a side, gm 13 uS a side, A1 about 560 with the load
sigma of dVt 0.7 mV from 4.5 mV um over 80 um2 a side
well at the common source, |Vgs| about 0.74 V
at 2.5u for the recalibration comparator on OUT: 20 um2 a side,
86 fF on in while off instead of 337 fF, trip sigma about 2 mV} 0 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -460 0 0 {name=Min1 l=4u w=\{pair_width\} ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -490 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} -20 -460 0 0 {name=l22 lab=in}
C {devices/lab_pin.sym} 20 -430 0 0 {name=l23 lab=dl}
C {devices/lab_pin.sym} 20 -460 0 0 {name=l24 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -460 0 0 {name=Min2 l=4u w=\{pair_width\} ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -490 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 130 -460 0 0 {name=l26 lab=in}
C {devices/lab_pin.sym} 170 -430 0 0 {name=l27 lab=dl}
C {devices/lab_pin.sym} 170 -460 0 0 {name=l28 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -460 0 0 {name=Mref1 l=4u w=\{pair_width\} ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -490 0 0 {name=l29 lab=tail}
C {devices/lab_pin.sym} 280 -460 0 0 {name=l30 lab=ref}
C {devices/lab_pin.sym} 320 -430 0 0 {name=l31 lab=o1}
C {devices/lab_pin.sym} 320 -460 0 0 {name=l32 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -460 0 0 {name=Mref2 l=4u w=\{pair_width\} ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -490 0 0 {name=l33 lab=tail}
C {devices/lab_pin.sym} 430 -460 0 0 {name=l34 lab=ref}
C {devices/lab_pin.sym} 470 -430 0 0 {name=l35 lab=o1}
C {devices/lab_pin.sym} 470 -460 0 0 {name=l36 lab=tail}
T {mirror load, two 4u/8u units a side, dl and o1 at 0.71 V at balance
Vgs low enough that the pair keeps 0.3 V of source-drain at in = 0.3 V, 125 C
gm 11 uS a side, so its 1.2 mV of dVt counts 1 mV at the input
offset sigma about 1.2 mV with the pair} 0 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=Mload_d1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l37 lab=dl}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l38 lab=dl}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -260 0 0 {name=Mload_d2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -290 0 0 {name=l41 lab=dl}
C {devices/lab_pin.sym} 130 -260 0 0 {name=l42 lab=dl}
C {devices/lab_pin.sym} 170 -230 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 170 -260 0 0 {name=l44 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -260 0 0 {name=Mload_o1 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -290 0 0 {name=l45 lab=o1}
C {devices/lab_pin.sym} 280 -260 0 0 {name=l46 lab=dl}
C {devices/lab_pin.sym} 320 -230 0 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 320 -260 0 0 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -260 0 0 {name=Mload_o2 l=8u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -290 0 0 {name=l49 lab=o1}
C {devices/lab_pin.sym} 430 -260 0 0 {name=l50 lab=dl}
C {devices/lab_pin.sym} 470 -230 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 470 -260 0 0 {name=l52 lab=vss}
T {clamps o1 low with en low} 600 -320 0 0 0.2 0.2 {}
T {pulls the common source and well of the pair to vss while off, so no node floats} 1400 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -260 0 0 {name=Mpd_tail_n l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -290 0 0 {name=l90 lab=tail}
C {devices/lab_pin.sym} 1380 -260 0 0 {name=l91 lab=en_b}
C {devices/lab_pin.sym} 1420 -230 0 0 {name=l92 lab=vss}
C {devices/lab_pin.sym} 1420 -260 0 0 {name=l93 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -260 0 0 {name=Mpd_o1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -290 0 0 {name=l53 lab=o1}
C {devices/lab_pin.sym} 580 -260 0 0 {name=l54 lab=en_b}
C {devices/lab_pin.sym} 620 -230 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 620 -260 0 0 {name=l56 lab=vss}
T {second stage 1 uA, one 2u/2u unit} 800 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -780 0 0 {name=Msrc2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -810 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 780 -780 0 0 {name=l58 lab=vbp}
C {devices/lab_pin.sym} 820 -750 0 0 {name=l59 lab=o2}
C {devices/lab_pin.sym} 820 -780 0 0 {name=l60 lab=vdd}
T {holds o2 at vdd, so cmp low, with en low} 950 -840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 950 -780 0 0 {name=Mpd_o2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 970 -810 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 930 -780 0 0 {name=l62 lab=en}
C {devices/lab_pin.sym} 970 -750 0 0 {name=l63 lab=o2}
C {devices/lab_pin.sym} 970 -780 0 0 {name=l64 lab=vdd}
T {gain stage 2u/2u, W/L of the load side, so 1 uA at the load Vgs
and it trips with o1 near dl; small gate keeps o1 near 100 fF for speed} 800 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -260 0 0 {name=Mgain l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 820 -290 0 0 {name=l65 lab=o2}
C {devices/lab_pin.sym} 780 -260 0 0 {name=l66 lab=o1}
C {devices/lab_pin.sym} 820 -230 0 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 820 -260 0 0 {name=l68 lab=vss}
T {output inverter on vddd, hv devices because o2 swings to vdd
PMOS twice as wide for |Vth| 0.82 V on 1.08 V, cold} 1150 -880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -780 0 0 {name=Mout_p l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 -810 0 0 {name=l69 lab=vddd}
C {devices/lab_pin.sym} 1130 -780 0 0 {name=l70 lab=o2}
C {devices/lab_pin.sym} 1170 -750 0 0 {name=l71 lab=cmp}
C {devices/lab_pin.sym} 1170 -780 0 0 {name=l72 lab=vddd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -680 0 0 {name=Mout_n l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1170 -710 0 0 {name=l73 lab=cmp}
C {devices/lab_pin.sym} 1130 -680 0 0 {name=l74 lab=o2}
C {devices/lab_pin.sym} 1170 -650 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1170 -680 0 0 {name=l76 lab=vss}

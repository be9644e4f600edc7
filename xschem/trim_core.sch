v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Pair current is the tail plus both replica currents, less both shunt currents, so it holds as the differential trim moves.} -400 -760 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -680 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -650 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -620 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -590 0 0 {name=p4 lab=inm}
C {devices/opin.sym} -400 -560 0 0 {name=p5 lab=out1}
C {devices/iopin.sym} -400 -530 0 0 {name=p6 lab=fg_a}
C {devices/iopin.sym} -400 -500 0 0 {name=p7 lab=fg_b}
C {devices/iopin.sym} -400 -470 0 0 {name=p8 lab=cg}
C {devices/ipin.sym} -400 -440 0 0 {name=p9 lab=vbp}

T {tail 12 uA: 12x the 2u/2u bias reference, gm1 for 5 MHz at slow} 0 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -640 0 0 {name=Mtail l=2u w=24u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -640 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 -640 0 0 {name=l4 lab=vdd}

T {replica mirror 1:1, adds both replica currents to the tail} 300 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -640 0 0 {name=Mrep_d l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -670 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 280 -640 0 0 {name=l6 lab=rep}
C {devices/lab_pin.sym} 320 -610 0 0 {name=l7 lab=rep}
C {devices/lab_pin.sym} 320 -640 0 0 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -640 0 0 {name=Mrep_t l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -670 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 480 -640 0 0 {name=l10 lab=rep}
C {devices/lab_pin.sym} 520 -610 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 520 -640 0 0 {name=l12 lab=vdd}

T {input pair, two 20u/1u units a side for a common-centroid array;
gm about 90 uS at 5.4 uA, well tied to the common source} 0 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -440 0 0 {name=Minp1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -470 0 0 {name=l13 lab=tail}
C {devices/lab_pin.sym} -20 -440 0 0 {name=l14 lab=inp}
C {devices/lab_pin.sym} 20 -410 0 0 {name=l15 lab=out1}
C {devices/lab_pin.sym} 20 -440 0 0 {name=l16 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -440 0 0 {name=Minp2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -470 0 0 {name=l17 lab=tail}
C {devices/lab_pin.sym} 130 -440 0 0 {name=l18 lab=inp}
C {devices/lab_pin.sym} 170 -410 0 0 {name=l19 lab=out1}
C {devices/lab_pin.sym} 170 -440 0 0 {name=l20 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -440 0 0 {name=Minm1 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 320 -470 0 0 {name=l21 lab=tail}
C {devices/lab_pin.sym} 280 -440 0 0 {name=l22 lab=inm}
C {devices/lab_pin.sym} 320 -410 0 0 {name=l23 lab=mir}
C {devices/lab_pin.sym} 320 -440 0 0 {name=l24 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -440 0 0 {name=Minm2 l=1u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -470 0 0 {name=l25 lab=tail}
C {devices/lab_pin.sym} 430 -440 0 0 {name=l26 lab=inm}
C {devices/lab_pin.sym} 470 -410 0 0 {name=l27 lab=mir}
C {devices/lab_pin.sym} 470 -440 0 0 {name=l28 lab=tail}

T {mirror load, 6u/3u for Vgs near 0.8 V at 6 uA, which keeps every shunt saturated
at the top of its window; the area holds the load's share of offset sigma near 1 mV} 0 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=Mload_d l=3u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l29 lab=mir}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l30 lab=mir}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l32 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -260 0 0 {name=Mload_o l=3u w=6u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -290 0 0 {name=l33 lab=out1}
C {devices/lab_pin.sym} 180 -260 0 0 {name=l34 lab=mir}
C {devices/lab_pin.sym} 220 -230 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 220 -260 0 0 {name=l36 lab=vss}

T {FG cell a: shunt on out1 and its replica, 1u/5u for 52 mV of offset per volt of differential
trim at V0 = 0.88 V, where the residual sweep over V0 has its least worst case} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -60 0 0 {name=Mshunt_a l=5.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l37 lab=out1}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l38 lab=fg_a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -60 0 0 {name=Mrep_a l=5.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -90 0 0 {name=l41 lab=rep}
C {devices/lab_pin.sym} 130 -60 0 0 {name=l42 lab=fg_a}
C {devices/lab_pin.sym} 170 -30 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 170 -60 0 0 {name=l44 lab=vss}
T {30x30 um, 1.35 pF, over 10x the gates on the FG} 250 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -60 0 0 {name=Cfg_a model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -90 0 0 {name=l45 lab=fg_a}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l46 lab=cg}

T {FG cell b, mirrored: shunt on the diode side of the load} 500 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -60 0 0 {name=Mshunt_b l=5.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -90 0 0 {name=l47 lab=mir}
C {devices/lab_pin.sym} 480 -60 0 0 {name=l48 lab=fg_b}
C {devices/lab_pin.sym} 520 -30 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 520 -60 0 0 {name=l50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -60 0 0 {name=Mrep_b l=5.0u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -90 0 0 {name=l51 lab=rep}
C {devices/lab_pin.sym} 630 -60 0 0 {name=l52 lab=fg_b}
C {devices/lab_pin.sym} 670 -30 0 0 {name=l53 lab=vss}
C {devices/lab_pin.sym} 670 -60 0 0 {name=l54 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 800 -60 0 0 {name=Cfg_b model=cap_cmim w=30e-6 l=30e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 800 -90 0 0 {name=l55 lab=fg_b}
C {devices/lab_pin.sym} 800 -30 0 0 {name=l56 lab=cg}

T {wire loads come from the drawn core (layout/trim_core.tcl)} 0 60 0 0 0.2 0.2 {}

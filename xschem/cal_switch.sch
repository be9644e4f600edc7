v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ties the amplifier's inverting gate to inm (open low) or inp (open high).
A latch of two NOR gates breaks one transmission gate before it makes the other,
whatever the skew between open and open_n.} -400 -1000 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -880 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -850 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -820 0 0 {name=p3 lab=open}
C {devices/ipin.sym} -400 -790 0 0 {name=p4 lab=open_n}
C {devices/iopin.sym} -400 -760 0 0 {name=p5 lab=inp}
C {devices/iopin.sym} -400 -730 0 0 {name=p6 lab=inm}
C {devices/iopin.sym} -400 -700 0 0 {name=p7 lab=gate}
T {vdd 3.0 < 3.3 < 3.6 V, inp and inm 0.3 to 1.5 V
open and open_n from level_up, skewed by a few ns
gate carries MOS gates only, about 0.15 pF, no DC current
no static current in either state} -400 -640 0 0 0.2 0.2 {}
T {NOR of open and en_inp, rises only once the other side is off
no static current} 0 -920 0 0 0.2 0.2 {}
T {short input device
about 3 fF on open} 0 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -800 0 0 {name=Mnor_inm_in l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -830 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -800 0 0 {name=l2 lab=open}
C {devices/lab_pin.sym} 20 -770 0 0 {name=l3 lab=stack_inm}
C {devices/lab_pin.sym} 20 -800 0 0 {name=l4 lab=vdd}
T {0.5u/4u pull-up sets the make delay,
gap 0.7 ns at fast, 1.2 ns at tt, 2.0 ns at slow} 150 -870 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -730 0 0 {name=Mnor_inm_fb l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -760 0 0 {name=l5 lab=stack_inm}
C {devices/lab_pin.sym} 130 -730 0 0 {name=l6 lab=en_inp}
C {devices/lab_pin.sym} 170 -700 0 0 {name=l7 lab=nor_inm}
C {devices/lab_pin.sym} 170 -730 0 0 {name=l8 lab=vdd}
T {pull-downs break in under 1 ns
about 0.2 mA into 25 fF} 0 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -580 0 0 {name=Mnor_inm_na l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -610 0 0 {name=l9 lab=nor_inm}
C {devices/lab_pin.sym} -20 -580 0 0 {name=l10 lab=open}
C {devices/lab_pin.sym} 20 -550 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -580 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -580 0 0 {name=Mnor_inm_nb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -610 0 0 {name=l13 lab=nor_inm}
C {devices/lab_pin.sym} 130 -580 0 0 {name=l14 lab=en_inp}
C {devices/lab_pin.sym} 170 -550 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 170 -580 0 0 {name=l16 lab=vss}
T {en_inm_b drives the PMOS gate of the TG
en_inm drives its NMOS gate and the other NOR,
so the other side waits until this NMOS is off} 500 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -800 0 0 {name=Minv_inm_b_p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -830 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 480 -800 0 0 {name=l22 lab=nor_inm}
C {devices/lab_pin.sym} 520 -770 0 0 {name=l23 lab=en_inm_b}
C {devices/lab_pin.sym} 520 -800 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -580 0 0 {name=Minv_inm_b_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -610 0 0 {name=l25 lab=en_inm_b}
C {devices/lab_pin.sym} 480 -580 0 0 {name=l26 lab=nor_inm}
C {devices/lab_pin.sym} 520 -550 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 520 -580 0 0 {name=l28 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -800 0 0 {name=Minv_inm_p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -830 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 630 -800 0 0 {name=l30 lab=en_inm_b}
C {devices/lab_pin.sym} 670 -770 0 0 {name=l31 lab=en_inm}
C {devices/lab_pin.sym} 670 -800 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -580 0 0 {name=Minv_inm_n l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -610 0 0 {name=l33 lab=en_inm}
C {devices/lab_pin.sym} 630 -580 0 0 {name=l34 lab=en_inm_b}
C {devices/lab_pin.sym} 670 -550 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 670 -580 0 0 {name=l36 lab=vss}
T {Minv_inm_n is 1u long, so en_inm falls over about 1 ns
and most of the NMOS channel charge leaves through inm} 500 -510 0 0 0.2 0.2 {}
T {TG inm to gate, NMOS 4u/0.45u and PMOS 4u/0.45u
on-resistance at most 1.50 kOhm from 0.5 to 1.5 V, slow at 1.5 V
pole with 0.15 pF at 556 MHz at slow, so about 0.8 deg at 8 MHz
NMOS carries the low half, PMOS helps near 1.5 V
the switch and its dummies add 26 to 54 fF on inm and gate} 900 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -800 0 0 {name=Mtg_inm_n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -830 0 0 {name=l37 lab=inm}
C {devices/lab_pin.sym} 880 -800 0 0 {name=l38 lab=en_inm}
C {devices/lab_pin.sym} 920 -770 0 0 {name=l39 lab=gate}
C {devices/lab_pin.sym} 920 -800 0 0 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -800 0 0 {name=Mtg_inm_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -830 0 0 {name=l41 lab=gate}
C {devices/lab_pin.sym} 1030 -800 0 0 {name=l42 lab=en_inm_b}
C {devices/lab_pin.sym} 1070 -770 0 0 {name=l43 lab=inm}
C {devices/lab_pin.sym} 1070 -800 0 0 {name=l44 lab=vdd}
T {NOR of open_n and en_inm, rises only once the other side is off
no static current} 0 -420 0 0 0.2 0.2 {}
T {short input device
about 3 fF on open_n} 0 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=Mnor_inp_in l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -330 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l46 lab=open_n}
C {devices/lab_pin.sym} 20 -270 0 0 {name=l47 lab=stack_inp}
C {devices/lab_pin.sym} 20 -300 0 0 {name=l48 lab=vdd}
T {0.5u/4u pull-up sets the make delay,
gap 0.7 ns at fast, 1.2 ns at tt, 2.0 ns at slow} 150 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -230 0 0 {name=Mnor_inp_fb l=4u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -260 0 0 {name=l49 lab=stack_inp}
C {devices/lab_pin.sym} 130 -230 0 0 {name=l50 lab=en_inm}
C {devices/lab_pin.sym} 170 -200 0 0 {name=l51 lab=nor_inp}
C {devices/lab_pin.sym} 170 -230 0 0 {name=l52 lab=vdd}
T {pull-downs break in under 1 ns
about 0.2 mA into 25 fF} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=Mnor_inp_na l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -110 0 0 {name=l53 lab=nor_inp}
C {devices/lab_pin.sym} -20 -80 0 0 {name=l54 lab=open_n}
C {devices/lab_pin.sym} 20 -50 0 0 {name=l55 lab=vss}
C {devices/lab_pin.sym} 20 -80 0 0 {name=l56 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -80 0 0 {name=Mnor_inp_nb l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -110 0 0 {name=l57 lab=nor_inp}
C {devices/lab_pin.sym} 130 -80 0 0 {name=l58 lab=en_inm}
C {devices/lab_pin.sym} 170 -50 0 0 {name=l59 lab=vss}
C {devices/lab_pin.sym} 170 -80 0 0 {name=l60 lab=vss}
T {en_inp_b drives the PMOS gate of the TG
en_inp drives its NMOS gate and the other NOR,
so the other side waits until this NMOS is off} 500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -300 0 0 {name=Minv_inp_b_p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -330 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 480 -300 0 0 {name=l66 lab=nor_inp}
C {devices/lab_pin.sym} 520 -270 0 0 {name=l67 lab=en_inp_b}
C {devices/lab_pin.sym} 520 -300 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -80 0 0 {name=Minv_inp_b_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 -110 0 0 {name=l69 lab=en_inp_b}
C {devices/lab_pin.sym} 480 -80 0 0 {name=l70 lab=nor_inp}
C {devices/lab_pin.sym} 520 -50 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 520 -80 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 650 -300 0 0 {name=Minv_inp_p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -330 0 0 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 630 -300 0 0 {name=l74 lab=en_inp_b}
C {devices/lab_pin.sym} 670 -270 0 0 {name=l75 lab=en_inp}
C {devices/lab_pin.sym} 670 -300 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 650 -80 0 0 {name=Minv_inp_n l=1u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 670 -110 0 0 {name=l77 lab=en_inp}
C {devices/lab_pin.sym} 630 -80 0 0 {name=l78 lab=en_inp_b}
C {devices/lab_pin.sym} 670 -50 0 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 670 -80 0 0 {name=l80 lab=vss}
T {Minv_inp_n is 1u long, so en_inp falls over about 1 ns
and most of the NMOS channel charge leaves through inp} 500 -10 0 0 0.2 0.2 {}
T {TG inp to gate, NMOS 4u/0.45u and PMOS 4u/0.45u
on-resistance at most 1.50 kOhm from 0.5 to 1.5 V, slow at 1.5 V
pole with 0.15 pF at 556 MHz at slow, so about 0.8 deg at 8 MHz
NMOS carries the low half, PMOS helps near 1.5 V
the switch and its dummies add 26 to 54 fF on inm and gate} 900 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -300 0 0 {name=Mtg_inp_n l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -330 0 0 {name=l81 lab=inp}
C {devices/lab_pin.sym} 880 -300 0 0 {name=l82 lab=en_inp}
C {devices/lab_pin.sym} 920 -270 0 0 {name=l83 lab=gate}
C {devices/lab_pin.sym} 920 -300 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1050 -300 0 0 {name=Mtg_inp_p l=0.45u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -330 0 0 {name=l85 lab=gate}
C {devices/lab_pin.sym} 1030 -300 0 0 {name=l86 lab=en_inp_b}
C {devices/lab_pin.sym} 1070 -270 0 0 {name=l87 lab=inp}
C {devices/lab_pin.sym} 1070 -300 0 0 {name=l88 lab=vdd}
T {A switch made with open_n rising before open falls, or the other way round,
holds both NOR outputs low for the skew, so neither TG is on.
Each dip on gate is undone within 4 ns at tt and 6 ns at slow. Its integral stays
within 25 mV ns, 4 uV of decision error, at every corner from 0.5 to 1.5 V.} 0 120 0 0 0.2 0.2 {}
T {dum_inm rises as en_inm falls, within 0.3 ns of the cut-off of Mtg_inm_n} 1200 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -800 0 0 {name=Mdum_inm_inv_p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -830 0 0 {name=ld1 lab=vdd}
C {devices/lab_pin.sym} 1180 -800 0 0 {name=ld2 lab=en_inm}
C {devices/lab_pin.sym} 1220 -770 0 0 {name=ld3 lab=dum_inm}
C {devices/lab_pin.sym} 1220 -800 0 0 {name=ld4 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -580 0 0 {name=Mdum_inm_inv_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -610 0 0 {name=ld5 lab=dum_inm}
C {devices/lab_pin.sym} 1180 -580 0 0 {name=ld6 lab=en_inm}
C {devices/lab_pin.sym} 1220 -550 0 0 {name=ld7 lab=vss}
C {devices/lab_pin.sym} 1220 -580 0 0 {name=ld8 lab=vss}
T {dummy 1.75u/0.45u, source and drain on gate
draws back the charge that Mtg_inm_n leaves on gate
2u overcorrects at 1.5 V at slow, 1.5u undercorrects at 0.5 V at fast
about 3 fF on gate while on} 1400 -920 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -800 0 0 {name=Mdum_inm l=0.45u w=1.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -830 0 0 {name=ld9 lab=gate}
C {devices/lab_pin.sym} 1380 -800 0 0 {name=ld10 lab=dum_inm}
C {devices/lab_pin.sym} 1420 -770 0 0 {name=ld11 lab=gate}
C {devices/lab_pin.sym} 1420 -800 0 0 {name=ld12 lab=vss}
T {dum_inp rises as en_inp falls, within 0.3 ns of the cut-off of Mtg_inp_n} 1200 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=Mdum_inp_inv_p l=0.45u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -330 0 0 {name=ld21 lab=vdd}
C {devices/lab_pin.sym} 1180 -300 0 0 {name=ld22 lab=en_inp}
C {devices/lab_pin.sym} 1220 -270 0 0 {name=ld23 lab=dum_inp}
C {devices/lab_pin.sym} 1220 -300 0 0 {name=ld24 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -80 0 0 {name=Mdum_inp_inv_n l=0.45u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -110 0 0 {name=ld25 lab=dum_inp}
C {devices/lab_pin.sym} 1180 -80 0 0 {name=ld26 lab=en_inp}
C {devices/lab_pin.sym} 1220 -50 0 0 {name=ld27 lab=vss}
C {devices/lab_pin.sym} 1220 -80 0 0 {name=ld28 lab=vss}
T {dummy 1.75u/0.45u, source and drain on gate
draws back the charge that Mtg_inp_n leaves on gate
2u overcorrects at 1.5 V at slow, 1.5u undercorrects at 0.5 V at fast
about 3 fF on gate while on} 1400 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -300 0 0 {name=Mdum_inp l=0.45u w=1.75u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1420 -330 0 0 {name=ld29 lab=gate}
C {devices/lab_pin.sym} 1380 -300 0 0 {name=ld30 lab=dum_inp}
C {devices/lab_pin.sym} 1420 -270 0 0 {name=ld31 lab=gate}
C {devices/lab_pin.sym} 1420 -300 0 0 {name=ld32 lab=vss}

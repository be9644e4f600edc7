v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Beta multiplier with the resistor under the wide PMOS, so gm of the 2u/2u diode is set by Rref alone
and the bias current rises with temperature about as mobility falls.} -400 -1200 0 0 0.25 0.25 {}
C {devices/iopin.sym} -400 -920 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -890 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -860 0 0 {name=p3 lab=en}
C {devices/opin.sym} -400 -830 0 0 {name=p4 lab=vbp}
C {devices/opin.sym} -400 -800 0 0 {name=p5 lab=vbn}
T {vdd 3.0 < 3.3 < 3.6 V, en in the vdd domain
vbp about 2.40 V at tt (Vsg 0.90 V), vbn about 0.72 V
supply 4.9 uA at tt, 1.9 + 1.9 in the core and 1.0 in the vbn branch, start-up off
vdd less vbp 0.95 V at ss, 3.0 V, -40 C, leaving 2 V for the consumers} -400 -640 0 0 0.2 0.2 {}
T {diode side 1.9 uA in two 2u/2u units like every consumer,
so a 2u/2u mirror of vbp carries 1.0 uA at tt,
0.78 uA at -40 C and 1.35 uA at 125 C} 0 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -880 0 0 {name=Mp1_1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -850 0 0 {name=l1 lab=vbp}
C {devices/lab_pin.sym} -20 -880 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -910 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -880 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 -880 0 0 {name=Mp1_2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -850 0 0 {name=l5 lab=vbp}
C {devices/lab_pin.sym} 130 -880 0 0 {name=l6 lab=vbp}
C {devices/lab_pin.sym} 170 -910 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 170 -880 0 0 {name=l8 lab=vdd}
T {l=8u holds the loop against the supply,
2.5 % from 3.0 to 3.6 V against 9 % with l=2u} 0 -800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -700 0 0 {name=Mn1_1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -730 0 0 {name=l9 lab=vbp}
C {devices/lab_pin.sym} -20 -700 0 0 {name=l10 lab=nd}
C {devices/lab_pin.sym} 20 -670 0 0 {name=l11 lab=vss}
C {devices/lab_pin.sym} 20 -700 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 -700 0 0 {name=Mn1_2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 170 -730 0 0 {name=l13 lab=vbp}
C {devices/lab_pin.sym} 130 -700 0 0 {name=l14 lab=nd}
C {devices/lab_pin.sym} 170 -670 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 170 -700 0 0 {name=l16 lab=vss}
T {Rref 46 kOhm in 172 squares of rppd sets 1.9 uA per branch and gm of Mp1 near 2(1-1/sqrt(4))/Rref} 400 -1100 0 0 0.2 0.2 {}
T {Rref drawn as ten equal series bars of 16.96 um on the 10 nm grid of the PCell, 169.6 squares in all,
joined by metal. The heads of the nine added joints stand in for the 2.4 squares taken off, so the
current at tt stays within 0.1 % of that of one 172 um bar. Rdummy_1 and Rdummy_2 end the row of bars.} 1300 -1120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -980 0 0 {name=Rref_1 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1400 -1010 0 0 {name=l200 lab=vdd}
C {devices/lab_pin.sym} 1400 -950 0 0 {name=l201 lab=ref1}
C {sg13g2_pr/rppd.sym} 1500 -980 0 0 {name=Rref_2 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1500 -1010 0 0 {name=l202 lab=ref1}
C {devices/lab_pin.sym} 1500 -950 0 0 {name=l203 lab=ref2}
C {sg13g2_pr/rppd.sym} 1600 -980 0 0 {name=Rref_3 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1600 -1010 0 0 {name=l204 lab=ref2}
C {devices/lab_pin.sym} 1600 -950 0 0 {name=l205 lab=ref3}
C {sg13g2_pr/rppd.sym} 1700 -980 0 0 {name=Rref_4 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1700 -1010 0 0 {name=l206 lab=ref3}
C {devices/lab_pin.sym} 1700 -950 0 0 {name=l207 lab=ref4}
C {sg13g2_pr/rppd.sym} 1800 -980 0 0 {name=Rref_5 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1800 -1010 0 0 {name=l208 lab=ref4}
C {devices/lab_pin.sym} 1800 -950 0 0 {name=l209 lab=ref5}
C {sg13g2_pr/rppd.sym} 1900 -980 0 0 {name=Rref_6 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1900 -1010 0 0 {name=l210 lab=ref5}
C {devices/lab_pin.sym} 1900 -950 0 0 {name=l211 lab=ref6}
C {sg13g2_pr/rppd.sym} 2000 -980 0 0 {name=Rref_7 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2000 -1010 0 0 {name=l212 lab=ref6}
C {devices/lab_pin.sym} 2000 -950 0 0 {name=l213 lab=ref7}
C {sg13g2_pr/rppd.sym} 2100 -980 0 0 {name=Rref_8 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2100 -1010 0 0 {name=l214 lab=ref7}
C {devices/lab_pin.sym} 2100 -950 0 0 {name=l215 lab=ref8}
C {sg13g2_pr/rppd.sym} 2200 -980 0 0 {name=Rref_9 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2200 -1010 0 0 {name=l216 lab=ref8}
C {devices/lab_pin.sym} 2200 -950 0 0 {name=l217 lab=ref9}
C {sg13g2_pr/rppd.sym} 2300 -980 0 0 {name=Rref_10 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2300 -1010 0 0 {name=l218 lab=ref9}
C {devices/lab_pin.sym} 2300 -950 0 0 {name=l219 lab=rs}
C {sg13g2_pr/rppd.sym} 1300 -980 0 0 {name=Rdummy_1 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 1300 -1010 0 0 {name=l220 lab=vss}
C {devices/lab_pin.sym} 1300 -950 0 0 {name=l221 lab=vss}
C {sg13g2_pr/rppd.sym} 2400 -980 0 0 {name=Rdummy_2 w=1e-6 l=16.96e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 2400 -1010 0 0 {name=l222 lab=vss}
C {devices/lab_pin.sym} 2400 -950 0 0 {name=l223 lab=vss}
T {K = 4 with four 2u/2u units against two, bodies at rs against body effect
85 mV across Rref} 450 -930 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 450 -860 0 0 {name=Mp2_1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -830 0 0 {name=l19 lab=nd}
C {devices/lab_pin.sym} 430 -860 0 0 {name=l20 lab=vbp}
C {devices/lab_pin.sym} 470 -890 0 0 {name=l21 lab=rs}
C {devices/lab_pin.sym} 470 -860 0 0 {name=l22 lab=rs}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -860 0 0 {name=Mp2_2 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -830 0 0 {name=l23 lab=nd}
C {devices/lab_pin.sym} 580 -860 0 0 {name=l24 lab=vbp}
C {devices/lab_pin.sym} 620 -890 0 0 {name=l25 lab=rs}
C {devices/lab_pin.sym} 620 -860 0 0 {name=l26 lab=rs}
C {sg13g2_pr/sg13_hv_pmos.sym} 750 -860 0 0 {name=Mp2_3 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 770 -830 0 0 {name=l27 lab=nd}
C {devices/lab_pin.sym} 730 -860 0 0 {name=l28 lab=vbp}
C {devices/lab_pin.sym} 770 -890 0 0 {name=l29 lab=rs}
C {devices/lab_pin.sym} 770 -860 0 0 {name=l30 lab=rs}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -860 0 0 {name=Mp2_4 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 920 -830 0 0 {name=l31 lab=nd}
C {devices/lab_pin.sym} 880 -860 0 0 {name=l32 lab=vbp}
C {devices/lab_pin.sym} 920 -890 0 0 {name=l33 lab=rs}
C {devices/lab_pin.sym} 920 -860 0 0 {name=l34 lab=rs}
T {diode of the NMOS mirror, matched to Mn1, nd about 0.87 V} 450 -780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 -700 0 0 {name=Mn2_1 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 470 -730 0 0 {name=l35 lab=nd}
C {devices/lab_pin.sym} 430 -700 0 0 {name=l36 lab=nd}
C {devices/lab_pin.sym} 470 -670 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 470 -700 0 0 {name=l38 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -700 0 0 {name=Mn2_2 l=8u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -730 0 0 {name=l39 lab=nd}
C {devices/lab_pin.sym} 580 -700 0 0 {name=l40 lab=nd}
C {devices/lab_pin.sym} 620 -670 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 620 -700 0 0 {name=l42 lab=vss}
T {vbn branch 1 uA into a consumer-sized diode,
so a 2u/2u NMOS on vbn carries 1 uA} 1100 -1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -880 0 0 {name=Mpn l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -850 0 0 {name=l43 lab=vbn}
C {devices/lab_pin.sym} 1080 -880 0 0 {name=l44 lab=vbp}
C {devices/lab_pin.sym} 1120 -910 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1120 -880 0 0 {name=l46 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -700 0 0 {name=Mnn l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1120 -730 0 0 {name=l47 lab=vbn}
C {devices/lab_pin.sym} 1080 -700 0 0 {name=l48 lab=vbn}
C {devices/lab_pin.sym} 1120 -670 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1120 -700 0 0 {name=l50 lab=vss}
T {start-up. y rises with vdd through Cy and the leakage of Mleak, and stg kicks the loop. Once nd conducts,
Msense holds y low with about 50 nA against picoamperes, so the start-up branch then carries only leakage.} 0 -560 0 0 0.25 0.25 {}
T {leakage pull-up, 270x the W/L of Msense} 0 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -420 0 0 {name=Mleak l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -390 0 0 {name=l51 lab=y}
C {devices/lab_pin.sym} -20 -420 0 0 {name=l52 lab=vdd}
C {devices/lab_pin.sym} 20 -450 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 20 -420 0 0 {name=l54 lab=vdd}
T {re-arms y while en is low} 150 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -420 0 0 {name=Marm l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -390 0 0 {name=l55 lab=y}
C {devices/lab_pin.sym} 180 -420 0 0 {name=l56 lab=en}
C {devices/lab_pin.sym} 220 -450 0 0 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 220 -420 0 0 {name=l58 lab=vdd}
T {Cy 54 fF keeps y near vdd
through a fast ramp} 350 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -420 0 0 {name=Cy model=cap_cmim w=6.0e-6 l=6.0e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -450 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 400 -390 0 0 {name=l60 lab=y}
T {weak and long at 1/17 of the Mn2 unit, about 50 nA at nd = 0.87 V} 0 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -260 0 0 {name=Msense l=20u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -290 0 0 {name=l61 lab=y}
C {devices/lab_pin.sym} -20 -260 0 0 {name=l62 lab=nd}
C {devices/lab_pin.sym} 20 -230 0 0 {name=l63 lab=vss}
C {devices/lab_pin.sym} 20 -260 0 0 {name=l64 lab=vss}
T {inverter and NOR of small hv devices, no static current} 500 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 550 -420 0 0 {name=Minv_p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -390 0 0 {name=l65 lab=yb}
C {devices/lab_pin.sym} 530 -420 0 0 {name=l66 lab=y}
C {devices/lab_pin.sym} 570 -450 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 570 -420 0 0 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 550 -260 0 0 {name=Minv_n l=0.5u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 570 -290 0 0 {name=l69 lab=yb}
C {devices/lab_pin.sym} 530 -260 0 0 {name=l70 lab=y}
C {devices/lab_pin.sym} 570 -230 0 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 570 -260 0 0 {name=l72 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -420 0 0 {name=Mnor_p1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -390 0 0 {name=l73 lab=nm}
C {devices/lab_pin.sym} 680 -420 0 0 {name=l74 lab=yb}
C {devices/lab_pin.sym} 720 -450 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 -420 0 0 {name=Mnor_p2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -390 0 0 {name=l77 lab=stg}
C {devices/lab_pin.sym} 830 -420 0 0 {name=l78 lab=enb}
C {devices/lab_pin.sym} 870 -450 0 0 {name=l79 lab=nm}
C {devices/lab_pin.sym} 870 -420 0 0 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -260 0 0 {name=Mnor_n1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -290 0 0 {name=l81 lab=stg}
C {devices/lab_pin.sym} 680 -260 0 0 {name=l82 lab=yb}
C {devices/lab_pin.sym} 720 -230 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} 720 -260 0 0 {name=l84 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 -260 0 0 {name=Mnor_n2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 870 -290 0 0 {name=l85 lab=stg}
C {devices/lab_pin.sym} 830 -260 0 0 {name=l86 lab=enb}
C {devices/lab_pin.sym} 870 -230 0 0 {name=l87 lab=vss}
C {devices/lab_pin.sym} 870 -260 0 0 {name=l88 lab=vss}
T {kick from vbp into nd, off at Vgs = -nd once running} 1000 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1050 -420 0 0 {name=Mkick l=2u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1070 -450 0 0 {name=l89 lab=vbp}
C {devices/lab_pin.sym} 1030 -420 0 0 {name=l90 lab=stg}
C {devices/lab_pin.sym} 1070 -390 0 0 {name=l91 lab=nd}
C {devices/lab_pin.sym} 1070 -420 0 0 {name=l92 lab=vss}
T {en low opens the loop, clamps both lines and arms y, with no current while off} 0 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -60 0 0 {name=Menb_p l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l93 lab=enb}
C {devices/lab_pin.sym} -20 -60 0 0 {name=l94 lab=en}
C {devices/lab_pin.sym} 20 -90 0 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 20 -60 0 0 {name=l96 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 100 0 0 {name=Menb_n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 0 {name=l97 lab=enb}
C {devices/lab_pin.sym} -20 100 0 0 {name=l98 lab=en}
C {devices/lab_pin.sym} 20 130 0 0 {name=l99 lab=vss}
C {devices/lab_pin.sym} 20 100 0 0 {name=l100 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -60 0 0 {name=Mpd1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 0 {name=l101 lab=vbp}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l102 lab=en}
C {devices/lab_pin.sym} 220 -90 0 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 220 -60 0 0 {name=l104 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 350 100 0 0 {name=Mpd2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 70 0 0 {name=l105 lab=nd}
C {devices/lab_pin.sym} 330 100 0 0 {name=l106 lab=enb}
C {devices/lab_pin.sym} 370 130 0 0 {name=l107 lab=vss}
C {devices/lab_pin.sym} 370 100 0 0 {name=l108 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 100 0 0 {name=Mpd3 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 520 70 0 0 {name=l109 lab=vbn}
C {devices/lab_pin.sym} 480 100 0 0 {name=l110 lab=enb}
C {devices/lab_pin.sym} 520 130 0 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 520 100 0 0 {name=l112 lab=vss}

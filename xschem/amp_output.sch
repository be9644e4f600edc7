v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 -370 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 -340 0 0 {name=p3 lab=out1}
C {devices/opin.sym} -400 -310 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -400 -280 0 0 {name=p5 lab=vbp}

T {load 36 uA: 36x the 2u/2u bias reference} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=Mload l=2u w=72u ng=6 m=1 model=sg13_hv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -370 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -340 0 0 {name=l2 lab=vbp}
C {devices/lab_pin.sym} 20 -310 0 0 {name=l3 lab=out}
C {devices/lab_pin.sym} 20 -340 0 0 {name=l4 lab=vdd}

T {common source, 6x the first-stage load at the same current density,
so the systematic offset is small; gm6 about 250 uS puts p2 above 2.5x GBW} 0 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -160 0 0 {name=Mcs l=2u w=24u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -190 0 0 {name=l5 lab=out}
C {devices/lab_pin.sym} -20 -160 0 0 {name=l6 lab=out1}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 -160 0 0 {name=l8 lab=vss}

T {nulling resistor above 1/gm6 puts the zero in the left half plane} 300 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -340 0 0 {name=Rz w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 300 -370 0 0 {name=l9 lab=out1}
C {devices/lab_pin.sym} 300 -310 0 0 {name=l10 lab=zc}
T {Miller 2 pF, 36.5x36.5 um} 300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 -160 0 0 {name=Cc model=cap_cmim w=36.5e-6 l=36.5e-6 m=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -190 0 0 {name=l11 lab=zc}
C {devices/lab_pin.sym} 300 -130 0 0 {name=l12 lab=out}

T {dummy bars at both ends of the Rz array, both ends on vss} 500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -340 0 0 {name=Rdum1 w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 500 -370 0 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 500 -310 0 0 {name=l14 lab=vss}
C {sg13g2_pr/rppd.sym} 600 -340 0 0 {name=Rdum2 w=1e-6 l=22e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {devices/lab_pin.sym} 600 -370 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 600 -310 0 0 {name=l16 lab=vss}

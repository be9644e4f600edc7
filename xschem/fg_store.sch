v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stored charge of one floating gate, and its tunnelling junction (bench model).
The hold acts in the operating point only, where it sets V(fg) = V(cg) + (q - q_lost) / cfg
through 1 GOhm. A bench that ramps its supplies can hold on through 1 MOhm until
time = release (1.4 us against the FG capacitance), towards the stored voltage alone, since the
servo's frozen output would carry any homotopy error into the transient. Then the gate floats.
stored carries V(cg) + (q - q_lost) / cfg, which a bench compares with V(fg) after an operating point.
q in fC, age in years spent at age_temp (C), release in seconds, tun_rate in fC/us.} -200 -360 0 0 0.25 0.25 {}
T {Charge lost: q_lost = 180 fC x loss_ratio x (age x AF / 10)^0.55, AF = exp(-12765 K x (1/T - 1/398.15 K)).
The law is fitted to the AFG dissertation's storage sizes (section 3.1, AFG correction and charge loss), 11,934 um2
for 10 mV in 10 years and 864 um2 for 10 mV in one month, which give about 13 fC in the first
month and 180 fC in 10 years at 125 C, whatever the plate area. loss_ratio sets the difference
between cells (section 3.2, AFG charge loss compensation). AF is an assumed 1.1 eV activation, not a measured figure.} -200 -240 0 0 0.2 0.2 {}
T {Tunnelling junction and its high-voltage driver: neither is in the kit, so this source stands
for both. In silicon a pulse of about 9.5 V for some milliseconds tunnels the charge (the AFG
dissertation, section 3.5, autocorrect OTA silicon results). While tun is above 1.5 V it adds
positive charge at tun_rate, 5 fC/us by default, 2 fC for a 400 ns pulse.} -200 -130 0 0 0.2 0.2 {}
C {devices/iopin.sym} -200 -40 0 0 {name=p1 lab=fg}
C {devices/iopin.sym} -200 0 0 0 {name=p2 lab=cg}
C {devices/iopin.sym} -200 40 0 0 {name=p3 lab=vss}
C {devices/ipin.sym} -200 80 0 0 {name=p4 lab=tun}
C {devices/bsource.sym} 0 40 0 0 {name=Bhold VAR=I
FUNC="'1e-9 * (V(fg) - V(stored) - V(servo, vss)) * (time <= 0) + 1e-6 * (V(fg) - V(stored)) * (time > 0) * (time <= release)'"}
C {devices/lab_pin.sym} 0 10 0 0 {name=l1 lab=fg}
C {devices/lab_pin.sym} 0 70 0 0 {name=l2 lab=vss}
C {devices/bsource.sym} 160 40 0 0 {name=Btun VAR=I
FUNC="'-tun_rate * 1e-9 * 0.5 * (1 + tanh((V(tun, vss) - 1.5) / 0.02)) * (time > 0)'"}
C {devices/lab_pin.sym} 160 10 0 0 {name=l3 lab=fg}
C {devices/lab_pin.sym} 160 70 0 0 {name=l4 lab=vss}
C {devices/bsource.sym} 320 40 0 0 {name=Bstored VAR=V
FUNC="'V(cg, vss) + (q - lost) * 1e-15 / cfg'"}
C {devices/lab_pin.sym} 320 10 0 0 {name=l5 lab=stored}
C {devices/lab_pin.sym} 320 70 0 0 {name=l6 lab=vss}
C {devices/bsource.sym} 320 200 0 0 {name=Bservo VAR=I
FUNC="'(1e-3 * (V(fg) - V(stored)) + 1e-9 * V(servo, vss)) * (time <= 0)'"}
C {devices/lab_pin.sym} 320 170 0 0 {name=l7 lab=servo}
C {devices/lab_pin.sym} 320 230 0 0 {name=l8 lab=vss}
C {devices/capa.sym} 460 200 0 0 {name=Cservo value=1 m=1}
C {devices/lab_pin.sym} 460 170 0 0 {name=l9 lab=servo}
C {devices/lab_pin.sym} 460 230 0 0 {name=l10 lab=vss}
T {Integrate the gate's error into the hold, so that in DC the gate sits on its stored voltage
whatever conductance a homotopy leaves on it. The integrator's DC gain of 1e6 holds the gate within
nanovolts, and its 1 nS leak keeps the matrix regular. It crosses unity near 0.2 mHz, so from there up
the hold is the plain 1 GOhm, and it is frozen for time > 0.} 320 250 0 0 0.2 0.2 {}
C {devices/code_shown.sym} 460 -40 0 0 {name=s1 only_toplevel=false value="
.param lost=\{180 * loss_ratio * pwr(age * exp(-12765 * (1 / (age_temp + 273.15) - 1 / 398.15)) / 10, 0.55)\}
.nodeset v(fg)=\{(q - lost) * 1e-15 / cfg\}"}
T {Start each operating point from the stored voltage, taking cg at vss.} 460 -110 0 0 0.2 0.2 {}

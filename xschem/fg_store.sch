v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Stored charge of one floating gate (bench model). The hold acts in the operating point only,
where it sets V(fg) = V(cg) + (q - I_leak(T) * age) / cfg through 1 GOhm. A bench that ramps its
supplies can hold on through 1 MOhm until time = release (1.4 us against the FG capacitance).
Then the gate floats and keeps its charge. q in fC, age in years, release in seconds.
I_leak = 4.59e-23 A at 125 C, so that 1.45 pF loses 10 mV in 10 years (after the AFG
dissertation, section 1.5.3, charge retention). Arrhenius with an assumed 1.1 eV
(12765 K), an assumption of this model, not a measured figure.} -200 -260 0 0 0.25 0.25 {}
C {devices/iopin.sym} -200 -120 0 0 {name=p1 lab=fg}
C {devices/iopin.sym} -200 -80 0 0 {name=p2 lab=cg}
C {devices/iopin.sym} -200 -40 0 0 {name=p3 lab=vss}
C {devices/bsource.sym} 0 -60 0 0 {name=Bhold VAR=I
FUNC="'(1e-9 + 1e-6 * (time > 0)) * (V(fg) - V(cg) - (q * 1e-15 - 4.59e-23 * exp(-12765 * (1 / (temper + 273.15) - 1 / 398.15)) * age * 3.156e7) / cfg) * (time <= release)'"}
C {devices/lab_pin.sym} 0 -90 0 0 {name=l1 lab=fg}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l2 lab=vss}

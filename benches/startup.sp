Bias start-up after supply ramps

* Ramp the supplies through a pad resistance
vfast sfast 0 pwl(0 0 2u {vdd})
vslow sslow 0 pwl(0 0 200u {vdd})
rpadf sfast vfast_pad 1
rpads sslow vslow_pad 1

* Sense each reference's own supply current
vsupf vfast_pad dfast 0
vsups vslow_pad dslow 0

* Tie each reference's en to its ramped supply
xfast dfast 0 vfast_pad vbpf vbnf bias_gen
xslow dslow 0 vslow_pad vbps vbns bias_gen

* Load the vbp lines with the macro's consumers and wiring
xtailf dlf vbpf vfast_pad vfast_pad sg13_hv_pmos w=20u l=2u ng=2 m=1
xoutf dlf vbpf vfast_pad vfast_pad sg13_hv_pmos w=60u l=2u ng=6 m=1
xrbf dlf vbpf vfast_pad vfast_pad sg13_hv_pmos w=44u l=2u ng=4 m=1
xcmpf dlf vbpf vfast_pad vfast_pad sg13_hv_pmos w=16u l=2u ng=2 m=1
xsparef dlf vbpf vfast_pad vfast_pad sg13_hv_pmos w=20u l=2u ng=2 m=1
rloadf dlf 0 5k
xwpf vbpf 0 cparasitic C=300f
xtails dls vbps vslow_pad vslow_pad sg13_hv_pmos w=20u l=2u ng=2 m=1
xouts dls vbps vslow_pad vslow_pad sg13_hv_pmos w=60u l=2u ng=6 m=1
xrbs dls vbps vslow_pad vslow_pad sg13_hv_pmos w=44u l=2u ng=4 m=1
xcmps dls vbps vslow_pad vslow_pad sg13_hv_pmos w=16u l=2u ng=2 m=1
xspares dls vbps vslow_pad vslow_pad sg13_hv_pmos w=20u l=2u ng=2 m=1
rloads dls 0 5k
xwps vbps 0 cparasitic C=300f

* Load the vbn lines
xsinkf dnf vbnf 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1
rsinkf vfast_pad dnf 20k
xwnf vbnf 0 cparasitic C=100f
xsinks dns vbns 0 0 sg13_hv_nmos w=20u l=2u ng=2 m=1
rsinks vslow_pad dns 20k
xwns vbns 0 cparasitic C=100f

* Probe the bias current with a 2u/2u mirror
xprobef pf vbpf vfast_pad vfast_pad sg13_hv_pmos w=2u l=2u ng=1 m=1
vprobef pf pfr 0
rprobef pfr 0 1.8meg
xprobes ps vbps vslow_pad vslow_pad sg13_hv_pmos w=2u l=2u ng=1 m=1
vprobes ps psr 0
rprobes psr 0 1.8meg
xnprobe nf vbnf 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1
vnprobe nfr nf 0
rnprobe vfast_pad nfr 1.8meg

.control
set num_threads=1
save v(vfast_pad) v(vslow_pad) v(vbpf) v(vbnf) i(vprobef) i(vprobes) i(vnprobe) i(vsupf) i(vsups) v(xfast.y) v(xfast.stg) v(xslow.y) v(xslow.stg)
echo "startup: 2 us and 200 us ramps, 300 us transient"
tran 20n 300u 0 100n

* Take the final values 100 us after the slow ramp ends
meas tran ifast find i(vprobef) at=299u
meas tran islow find i(vprobes) at=299u
meas tran idd_fast find i(vsupf) at=299u
meas tran idd_slow find i(vsups) at=299u
meas tran ivbn find i(vnprobe) at=299u
meas tran vbp_v find v(vbpf) at=299u
meas tran vbn_v find v(vbnf) at=299u

* Judge the start-up from its nodes, since an extraction renumbers the devices
* that a current probe would name: y and stg both low once the kick is off
meas tran y_fast find v(xfast.y) at=299u
meas tran stg_fast find v(xfast.stg) at=299u
meas tran y_slow find v(xslow.y) at=299u
meas tran stg_slow find v(xslow.stg) at=299u

* Find the last instant outside the 2 % band after each ramp
let outf = abs(i(vprobef) - ifast) gt 0.02 * abs(ifast)
let outs = abs(i(vprobes) - islow) gt 0.02 * abs(islow)
let lastf = vecmax(time * outf) - 2u
let lasts = vecmax(time * outs) - 200u
let worst = (lastf + lasts + abs(lastf - lasts)) / 2
let settle_us = 1e6 * (worst + abs(worst)) / 2
let startup_f = (y_fast + stg_fast + abs(y_fast - stg_fast)) / 2
let startup_s = (y_slow + stg_slow + abs(y_slow - stg_slow)) / 2
let startup_v = (startup_f + startup_s + abs(startup_f - startup_s)) / 2
let ibias_ua = 1e6 * (abs(ifast) + abs(islow) - abs(abs(ifast) - abs(islow))) / 2
let ivbn_ua = 1e6 * abs(ivbn)
let idd_ua = 1e6 * (abs(idd_fast) + abs(idd_slow) + abs(abs(idd_fast) - abs(idd_slow))) / 2
echo "startup: fast ramp settles $&lastf s after the ramp, slow ramp $&lasts s"
print settle_us startup_v ibias_ua ivbn_ua idd_ua vbp_v vbn_v
.endc
.end

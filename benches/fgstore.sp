fg_store retention check
.include ../build/spice/fg_store.spice
vcg cg 0 0
xcap fg cg cap_cmim w=30u l=30u
xfg fg cg 0 fg_store q=1015 age=10
.control
op
let fg_op = v(fg)
print fg_op
tran 10n 1u
meas tran vend find v(fg) at=1u
.endc
.end

Boxkey servo mode change and overload recovery
.include cells/boxkey.sp

* EN rises at 2 us with the raw offset on OUT, then a 10 us burst of 2 Vpp at 2 mhz at 160 us
.param ton=2u tburst=160u tlength=10u
.param drive={1.0*(12.8k+500)/12.8k}

vdd1 vdd1 0 {vdd}
vcm1 vcms1 0 {vdd/2}
rcm1 vcms1 vcm1 50
ven1 ens1 0 pwl(0 0 {ton} 0 {ton+100n} {vdd})
ren1 ens1 en1 10k
xdut in out vcm1 en1 vdd1 0 boxkey

vdd2 vdd2 0 {vdd}
vcm2 vcms2 0 {vdd/2}
rcm2 vcms2 vcm2 50
ven2 ens2 0 {vdd}
ren2 ens2 en2 10k
xload out out2 vcm2 en2 vdd2 0 boxkey

* the second tone cancels the first after 20 whole periods
vsrc src burst2 dc {vdd/2}
vburst1 burst1 0 sin(0 {drive} 2meg {tburst} 0 0)
vburst2 burst2 burst1 sin(0 {-drive} 2meg {tburst+tlength} 0 0)
rs src in 500

.control
option numdgt=10
save out vcm1
tran 10n 320u

let vos = v(out)-v(vcm1)
meas tran raw_offset avg vos from=1u to=2u
meas tran idle_offset avg vos from=150u to=160u
meas tran final_offset avg vos from=310u to=320u
let settle_error = abs(vos-idle_offset)
let burst_error = abs(vos-final_offset)
meas tran t_settle when settle_error=1e-3 fall=last from=2u to=160u
meas tran t_recover when burst_error=1e-3 fall=last from=170u to=320u
let raw_offset_mv = 1000*raw_offset
let idle_offset_mv = 1000*idle_offset
let en_settle_us = 1e6*(t_settle-2e-6)
let burst_recover_us = 1e6*(t_recover-170e-6)
print raw_offset_mv idle_offset_mv en_settle_us burst_recover_us
.endc
.end

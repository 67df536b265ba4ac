Boxkey output during a supply step from 3.0 V to 3.6 V in 100 ns
.include cells/boxkey.sp

* the measured biquad's supply steps, the load keeps its own
vdd1 vdd1 0 pwl(0 3.0 2u 3.0 2.1u 3.6)
vcm1 vcms1 0 {vdd/2}
rcm1 vcms1 vcm1 50
ven1 en1 0 pwl(0 3.0 2u 3.0 2.1u 3.6)
ren1 en1 en 1k
vsrc src 0 {vdd/2}
rs src in 500
xdut in out vcm1 en vdd1 0 boxkey

vdd2 vdd2 0 {vdd}
vcm2 vcms2 0 {vdd/2}
rcm2 vcms2 vcm2 50
ven2 en2 0 {vdd}
xload out out2 vcm2 en2 vdd2 0 boxkey

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2n 8u 0 2n
meas tran before avg v(out) from=1.5u to=2u
let deviation = abs(v(out) - before)
meas tran peak max deviation from=2u to=8u
meas tran end_drift avg deviation from=7.5u to=8u
let step_peak_mv = 1e3*peak
let step_end_mv = 1e3*end_drift
print step_peak_mv step_end_mv
.endc
.end

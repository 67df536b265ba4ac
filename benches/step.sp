Boxkey 50 mV input step, ringing against the first overshoot
.include cells/boxkey.sp
.include benches/fixture.sp

* 1 ns edge at 200 ns, then 30 pole periods
vsrc src 0 pwl(0 {vdd/2} 200n {vdd/2} 201n {vdd/2+0.05})
rs src in 500

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 0.5n 2.2u 0 0.5n
let vout = v(out)
wrdata step.txt vout
.endc
.end

Boxkey 0.5 Vpp tone at 2 MHz, gain, third harmonic and supply power
.include cells/boxkey.sp
.include benches/fixture.sp

* 0.25 V amplitude at in after rs, 3 us to settle, then 4 whole periods
vsrc src 0 dc {vdd/2} sin({vdd/2} 0.26 2meg 0 0 0)
rs src in 500

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 2n 5u 0 2n
let vin = v(in)
let vout = v(out)
let pdd = -v(vdd1)*i(vdd1)
wrdata tran.txt vin vout pdd
.endc
.end

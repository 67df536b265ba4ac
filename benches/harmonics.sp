Boxkey tone of set amplitude and frequency, gain and third harmonic
.include cells/boxkey.sp
.include benches/fixture.sp

* amplitude (peak to peak at in) and frequency come from signoff sim --at, and the
* source is raised by the divider of rs and the input resistor
.param rin=12.8k
.param drive={amplitude/2*(rin+500)/rin}

* whole periods, at least 3 us to settle and then the 4 that are measured
.param settle={ceil(3e-6*frequency)/frequency}
.param tstop={settle+4/frequency}
.param tstep={1/(250*frequency)}
.csparam run_stop={tstop}
.csparam run_step={tstep}

vsrc src 0 dc {vdd/2} sin({vdd/2} {drive} {frequency} 0 0 0)
rs src in 500

.meas tran in_vpp pp v(in) from={settle} to={tstop}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran $&run_step $&run_stop 0 $&run_step
let vin = v(in)
let vout = v(out)
let pdd = -v(vdd1)*i(vdd1)
wrdata tran.txt vin vout pdd
.endc
.end

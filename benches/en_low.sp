Boxkey pole with the servo off against the servo on
.include cells/boxkey.sp
.include benches/fixture.sp

vsrc src 0 dc {vdd/2} ac 1
rs src in 500

* the shift of f_p is read where OUT/IN crosses -90 degrees and that of q_p from the peak over
* the gain at 2 mhz, on one grid for both runs. the pole fit's own spread (0.2 % for a far pole)
* would hide a shift this small.
.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* servo on
ac lin 2001 2meg 42meg
let gain = mag(v(out)/v(in))
let phase = 180/pi*cph(v(out)/v(in))
meas ac f90_on when phase=-90
meas ac gain2m_on find gain at=2e6
let q_on = vecmax(gain)/gain2m_on

* servo off
alterparam en=0
reset
ac lin 2001 2meg 42meg
let gain = mag(v(out)/v(in))
let phase = 180/pi*cph(v(out)/v(in))
meas ac f90_off when phase=-90
meas ac gain2m_off find gain at=2e6
let q_off = vecmax(gain)/gain2m_off
let fp_shift_pct = 100*(f90_off/ac1.f90_on-1)
let qp_shift_pct = 100*(q_off/ac1.q_on-1)
print fp_shift_pct qp_shift_pct

* servo off response for the pole fit
ac dec 100 100k 2g
let h = v(out)/v(in)
wrdata ac.txt h
.endc
.end

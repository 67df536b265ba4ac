Boxkey offset servo, high-pass corner and its phase
.include cells/boxkey.sp
.include benches/fixture.sp

vsrc src 0 dc {vdd/2} ac 1
rs src in 500

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 100 100 10meg

* passband reference at 1 mhz, well between the two corners
let gain = mag(v(out)/v(in))
let phase = 180/pi*cph(v(out)/v(in))
meas ac gain_1m find gain at=1e6
meas ac gain_100k find gain at=1e5
let corner = gain_1m/sqrt(2)
meas ac f_hp when gain=corner rise=1
meas ac servo_phase_deg find phase at=f_hp
let f_hp_khz = f_hp/1e3
let gain_100k_db = 20*log10(gain_100k/gain_1m)
print f_hp_khz servo_phase_deg gain_100k_db
.endc
.end

Boxkey supply rejection, gain from IN and from the measured biquad's VDD to OUT
.include cells/boxkey.sp
.include benches/fixture.sp

vsrc src 0 dc {vdd/2} ac 1
rs src in 500

.control
save in out vdd1
ac dec 50 100k 40meg
let gain_signal = db(v(out)/v(in))

* same sweep, source quiet and the ripple on vdd1
alter @vsrc[acmag]=0
alter @vdd1[acmag]=1
ac dec 50 100k 40meg
let gain_supply = db(v(out)/v(vdd1))
let rejection = ac1.gain_signal - gain_supply
let psrr_db = vecmin(rejection)
meas ac supply_1meg_db find gain_supply at=1meg
meas ac supply_fp_db find gain_supply at=16.58meg
meas ac rejection_fp_db find rejection at=16.58meg
meas ac supply_40meg_db find gain_supply at=40meg
meas ac rejection_40meg_db find rejection at=40meg
print psrr_db
.endc
.end

Servo loading at Z near the pole frequency
.include cells/bias.sp
.include cells/servo.sp

.param en=1
vdd1 vdd1 0 {vdd}
xbias vdd1 0 vbn vbp vcn vcp bias
vcm1 vcms1 0 {vdd/2}
rcm1 vcms1 vcm1 50
ven1 ens1 0 {en*vdd}
ren1 ens1 en1 10k
xservo sense vcm1 z en1 vbn vbp vcn vcp vdd1 0 servo

* the filter's dc transimpedance from Z to OUT closes the loop, and the choke keeps it
* off Z at the test frequency, so Z sees the servo alone
lchoke z sense 1
rtrans sense vcm1 8.44k
iprobe 0 z dc 0 ac 1

.control
option numdgt=10
ac lin 1 16.58meg 16.58meg
let y = 1/v(z)
let z_load_us = 1e6*real(y)
let z_load_ff = 1e15*imag(y)/(2*pi*16.58e6)
print z_load_us z_load_ff
alterparam en=0
reset
ac lin 1 16.58meg 16.58meg
let y = 1/v(z)
let z_load_off_us = 1e6*real(y)
let z_load_off_ff = 1e15*imag(y)/(2*pi*16.58e6)
print z_load_off_us z_load_off_ff
.endc
.end

Boxkey transimpedance from Z to OUT with the servo left out, the plant of the servo's loop
.include cells/bias.sp
.include cells/core.sp
.include cells/rc_net.sp
.include cells/buffer.sp
.include cells/boxkey.sp

* the measured section's blocks without its servo, so a current can be driven into z
vdd1 vdd1 0 {vdd}
vcm1 vcms1 0 {vdd/2}
rcm1 vcms1 vcm1 50
xbias vdd1 0 vbn vbp vcn vcp bias
xcore vcm1 x z vbn vbp vcn vcp vdd1 0 core
xnet in x n1 z vcm1 0 rc_net
xbuf n1 out vbn vbp vdd1 0 buffer
iz 0 z dc 0 ac 1

* next biquad as the load, as in the fixture
vdd2 vdd2 0 {vdd}
vcm2 vcms2 0 {vdd/2}
rcm2 vcms2 vcm2 50
ven2 ens2 0 {vdd}
ren2 ens2 en2 10k
xload out out2 vcm2 en2 vdd2 0 boxkey

vsrc src 0 dc {vdd/2}
rs src in 500

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 50 100 1meg
let zt = v(out)-v(vcm1)
let zt_re = real(zt)
meas ac zt_ohm find zt_re at=3e3
let zt_kohm = zt_ohm/1e3
print zt_kohm
wrdata servo_plant.txt zt
.endc
.end

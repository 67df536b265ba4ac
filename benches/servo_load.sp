Servo loading at Z near the pole frequency, its transconductances and its supply power
* the operating point of this small testbench does not converge under klu, so the sparse solver is asked for
.option sparse
.include cells/bias.sp
.include cells/servo.sp

.param en=1
vdd1 vdd1 0 {vdd}
xbias vdd1 0 vbn vbp vcn vcp bias
vservo vservo 0 {vdd}
vcm1 vcms1 0 {vdd/2}
rcm1 vcms1 vcm1 50
ven1 ens1 0 {en*vdd}
ren1 ens1 en1 10k
xservo sense vcm1 z en1 vbn vbp vcn vcp vservo 0 servo

* z is held at mid-rail, and its current sets sense through the filter's dc transimpedance
* from z to out. the 1 kF capacitor puts that loop's pole far below 10 hz, so every ac sweep
* sees the servo open
vz z 0 dc {vdd/2} ac 0
hloop loop vcm1 vz 8.44k
rloop loop slow 1
cloop slow vcm1 1k
vsense sense slow dc 0 ac 1

* replica of the integrating capacitor's two units, for its value at this corner
vcint cint 0 dc 0 ac 1
xcreplica cint 0 cap_cmim w=40.8u l=81.6u
xcreplica2 cint 0 cap_cmim w=40.8u l=81.6u

* the output branches, each read across a copy of its degeneration on the voltage of its node,
* so that the tails follow from the supply current without a probe inside the drawn servo
vcopy copy 0 {vdd}
ep3s copy_p3s 0 xservo.p3s 0 1
xrp3sa copy copy_p3s1 0 rppd w=1u l=43.8u b=0
xrp3sb copy_p3s1 copy_p3s 0 rppd w=1u l=43.8u b=0
ep4s copy_p4s 0 xservo.p4s 0 1
xrp4sa copy copy_p4s1 0 rppd w=1u l=43.8u b=0
xrp4sb copy_p4s1 copy_p4s 0 rppd w=1u l=43.8u b=0
ep3o copy_p3o 0 xservo.p3o 0 1
xrp3oa copy copy_p3o1 0 rppd w=1u l=43.8u b=0
xrp3ob copy_p3o1 copy_p3o 0 rppd w=1u l=43.8u b=0
ep4o copy_p4o 0 xservo.p4o 0 1
xrp4oa copy copy_p4o1 0 rppd w=1u l=43.8u b=0
xrp4ob copy_p4o1 copy_p4o 0 rppd w=1u l=43.8u b=0

.control
set wr_singlescale
set wr_vecnames
* without a 1 Tohm shunt on every node the operating point fails at some corners with the
* cascoded bias; it loads z by 1 pS against the servo's 20 nS to 40 nS
option numdgt=10 rshunt=1e12

* supply power
op
let servo_power_mw = -1e3*v(vservo)*vservo#branch
let vint_mv = 1e3*(v(xservo.vint)-v(vcm1))
let tail_ua = 1e6*(-vservo#branch-ep3s#branch-ep4s#branch-ep3o#branch-ep4o#branch)
print servo_power_mw vint_mv tail_ua

* from sense to the integrator and to z, per volt at sense
ac dec 50 10 10meg
let vint = v(xservo.vint)
let iz = vz#branch
let cint_pf = -1e12*imag(vcint#branch)/(2*pi*frequency)
meas ac c_int_pf find cint_pf at=3e3
print c_int_pf
wrdata servo_gm.txt vint iz

* admittance at z
alter @vsense[acmag]=0
alter @vz[acmag]=1
ac dec 200 100k 1g
let yz = -vz#branch
let gz = real(yz)
let cz = imag(yz)/(2*pi*frequency)
meas ac gz_s find gz at=16.58meg
meas ac cz_f find cz at=16.58meg
let z_load_us = 1e6*gz_s
let z_load_ff = 1e15*cz_f
print z_load_us z_load_ff
wrdata servo_z.txt yz

* en low
alterparam en=0
reset
op
let servo_power_off_mw = -1e3*v(vservo)*vservo#branch
print servo_power_off_mw
alter @vsense[acmag]=0
alter @vz[acmag]=1
ac lin 1 16.58meg 16.58meg
let y = -vz#branch
let z_load_off_us = 1e6*real(y)
let z_load_off_ff = 1e15*imag(y)/(2*pi*16.58e6)
print z_load_off_us z_load_off_ff
.endc
.end

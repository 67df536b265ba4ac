Boxkey bias start-up after supply ramps of 1 us and 100 us
.include cells/boxkey.sp

* supply, mid-rail, EN and source dc ramp together
.param tramp=1u
vdd1 vdd1 0 pwl(0 0 {tramp} {vdd})
vcm1 vcms1 0 pwl(0 0 {tramp} {vdd/2})
rcm1 vcms1 vcm1 50
ven1 ens1 0 pwl(0 0 {tramp} {vdd})
ren1 ens1 en1 10k
vsrc src 0 pwl(0 0 {tramp} {vdd/2})
rs src in 500
xdut in out vcm1 en1 vdd1 0 boxkey

vdd2 vdd2 0 pwl(0 0 {tramp} {vdd})
vcm2 vcms2 0 pwl(0 0 {tramp} {vdd/2})
rcm2 vcms2 vcm2 50
ven2 ens2 0 pwl(0 0 {tramp} {vdd})
ren2 ens2 en2 10k
xload out out2 vcm2 en2 vdd2 0 boxkey

* replica of the reference resistor, segment for segment, so the current is read with this
* corner's resistance
vreplica nreplica 0 0.13
xrreplica_1 nreplica nreplica_1 0 rppd w=1u l=25.11u
xrreplica_2 nreplica_1 0 0 rppd w=1u l=25.11u

* 100 us after each ramp, so the output settles through the servo's loop at every corner
.control
set wr_singlescale
set wr_vecnames
option numdgt=10
tran 5n 101u 0 20n uic
let rref = -0.13/i(vreplica)[length(time)-1]
let iref = v(xdut.xbias.nref)/rref
let vsupply = v(vdd1)
let vout = v(out)
wrdata startup_1us.txt iref vsupply vout
alterparam tramp=100u
reset
tran 20n 200u 0 50n uic
let rref = -0.13/i(vreplica)[length(time)-1]
let iref = v(xdut.xbias.nref)/rref
let vsupply = v(vdd1)
let vout = v(out)
wrdata startup_100us.txt iref vsupply vout
.endc
.end

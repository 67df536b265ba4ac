Boxkey output offset with IN at mid-rail, servo on
.include cells/boxkey.sp
.include benches/fixture.sp

vsrc src 0 dc {vdd/2}
rs src in 500

* replica of the reference resistor, segment for segment, so the current is read with this
* corner's resistance
vreplica nreplica 0 0.13
xrreplica_1 nreplica nreplica_1 0 rppd w=1u l=25.11u
xrreplica_2 nreplica_1 0 0 rppd w=1u l=25.11u

* the servo's output branches are read across their degeneration resistors, each copied on
* the voltage of its node, so that no probe names a device inside the drawn servo. the copies
* carry no mismatch of their own (mm_ok=0), so in a mismatch sample each branch reads high or
* low by the mismatch of its own degeneration resistor
vcopy copy 0 {vdd}
ep3s copy_p3s 0 xdut.xservo.p3s 0 1
xrp3sa copy copy_p3s1 0 rppd w=1u l=43.8u b=0 mm_ok=0
xrp3sb copy_p3s1 copy_p3s 0 rppd w=1u l=43.8u b=0 mm_ok=0
ep4s copy_p4s 0 xdut.xservo.p4s 0 1
xrp4sa copy copy_p4s1 0 rppd w=1u l=43.8u b=0 mm_ok=0
xrp4sb copy_p4s1 copy_p4s 0 rppd w=1u l=43.8u b=0 mm_ok=0
ep4o copy_p4o 0 xdut.xservo.p4o 0 1
xrp4oa copy copy_p4o1 0 rppd w=1u l=43.8u b=0 mm_ok=0
xrp4ob copy_p4o1 copy_p4o 0 rppd w=1u l=43.8u b=0 mm_ok=0
en3o copy_n3o 0 xdut.xservo.n3o 0 1
xrn3oa copy_n3o copy_n3o1 0 rppd w=1u l=38u b=0 mm_ok=0
xrn3ob copy_n3o1 0 0 rppd w=1u l=38u b=0 mm_ok=0

.control
option numdgt=10

* offset and servo current at the operating point
op
let offset_mv = 1000*(v(out)-v(vcm1))
let iz_ua = 1e6*(ep4o#branch+en3o#branch)
let iz_range_ua = 1e6*(ep3s#branch+ep4s#branch)
let use_pct = 100*abs(iz_ua)/iz_range_ua
let vout_op = v(out)
print iz_ua iz_range_ua

* a failed operating point falls back to a transient one and can leave the bias
* off, so a short run from it must show OUT at rest and the bias at 10 uA
save out xdut.xbias.nref vreplica#branch
tran 10n 2u
let drift = abs(v(out)-op1.vout_op)
let out_drift_mv = 1000*vecmax(drift)
let rref = -0.13/i(vreplica)[length(time)-1]
let bias_ua = 1e6*v(xdut.xbias.nref)[length(time)-1]/rref
print out_drift_mv bias_ua

* the offset and the servo's use are withheld from a run that is not at rest or not biased,
* so every row on them fails there, mismatch samples included
if out_drift_mv <= 0.1 & bias_ua >= 5 & bias_ua <= 20
  let vos_mv = op1.offset_mv
  let servo_use_pct = op1.use_pct
  print vos_mv servo_use_pct
else
  echo offset: the operating point is not at rest or the bias is not at its design current
end
.endc
.end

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

.control
option numdgt=10

* offset and servo current at the operating point
op
let offset_mv = 1000*(v(out)-v(vcm1))
let iz_ua = 1e6*(@n.xdut.xservo.xpc.nsg13_hv_pmos[ids]-@n.xdut.xservo.xnc.nsg13_hv_nmos[ids])
let iz_range_ua = 1e6*(@n.xdut.xservo.xt3.nsg13_hv_nmos[ids]+@n.xdut.xservo.xt4.nsg13_hv_nmos[ids])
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

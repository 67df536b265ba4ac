Boxkey output offset with IN at mid-rail, servo on
.include cells/boxkey.sp
.include benches/fixture.sp

vsrc src 0 dc {vdd/2}
rs src in 500

.control
option numdgt=10

* offset and servo current at the operating point
op
let vos_mv = 1000*(v(out)-v(vcm1))
let iz_ua = 1e6*(@n.xdut.xservo.xpc.nsg13_hv_pmos[ids]-@n.xdut.xservo.xnc.nsg13_hv_nmos[ids])
let iz_range_ua = 1e6*(@n.xdut.xservo.xt3.nsg13_hv_nmos[ids]+@n.xdut.xservo.xt4.nsg13_hv_nmos[ids])
let servo_use_pct = 100*abs(iz_ua)/iz_range_ua
let vout_op = v(out)
print vos_mv iz_ua iz_range_ua servo_use_pct

* a failed operating point falls back to a transient one and can leave the bias
* off, so a short run from it must show OUT at rest and the bias at 10 uA
save out @n.xdut.xbias.xmn1.nsg13_hv_nmos[ids]
tran 10n 2u
let drift = abs(v(out)-op1.vout_op)
let out_drift_mv = 1000*vecmax(drift)
let bias_ua = 1e6*@n.xdut.xbias.xmn1.nsg13_hv_nmos[ids][length(time)-1]
print out_drift_mv bias_ua
.endc
.end

Boxkey output offset with IN at mid-rail
.include cells/boxkey.sp
.include benches/fixture.sp

vsrc src 0 dc {vdd/2}
rs src in 500

* from a transient, because a self-biased loop's operating point can fail silently
.tran 10n 6u
.meas tran vout avg v(out) from=5u to=6u
.meas tran vmid avg v(vcm1) from=5u to=6u
.meas tran vos_mv param='(vout-vmid)*1000'
.end

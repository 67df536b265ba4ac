Boxkey saturation margin of the core and buffer devices over a 0.5 Vpp tone at 2 MHz
.include cells/boxkey.sp
.include benches/fixture.sp

* same tone as the tran testbench
vsrc src 0 dc {vdd/2} sin({vdd/2} 0.26 2meg 0 0 0)
rs src in 500

.control
* vsat is psp's vds - vdss, taken over four whole periods
save @n.xdut.xcore.xccii.xnloop.nsg13_hv_nmos[vsat] @n.xdut.xcore.xccii.xnsink.nsg13_hv_nmos[vsat] @n.xdut.xcore.xccii.xnx.nsg13_hv_nmos[vsat] @n.xdut.xcore.xccii.xndiode.nsg13_hv_nmos[vsat]
save @n.xdut.xcore.xccii.xndcasc.nsg13_hv_nmos[vsat] @n.xdut.xcore.xccii.xncopy.nsg13_hv_nmos[vsat] @n.xdut.xcore.xccii.xnccasc.nsg13_hv_nmos[vsat] @n.xdut.xcore.xmirror.xni1.nsg13_hv_nmos[vsat]
save @n.xdut.xcore.xmirror.xnci.nsg13_hv_nmos[vsat] @n.xdut.xcore.xmirror.xno1.nsg13_hv_nmos[vsat] @n.xdut.xcore.xmirror.xnco.nsg13_hv_nmos[vsat] @n.xdut.xcore.xccii.xpsource.nsg13_hv_pmos[vsat]
save @n.xdut.xcore.xccii.xploop.nsg13_hv_pmos[vsat] @n.xdut.xcore.xccii.xpx.nsg13_hv_pmos[vsat] @n.xdut.xcore.xccii.xpdiode.nsg13_hv_pmos[vsat] @n.xdut.xcore.xccii.xpdcasc.nsg13_hv_pmos[vsat]
save @n.xdut.xcore.xccii.xpcopy.nsg13_hv_pmos[vsat] @n.xdut.xcore.xccii.xpccasc.nsg13_hv_pmos[vsat] @n.xdut.xcore.xmirror.xpi1.nsg13_hv_pmos[vsat] @n.xdut.xcore.xmirror.xpci.nsg13_hv_pmos[vsat]
save @n.xdut.xcore.xmirror.xpo1.nsg13_hv_pmos[vsat] @n.xdut.xcore.xmirror.xpco.nsg13_hv_pmos[vsat]
* the buffer's devices, one unit of each group
save @n.xdut.xbuf.xmpin1.nsg13_hv_pmos[vsat] @n.xdut.xbuf.xmpup1.nsg13_hv_pmos[vsat] @n.xdut.xbuf.xmpcas.nsg13_hv_pmos[vsat] @n.xdut.xbuf.xmpsrc1.nsg13_hv_pmos[vsat] @n.xdut.xbuf.xmpref1.nsg13_hv_pmos[vsat] @n.xdut.xbuf.xmptop1.nsg13_hv_pmos[vsat]
save @n.xdut.xbuf.xmpshift.nsg13_hv_pmos[vsat] @n.xdut.xbuf.xmpouta.nsg13_hv_pmos[vsat] @n.xdut.xbuf.xmpoc.nsg13_hv_pmos[vsat] @n.xdut.xbuf.xmnref1.nsg13_hv_nmos[vsat] @n.xdut.xbuf.xmncref.nsg13_hv_nmos[vsat] @n.xdut.xbuf.xmnsinkp1.nsg13_hv_nmos[vsat]
tran 2n 5u 0 2n
meas tran xnloop min @n.xdut.xcore.xccii.xnloop.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xnsink min @n.xdut.xcore.xccii.xnsink.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xnx min @n.xdut.xcore.xccii.xnx.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xndiode min @n.xdut.xcore.xccii.xndiode.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xndcasc min @n.xdut.xcore.xccii.xndcasc.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xncopy min @n.xdut.xcore.xccii.xncopy.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xnccasc min @n.xdut.xcore.xccii.xnccasc.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xni1 min @n.xdut.xcore.xmirror.xni1.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xnci min @n.xdut.xcore.xmirror.xnci.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xno1 min @n.xdut.xcore.xmirror.xno1.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xnco min @n.xdut.xcore.xmirror.xnco.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran xpsource min @n.xdut.xcore.xccii.xpsource.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran xploop min @n.xdut.xcore.xccii.xploop.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran xpx min @n.xdut.xcore.xccii.xpx.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran xpdiode min @n.xdut.xcore.xccii.xpdiode.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran xpdcasc min @n.xdut.xcore.xccii.xpdcasc.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran xpcopy min @n.xdut.xcore.xccii.xpcopy.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran xpccasc min @n.xdut.xcore.xccii.xpccasc.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran xpi1 min @n.xdut.xcore.xmirror.xpi1.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran xpci min @n.xdut.xcore.xmirror.xpci.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran xpo1 min @n.xdut.xcore.xmirror.xpo1.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran xpco min @n.xdut.xcore.xmirror.xpco.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran buf_xmpin1 min @n.xdut.xbuf.xmpin1.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran buf_xmpup1 min @n.xdut.xbuf.xmpup1.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran buf_xmpcas min @n.xdut.xbuf.xmpcas.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran buf_xmpsrc1 min @n.xdut.xbuf.xmpsrc1.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran buf_xmpref1 min @n.xdut.xbuf.xmpref1.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran buf_xmptop1 min @n.xdut.xbuf.xmptop1.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran buf_xmpshift min @n.xdut.xbuf.xmpshift.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran buf_xmpouta min @n.xdut.xbuf.xmpouta.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran buf_xmpoc min @n.xdut.xbuf.xmpoc.nsg13_hv_pmos[vsat] from=3u to=5u
meas tran buf_xmnref1 min @n.xdut.xbuf.xmnref1.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran buf_xmncref min @n.xdut.xbuf.xmncref.nsg13_hv_nmos[vsat] from=3u to=5u
meas tran buf_xmnsinkp1 min @n.xdut.xbuf.xmnsinkp1.nsg13_hv_nmos[vsat] from=3u to=5u

let xnloop_mv = 1e3*xnloop
let xnsink_mv = 1e3*xnsink
let xnx_mv = 1e3*xnx
let xndiode_mv = 1e3*xndiode
let xndcasc_mv = 1e3*xndcasc
let xncopy_mv = 1e3*xncopy
let xnccasc_mv = 1e3*xnccasc
let xni1_mv = 1e3*xni1
let xnci_mv = 1e3*xnci
let xno1_mv = 1e3*xno1
let xnco_mv = 1e3*xnco
let xpsource_mv = 1e3*xpsource
let xploop_mv = 1e3*xploop
let xpx_mv = 1e3*xpx
let xpdiode_mv = 1e3*xpdiode
let xpdcasc_mv = 1e3*xpdcasc
let xpcopy_mv = 1e3*xpcopy
let xpccasc_mv = 1e3*xpccasc
let xpi1_mv = 1e3*xpi1
let xpci_mv = 1e3*xpci
let xpo1_mv = 1e3*xpo1
let xpco_mv = 1e3*xpco
let buf_xmpin1_mv = 1e3*buf_xmpin1
let buf_xmpup1_mv = 1e3*buf_xmpup1
let buf_xmpcas_mv = 1e3*buf_xmpcas
let buf_xmpsrc1_mv = 1e3*buf_xmpsrc1
let buf_xmpref1_mv = 1e3*buf_xmpref1
let buf_xmptop1_mv = 1e3*buf_xmptop1
let buf_xmpshift_mv = 1e3*buf_xmpshift
let buf_xmpouta_mv = 1e3*buf_xmpouta
let buf_xmpoc_mv = 1e3*buf_xmpoc
let buf_xmnref1_mv = 1e3*buf_xmnref1
let buf_xmncref_mv = 1e3*buf_xmncref
let buf_xmnsinkp1_mv = 1e3*buf_xmnsinkp1
print xnloop_mv xnsink_mv xnx_mv xndiode_mv xndcasc_mv xncopy_mv xnccasc_mv xni1_mv xnci_mv xno1_mv xnco_mv
print xpsource_mv xploop_mv xpx_mv xpdiode_mv xpdcasc_mv xpcopy_mv xpccasc_mv xpi1_mv xpci_mv xpo1_mv xpco_mv
print buf_xmpin1_mv buf_xmpup1_mv buf_xmpcas_mv buf_xmpsrc1_mv buf_xmpref1_mv buf_xmptop1_mv buf_xmpshift_mv buf_xmpouta_mv buf_xmpoc_mv buf_xmnref1_mv buf_xmncref_mv buf_xmnsinkp1_mv
.endc
.end

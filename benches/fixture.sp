* fixture shared by the boxkey testbenches

* servo mode, 1 for EN high and 0 for EN low
.param en=1

* start points for the bias lines, the signal nodes and the servo's integrator of both sections.
* without them klu found no operating point in mismatch seeds 44, 47, 59, 78 and 79 at tt, which
* the sparse solver found for the two seeds tried (44 and 47). seeds 51, 120, 122, 155 and 165
* still fail with them.
.nodeset v(xdut.vbn)=0.9 v(xdut.vbp)={vdd-0.97} v(xdut.vcn)=1.37 v(xdut.vcp)={vdd-1.33}
.nodeset v(xload.vbn)=0.9 v(xload.vbp)={vdd-0.97} v(xload.vcn)=1.37 v(xload.vcp)={vdd-1.33}
.nodeset v(xdut.x)={vdd/2} v(xdut.z)={vdd/2} v(xdut.n1)={vdd/2} v(xdut.xservo.vint)={vdd/2} v(xdut.xservo.outf)={vdd/2}
.nodeset v(xload.x)={vdd/2} v(xload.z)={vdd/2} v(xload.n1)={vdd/2} v(xload.xservo.vint)={vdd/2} v(xload.xservo.outf)={vdd/2}

* measured biquad, on its own supply
vdd1 vdd1 0 {vdd}
vcm1 vcms1 0 {vdd/2}
rcm1 vcms1 vcm1 50
ven1 ens1 0 {en*vdd}
ren1 ens1 en1 10k
xdut in out vcm1 en1 vdd1 0 boxkey

* next biquad as the load, with its own supply and mid-rail, servo on
vdd2 vdd2 0 {vdd}
vcm2 vcms2 0 {vdd/2}
rcm2 vcms2 vcm2 50
ven2 ens2 0 {vdd}
ren2 ens2 en2 10k
xload out out2 vcm2 en2 vdd2 0 boxkey

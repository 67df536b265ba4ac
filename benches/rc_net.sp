Boxkey network alone: ratio of r*n to r/n and of c*m to c/m
.include cells/rc_net.sp

* every node held at mid-supply, N1 10 mV above
vin in 0 dc {vdd/2}
vx x 0 dc {vdd/2} ac 0
vn1 n1 0 dc {vdd/2+0.01}
vz z 0 dc {vdd/2} ac 0
vcm cm 0 dc {vdd/2}
xnet in x n1 z cm 0 rc_net

.control
option numdgt=10

* r/n returns its current to cm and r*n to z
op
let rn_ratio = i(vcm)/i(vz)
print rn_ratio

* c/m seen from x at n1, c*m seen from z at cm, 1 MHz
alter @vx[acmag]=1
ac lin 1 1meg 1meg
let c_divided = imag(i(vn1))/(2*pi*1e6)
alter @vx[acmag]=0
alter @vz[acmag]=1
ac lin 1 1meg 1meg
let c_times = imag(i(vcm))/(2*pi*1e6)
let cm_ratio = c_times/ac1.c_divided
print cm_ratio
.endc

.end

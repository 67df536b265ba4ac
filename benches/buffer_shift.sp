* buffer level shift: OUT minus IN at idle, with the next section's input as the load

.include cells/bias.sp
.include cells/buffer.sp

vdd vdd 0 {vdd}
xbias vdd 0 vbn vbp vcn vcp bias
* the cascoded bias needs a start point for its operating point
.nodeset v(vbn)=0.9 v(vbp)={vdd-1.0} v(vcn)=1.4 v(vcp)={vdd-1.35}
vcm cm 0 {vdd/2}
vin in 0 {vdd/2}

xbuf in out vbn vbp vdd 0 buffer
rnext out next 12.2k
rnext_x next cm 240

.control
save v(in) v(out)
* idle from a short transient, since a failed operating point would silently become one
tran 1n 2u
meas tran shift avg v(out) from=1u to=2u
let vos_mv = (shift - v(in)[0])*1e3
print vos_mv
.endc

.end

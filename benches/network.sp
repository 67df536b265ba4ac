Boxkey rc network and buffer input, admittances between the network's nodes
.include cells/rc_net.sp
.include cells/buffer.sp
.include cells/bias.sp

* every node held by its own source, so each source's current is one column of the admittance matrix
vin in 0 dc {vdd/2} ac 0
vx x 0 dc {vdd/2} ac 0
vn1 n1 0 dc {vdd/2} ac 0
vz z 0 dc {vdd/2} ac 0
vcm cm 0 dc {vdd/2} ac 0
xnet in x n1 z cm 0 rc_net

* buffer at n1 with the next section's input as its load
vddbias vddbias 0 {vdd}
xbias vddbias 0 vbn vbp vcn vcp bias
vdd vdd 0 {vdd}
xbuf n1 out vbn vbp vdd 0 buffer
rnext out next 12.8k
rnext_x next cm 240
cnext out 0 5f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save vin#branch vx#branch vn1#branch vz#branch vcm#branch

* drive in
alter @vin[acmag]=1
ac dec 20 100k 1g
wrdata network_in.txt vin#branch vx#branch vn1#branch vz#branch vcm#branch

* drive x
alter @vin[acmag]=0
alter @vx[acmag]=1
ac dec 20 100k 1g
wrdata network_x.txt vin#branch vx#branch vn1#branch vz#branch vcm#branch

* drive n1
alter @vx[acmag]=0
alter @vn1[acmag]=1
ac dec 20 100k 1g
wrdata network_n1.txt vin#branch vx#branch vn1#branch vz#branch vcm#branch

* drive z
alter @vn1[acmag]=0
alter @vz[acmag]=1
ac dec 20 100k 1g
wrdata network_z.txt vin#branch vx#branch vn1#branch vz#branch vcm#branch

* drive cm
alter @vz[acmag]=0
alter @vcm[acmag]=1
ac dec 20 100k 1g
wrdata network_cm.txt vin#branch vx#branch vn1#branch vz#branch vcm#branch
.endc
.end

Boxkey small-signal response from IN to OUT
.include cells/boxkey.sp
.include benches/fixture.sp

vsrc src 0 dc {vdd/2} ac 1
rs src in 500

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac dec 100 100k 2g
let h = v(out)/v(in)
wrdata ac.txt h
.endc
.end

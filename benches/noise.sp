Boxkey output noise from 100 kHz to 100 MHz, estimated with .noise
.include cells/boxkey.sp
.include benches/fixture.sp

* klu gives wrong .noise results, so the sparse solver is asked for
.option sparse

* the source resistor is part of the bench, so its noise is counted
vsrc src 0 dc {vdd/2} ac 1
rs src in 500

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* response for the pole fit, from the same operating point
ac dec 100 100k 100meg
let h = v(out)/v(in)
wrdata ac.txt h

* the spectrum is the plot before the integrated noise
noise v(out) vsrc dec 50 100k 100meg
setplot previous
wrdata noise.txt onoise_spectrum
.endc
.end

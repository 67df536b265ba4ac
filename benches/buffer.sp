* buffer block testbench: 2 MHz tone from the filter output impedance into the next biquad input

.include cells/bias.sp
.include cells/buffer.sp

* supplies and bias
* the bias has its own supply so that idd_ua counts the buffer alone
vdd_bias vddbias 0 {vdd}
xbias vddbias 0 vbn vbp vcn vcp bias
* the cascoded bias needs a start point for its operating point in this testbench
.nodeset v(vbn)=0.9 v(vbp)={vdd-1.0} v(vcn)=1.4 v(vcp)={vdd-1.35}
vdd vdd 0 {vdd}
vcm cm 0 {vdd/2}

* source with the filter output impedance
.param amplitude=0.25
vsource source 0 dc {vdd/2} ac 1 sin({vdd/2} {amplitude} 2meg)
rsource source in 8k

xbuf in out vbn vbp vdd 0 buffer

* next biquad input
rnext out next 12.2k
rnext_x next cm 240
cnext out 0 5f

.control
save v(in) v(out) v(source) i(vdd)
* tone, four whole periods after 1 us of settling
tran 0.2n 3u 0 0.2n
* the dc is removed first because it leaks into the harmonic sums at about -90 dB of itself
meas tran in_dc avg v(in) from=1u to=3u
meas tran out_dc avg v(out) from=1u to=3u
let in_ac = v(in) - in_dc
let out_ac = v(out) - out_dc
let w1 = 2*pi*2e6
let w3 = 3*w1
let in_sin = in_ac*sin(w1*time)
let in_cos = in_ac*cos(w1*time)
let out_sin = out_ac*sin(w1*time)
let out_cos = out_ac*cos(w1*time)
let out3_sin = out_ac*sin(w3*time)
let out3_cos = out_ac*cos(w3*time)
meas tran in1_sin avg in_sin from=1u to=3u
meas tran in1_cos avg in_cos from=1u to=3u
meas tran out1_sin avg out_sin from=1u to=3u
meas tran out1_cos avg out_cos from=1u to=3u
meas tran out3_sin_avg avg out3_sin from=1u to=3u
meas tran out3_cos_avg avg out3_cos from=1u to=3u
let fund_in = sqrt(in1_sin^2 + in1_cos^2)
let fund_out = sqrt(out1_sin^2 + out1_cos^2)
let third_out = sqrt(out3_sin_avg^2 + out3_cos_avg^2)
let gain_db = 20*log10(fund_out/fund_in)
let hd3_dbc = 20*log10(third_out/fund_out)
print gain_db hd3_dbc

* idle offset and supply current
alterparam amplitude=0
reset
tran 1n 2u
let offset = v(out)-v(in)
meas tran offset_idle avg offset from=1u to=2u
meas tran idd_idle avg i(vdd) from=1u to=2u
let vos_mv = offset_idle*1e3
let idd_ua = -idd_idle*1e6
print vos_mv idd_ua

* input capacitance at the pole frequency, and bandwidth
ac dec 50 100k 10g
let yin = (v(source)-v(in))/8k/v(in)
let cin = imag(yin)/(2*pi*frequency)
meas ac cin_pole find cin at=16.58meg
let gain_ac = vdb(out)-vdb(in)
meas ac gain_1meg find gain_ac at=1meg
let gain_drop = gain_ac - gain_1meg
meas ac f3db when gain_drop=-3
meas ac gain_max max gain_ac
let cin_ff = cin_pole*1e15
let bw_mhz = f3db/1e6
let peak_db = gain_max - gain_1meg
print cin_ff bw_mhz peak_db
.endc

.end

Boxkey core block: current gain, input impedance, delay and output capacitance
.include cells/core.sp
.include cells/bias.sp

* supplies
vdd vdd 0 {vdd}
vddref vddref 0 {vdd}
vcm cm 0 {vdd/2}
ry cm y 50

* bias on its own supply, so idd_ua counts the core alone
xbias vddref 0 vbn vbp vcn vcp bias

* stimulus and load
ix cm x dc 0 ac 1
rterm x cm 1e12
vz z 0 dc {vdd/2} ac 0

xcore y x z vbn vbp vcn vcp vdd 0 core

* replica of the copy diode's degeneration resistor
vreplica nreplica 0 0.06
xrreplica nreplica 0 0 rppd w=4u l=4.3u b=0

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* idle currents from a transient, because a failed operating point would pass silently.
* the x stage current is read across the pmos copy diode's degeneration resistor, with a
* replica of that resistor giving this corner's resistance, so it holds for the drawn core too.
save vdd#branch v(vdd) v(xcore.xccii.dps) vreplica#branch
tran 2n 1u
meas tran supply_a avg vdd#branch from=0.5u to=1u
meas tran vdps avg v(xcore.xccii.dps) from=0.5u to=1u
meas tran vsupply avg v(vdd) from=0.5u to=1u
meas tran ireplica avg vreplica#branch from=0.5u to=1u
let rdeg = -0.06/ireplica
let idd = -1e6*supply_a
let iq = 1e6*(vsupply - vdps)/rdeg
echo "iq_ua = $&iq"
set rdeg_ohm = "$&rdeg"
echo "idd_ua = $&idd"

* current gain and impedance at x
save x vz#branch
ac dec 200 100k 1g
let alpha = -vz#branch
let alpha_re = real(alpha)
let zx = v(x)
let zx_re = real(zx)
let zx_mag = abs(zx)
* lag against the dc sign of alpha_i, which is negative
let lag = 180/pi*cph(-alpha)
wrdata core_ac.txt alpha zx
meas ac alpha_at_1m find alpha_re at=1meg
meas ac zx_at_1m find zx_re at=1meg
meas ac zx_peak max zx_mag from=100k to=1g
meas ac phase_low find lag at=16.58meg
meas ac phase_high find lag at=22meg
meas ac phase_pole find lag at=22.5meg
let tau_ns = -1e9*(phase_high-phase_low)/360/(22meg-16.58meg)
let phase_deg = -phase_pole
echo "alpha_i = $&alpha_at_1m"
echo "ri_ohm = $&zx_at_1m"
* r_i against an rppd resistor of this corner, which should stay constant
let ri_ratio = zx_at_1m/$rdeg_ohm
echo "ri_ratio = $&ri_ratio"
echo "zx_max_ohm = $&zx_peak"
echo "tau_ns = $&tau_ns"
echo "phase_deg = $&phase_deg"

* output admittance at z with x terminated as in the filter
alter @ix[acmag]=0
alter @vz[acmag]=1
alter rterm=13k
ac dec 200 100k 1g
let yz = -vz#branch
let cz = imag(yz)/(2*pi*frequency)
let gz = real(yz)
meas ac co_f find cz at=16.58meg
meas ac go_s find gz at=16.58meg
let co_ff = 1e15*co_f
let go_us = 1e6*go_s
echo "co_ff = $&co_ff"
echo "go_us = $&go_us"
wrdata core_z.txt yz
.endc
.end

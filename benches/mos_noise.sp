Lone sg13_hv devices in saturation: drain current noise against 4kTgm
* klu gives wrong .noise results, so the sparse solver is asked for
.option sparse
* each drain is held at mid-rail by a voltage source whose current a noiseless
* ccvs turns into a voltage, so v(idn) and v(idp) carry the drain current noise

* nmos like the core's bias sink
vdn dn 0 dc {vdd/2}
vgn gn 0 dc 0.8 ac 1
xmn dn gn 0 0 sg13_hv_nmos w=10u l=1u ng=5
hidn idn 0 vdn 1

* pmos like the core's bias source
vsp sp 0 dc {vdd}
vdp dp 0 dc {vdd/2}
vgp gp 0 dc 2.4 ac 1
xmp dp gp sp sp sg13_hv_pmos w=30u l=1u ng=5
hidp idp 0 vdp 1

btemp tk 0 v=temper+273.15

.control
* gate voltages for 50 ua
dc vgn 0.2 2 5m
let current = -vdn#branch
meas dc vgs_n when current=50u
alter @vgn[dc] = $&vgs_n
dc vgp 1.3 3.1 5m
let current = vdp#branch
meas dc vgs_p when current=50u
alter @vgp[dc] = $&vgs_p
op
set kelvin = $&v(tk)
let id_n = -1e6*vdn#branch
let id_p = 1e6*vdp#branch
echo "id_n_ua = $&id_n"
echo "id_p_ua = $&id_p"

* the spectrum is the plot before the integrated noise
* g_m from the gain at 100 khz, the thermal noise at 100 mhz above the flicker corner
noise v(idn) vgn dec 1 100k 100meg
setplot previous
let gamma_n = onoise_spectrum[3]^2/(4*1.380649e-23*$kelvin*onoise_spectrum[0]/inoise_spectrum[0])
echo "gamma_n = $&gamma_n"
noise v(idp) vgp dec 1 100k 100meg
setplot previous
let gamma_p = onoise_spectrum[3]^2/(4*1.380649e-23*$kelvin*onoise_spectrum[0]/inoise_spectrum[0])
echo "gamma_p = $&gamma_p"
.endc
.end

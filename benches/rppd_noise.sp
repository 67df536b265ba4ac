Lone rppd resistor: thermal noise against 4kTR
* klu gives wrong .noise results, so the sparse solver is asked for
.option sparse
* one resistor 2 um wide like the network's, fed by a noiseless current source so that
* v(r) carries its own noise voltage and the dc drop gives its resistance

ir 0 r dc 1u ac 1
xr r 0 0 rppd w=2u l=65.06u b=0

btemp tk 0 v=temper+273.15

.control
op
set kelvin = $&v(tk)
let resistance = v(r)/1u
set resistance_ohm = $&resistance
echo "r_ohm = $resistance_ohm"

* density at 1 mhz, far above the flicker corner at 1 ua
* the spectrum is the plot before the integrated noise
noise v(r) ir dec 1 1meg 10meg
setplot previous
let noise_ratio = onoise_spectrum[0]^2/(4*1.380649e-23*$kelvin*$resistance_ohm)
echo "noise_ratio = $&noise_ratio"
.endc
.end

Servo input offset, with Z held at mid-rail
.include cells/bias.sp
.include cells/servo.sp

vdd1 vdd1 0 {vdd}
xbias vdd1 0 vbn vbp vcn vcp bias
vcm1 vcm1 0 {vdd/2}
ven en 0 {vdd}
vz z 0 {vdd/2}
vsense sense vcm1 dc 0
xservo sense vcm1 z en vbn vbp vcn vcp vdd1 0 servo

.control
* the same 1 Tohm shunt as the servo load testbench, for the cascoded bias's operating point
option numdgt=10 rshunt=1e12

* the integrator's gain puts the whole correction range within about 2 mV of input
dc vsense -10m 10m 10u
let iz_ua = 1e6*vz#branch
meas dc vos when iz_ua=0
let vos_mv = 1e3*vos
print vos_mv
.endc
.end

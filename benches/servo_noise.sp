Servo share of the output noise from 100 kHz to 100 MHz, estimated with .noise
.include cells/boxkey.sp
.include benches/fixture.sp

* klu gives wrong .noise results, so the sparse solver is asked for
.option sparse

vsrc src 0 dc {vdd/2} ac 1
rs src in 500

* the servo's share is the output noise power with EN high less that with EN low. EN low also
* moves the loading at z (0.5 fF, 0.02 us), which shifts q_p by under 0.05 %, so the share
* carries about that much power of its own
.control
option numdgt=10
noise v(out) vsrc dec 50 100k 100meg

alterparam en=0
reset
noise v(out) vsrc dec 50 100k 100meg

* each noise run leaves a spectrum plot and a total plot
let noise_on_uvrms = 1e6*noise2.onoise_total
let noise_off_uvrms = 1e6*noise4.onoise_total
let servo_noise_pct = 100*(1-(noise_off_uvrms/noise_on_uvrms)^2)
print noise_on_uvrms noise_off_uvrms servo_noise_pct
.endc
.end

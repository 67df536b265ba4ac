* fixture shared by the boxkey testbenches

* measured biquad, on its own supply
vdd1 vdd1 0 {vdd}
vcm1 vcms1 0 {vdd/2}
rcm1 vcms1 vcm1 50
xdut in out vcm1 vdd1 0 boxkey

* next biquad as the load, with its own supply and mid-rail
vdd2 vdd2 0 {vdd}
vcm2 vcms2 0 {vdd/2}
rcm2 vcms2 vcm2 50
xload out out2 vcm2 vdd2 0 boxkey

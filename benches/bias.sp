* bias block testbench: supply ramp start-up, unit currents and supply drift

.include cells/bias.sp

* 1 us supply ramp from t = 0
.param supply={vdd}
vdd vdd 0 pwl(0 0 1u {supply})
xbias vdd 0 vbn vbp vcn vcp bias

* unit current sources held at mid-supply
vmid mid 0 pwl(0 0 1u {supply/2})
vsense_n mid dn 0
xunit_n dn vbn 0 0 sg13_hv_nmos w=2u l=1u
vdd_unit vddu 0 pwl(0 0 1u {supply})
vsense_p dp mid 0
xunit_p dp vbp vddu vddu sg13_hv_pmos w=6u l=1u

* replica of the reference resistor, segment for segment, so the current is read with this
* corner's resistance
vreplica nreplica 0 0.13
xrreplica_1 nreplica nreplica_1 0 rppd w=1u l=25.11u
xrreplica_2 nreplica_1 0 0 rppd w=1u l=25.11u

.control
save v(vdd) v(xbias.nref) v(vbn) v(vbp) v(vcn) v(vcp) i(vdd) i(vsense_n) i(vsense_p) i(vreplica)
tran 5n 25u

* final values over the last microsecond
meas tran vref_final avg v(xbias.nref) from=24u to=25u
meas tran vbn_v avg v(vbn) from=24u to=25u
meas tran vbp_v avg v(vbp) from=24u to=25u
meas tran vcn_v avg v(vcn) from=24u to=25u
meas tran vcp_v avg v(vcp) from=24u to=25u
meas tran idd_final avg i(vdd) from=24u to=25u
meas tran iunit_n avg i(vsense_n) from=24u to=25u
meas tran iunit_p avg i(vsense_p) from=24u to=25u
meas tran ireplica avg i(vreplica) from=24u to=25u
let rref_kohm = -0.13/ireplica/1e3
let iref_ua = vref_final/rref_kohm*1e3
let idd_ua = -idd_final*1e6
let iunit_n_ua = iunit_n*1e6
let iunit_p_ua = iunit_p*1e6

* start-up time from VDD reaching 3.0 V
let settle_error = abs(v(xbias.nref)/vref_final - 1)
meas tran t_settle when settle_error=0.02 cross=last
meas tran t_reach when v(vdd)=3.0 cross=1
let t_start_us = max(t_settle - t_reach, 0)*1e6
* a loop that never started settles to nothing, so it gets the whole run
if iref_ua < 5 or iref_ua > 20
  let t_start_us = 24
end

print iref_ua rref_kohm vbn_v vbp_v vcn_v vcp_v idd_ua t_start_us iunit_n_ua iunit_p_ua

* reference current at both ends of the supply range, each from its own ramp
alterparam supply=3.0
reset
tran 5n 25u
meas tran vref_low avg v(xbias.nref) from=24u to=25u
alterparam supply=3.6
reset
tran 5n 25u
meas tran vref_high avg v(xbias.nref) from=24u to=25u
let iref_3v0_ua = tran2.vref_low/tran1.rref_kohm*1e3
let iref_3v6_ua = vref_high/tran1.rref_kohm*1e3
let iref_supply_pct = 100*(iref_3v6_ua - iref_3v0_ua)/iref_3v0_ua
print iref_3v0_ua iref_3v6_ua iref_supply_pct
.endc

.end

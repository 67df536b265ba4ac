* bias: cascoded constant-gm beta multiplier with start-up

.subckt bias VDD VSS VBN VBP VCN VCP

* reference loop
* both mirror outputs are cascoded, so neither drain follows the supply. the diodes stay plain,
* which keeps VBN and VBP at the gate voltages of the unit sources they feed.
xmp1 VBP VBP VDD VDD sg13_hv_pmos w=6u l=1u ; pmos unit, sets VBP
xmp2 np2 VBP VDD VDD sg13_hv_pmos w=5.7u l=1u ; 5 % short of a unit, trims the loop to 10 uA at tt
xmp2c VBN VCP np2 np2 sg13_hv_pmos w=6u l=1u ; unit, own well
xmn1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=1u ; nmos unit, sets VBN
xmn2 nn2 VBN nref VSS sg13_hv_nmos w=2u l=1u m=5 ; five units, the beta ratio of the loop
xmn2c VBP VCN nn2 VSS sg13_hv_nmos w=2u l=1u m=5 ; density of xmn2, leaves it 0.4 V of vds at tt
xrref nref VSS VSS rppd w=1u l=50.5u ; 13.04 kohm at tt for 10 uA, v(nref) = 0.130 V

* cascode gates
* a diode over rppd for each gate. the resistor drops grow hot with the loop current, so they are
* sized for the output cascodes at Z hot and the diodes for the mirror units cold.
* VCP takes its current from VCN rather than VBN, because the loop's pmos cascode is off until
* VCP falls, and a VBN-fed VCP would then never leave VDD after a supply ramp.
xmp3 VCN VBP VDD VDD sg13_hv_pmos w=6u l=1u ; 10 uA
xmn3 VCN VCN ncn VSS sg13_hv_nmos w=4u l=1u ; two units wide, body on VSS like the cascodes
xrcn ncn VSS VSS rppd w=1u l=170u ; 43.7 kohm
xmn4 VCP VCN ncn4 VSS sg13_hv_nmos w=4u l=1u ; copy of xmn3 with its own resistor, 10 uA
xrcn4 ncn4 VSS VSS rppd w=1u l=170u ; same as xrcn
xmp4 VCP VCP ncp ncp sg13_hv_pmos w=6u l=1u ; unit, own well like the pmos cascodes
xrcp VDD ncp VSS rppd w=1u l=136u ; 35.0 kohm

* start-up
* msense must beat the pull-up at every corner, or mstart stays partly on
xmpull1 npull VSS VDD VDD sg13_hv_pmos w=0.5u l=10u ; two long devices in series, about 2 uA
xmpull2 nstart VSS npull VDD sg13_hv_pmos w=0.5u l=10u
xmsense nstart VBN VSS VSS sg13_hv_nmos w=2u l=1u m=2 ; two units, 8x the pull-up at tt
xmstart VBP nstart VSS VSS sg13_hv_nmos w=2u l=1u ; pulls VBP down only while VBN is low

* bias line decoupling
* each cap ties its line to the rail that holds the loop off, so a fast supply ramp cannot start
* the loop without mstart
xcbp VBP VDD cap_cmim w=20u l=20u ; 0.6 pF
xcbn VBN VSS cap_cmim w=20u l=20u ; 0.6 pF
xccp VCP VDD cap_cmim w=20u l=20u ; 0.6 pF
xccn VCN VSS cap_cmim w=20u l=20u ; 0.6 pF

* wire loads
xcw_vbn VBN VSS cparasitic c=10f
xcw_vbp VBP VSS cparasitic c=10f
xcw_vcn VCN VSS cparasitic c=10f
xcw_vcp VCP VSS cparasitic c=10f
xcw_nref nref VSS cparasitic c=2f
xcw_ncn ncn VSS cparasitic c=2f
xcw_ncn4 ncn4 VSS cparasitic c=2f
xcw_ncp ncp VSS cparasitic c=2f
xcw_np2 np2 VSS cparasitic c=1f
xcw_nn2 nn2 VSS cparasitic c=1f
xcw_nstart nstart VSS cparasitic c=2f
xcw_npull npull VSS cparasitic c=1f

.ends bias

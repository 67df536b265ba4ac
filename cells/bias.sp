* bias: cascoded constant-gm beta multiplier with start-up

.subckt bias VDD VSS VBN VBP VCN VCP

* reference loop
* both mirror outputs are cascoded, so neither drain follows the supply. the diodes stay plain,
* which keeps VBN and VBP at the gate voltages of the unit sources they feed.
xmp1 VBP VBP VDD VDD sg13_hv_pmos w=6u l=1u ; pmos unit, sets VBP
xmp2 np2 VBP VDD VDD sg13_hv_pmos w=5.7u l=1u ; 5 % short of a unit, trims the loop to 10 uA at tt
xmp2c VBN VCP np2 np2 sg13_hv_pmos w=6u l=1u ; unit, own well
xmn1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=1u ; nmos unit, sets VBN
xmn2_1 nn2 VBN nref VSS sg13_hv_nmos w=2u l=1u ; five units of xmn1, the beta ratio of the loop
xmn2_2 nn2 VBN nref VSS sg13_hv_nmos w=2u l=1u
xmn2_3 nn2 VBN nref VSS sg13_hv_nmos w=2u l=1u
xmn2_4 nn2 VBN nref VSS sg13_hv_nmos w=2u l=1u
xmn2_5 nn2 VBN nref VSS sg13_hv_nmos w=2u l=1u
xmn2c_1 VBP VCN nn2 VSS sg13_hv_nmos w=2u l=1u ; density of xmn2, leaves it 0.4 V of vds at tt
xmn2c_2 VBP VCN nn2 VSS sg13_hv_nmos w=2u l=1u
xmn2c_3 VBP VCN nn2 VSS sg13_hv_nmos w=2u l=1u
xmn2c_4 VBP VCN nn2 VSS sg13_hv_nmos w=2u l=1u
xmn2c_5 VBP VCN nn2 VSS sg13_hv_nmos w=2u l=1u

* reference resistor
* 13.04 kohm at tt for 10 uA, v(nref) = 0.130 V, in two straight segments. each segment adds
* two 35 ohm heads, so the segments are 0.28 um shorter than half of the 50.5 um body.
xrref_1 nref nref_1 VSS rppd w=1u l=25.11u
xrref_2 nref_1 VSS VSS rppd w=1u l=25.11u

* cascode gates
* a diode over rppd for each gate. the resistor drops grow hot with the loop current, so they are
* sized for the output cascodes at Z hot and the diodes for the mirror units cold.
* VCP takes its current from VCN rather than VBN, because the loop's pmos cascode is off until
* VCP falls, and a VBN-fed VCP would then never leave VDD after a supply ramp.
xmp3 VCN VBP VDD VDD sg13_hv_pmos w=6u l=1u ; 10 uA
xmn3 VCN VCN ncn VSS sg13_hv_nmos w=4u l=1u ; two units wide, body on VSS like the cascodes
xmn4 VCP VCN ncn4 VSS sg13_hv_nmos w=4u l=1u ; copy of xmn3 with its own resistor, 10 uA
xmp4 VCP VCP ncp ncp sg13_hv_pmos w=6u l=1u ; unit, own well like the pmos cascodes

* cascode gate resistors
* 43.7 kohm under xmn3 and under xmn4, 35.0 kohm over xmp4, each in segments shortened for their heads
xrcn_1 ncn ncn_1 VSS rppd w=1u l=42.3u
xrcn_2 ncn_1 ncn_2 VSS rppd w=1u l=42.3u
xrcn_3 ncn_2 ncn_3 VSS rppd w=1u l=42.3u
xrcn_4 ncn_3 VSS VSS rppd w=1u l=42.3u
xrcn4_1 ncn4 ncn4_1 VSS rppd w=1u l=42.3u
xrcn4_2 ncn4_1 ncn4_2 VSS rppd w=1u l=42.3u
xrcn4_3 ncn4_2 ncn4_3 VSS rppd w=1u l=42.3u
xrcn4_4 ncn4_3 VSS VSS rppd w=1u l=42.3u
xrcp_1 VDD ncp_1 VSS rppd w=1u l=45.15u
xrcp_2 ncp_1 ncp_2 VSS rppd w=1u l=45.15u
xrcp_3 ncp_2 ncp VSS rppd w=1u l=45.15u

* start-up
* msense must beat the pull-up at every corner, or mstart stays partly on
xmpull1 npull VSS VDD VDD sg13_hv_pmos w=0.5u l=10u ; two long devices in series, about 2 uA
xmpull2 nstart VSS npull VDD sg13_hv_pmos w=0.5u l=10u
xmsense_1 nstart VBN VSS VSS sg13_hv_nmos w=2u l=1u ; two units of xmn1, 8x the pull-up at tt
xmsense_2 nstart VBN VSS VSS sg13_hv_nmos w=2u l=1u
xmstart VBP nstart VSS VSS sg13_hv_nmos w=2u l=1u ; pulls VBP down only while VBN is low

* bias line decoupling
* each cap ties its line to the rail that holds the loop off, so a fast supply ramp cannot start
* the loop without mstart
xcbp VBP VDD cap_cmim w=20u l=20u ; 0.6 pF
xcbn VBN VSS cap_cmim w=20u l=20u ; 0.6 pF
xccp VCP VDD cap_cmim w=20u l=20u ; 0.6 pF
xccn VCN VSS cap_cmim w=20u l=20u ; 0.6 pF

.ends bias

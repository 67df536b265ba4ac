* bias: constant-gm beta multiplier with start-up

.subckt bias VDD VSS VBN VBP VCN VCP

* reference loop
xmp1 VBP VBP VDD VDD sg13_hv_pmos w=6u l=1u ; pmos unit, sets VBP
xmp2 VBN VBP VDD VDD sg13_hv_pmos w=5.6u l=1u ; 7 % short of a unit to offset mn1 running at vds = vgs
xmn1 VBN VBN VSS VSS sg13_hv_nmos w=2u l=1u ; nmos unit, sets VBN
xmn2 VBP VBN nref VSS sg13_hv_nmos w=2u l=1u m=4 ; four units, the beta ratio of the loop
xrref nref VSS VSS rppd w=1u l=50.5u ; 13.04 kohm at tt for 10 uA, v(nref) = 0.130 V

* cascode gates
* a unit diode over 0.39 v of rppd at tt, which grows hot like the mirrors' degeneration drops
xmp3 VCN VBP VDD VDD sg13_hv_pmos w=6u l=1u ; 10 uA
xmn3 VCN VCN ncn VSS sg13_hv_nmos w=2u l=1u ; unit density, body on VSS like the cascodes
xrcn ncn VSS VSS rppd w=1u l=150u ; 38.6 kohm
xmn4 VCP VBN VSS VSS sg13_hv_nmos w=2u l=1u ; 10 uA
xmp4 VCP VCP ncp ncp sg13_hv_pmos w=6u l=1u ; unit density, own well like the pmos cascodes
xrcp VDD ncp VSS rppd w=1u l=149u ; 38.6 kohm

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

* wire loads
xcw_vbn VBN VSS cparasitic c=10f
xcw_vbp VBP VSS cparasitic c=10f
xcw_vcn VCN VSS cparasitic c=10f
xcw_vcp VCP VSS cparasitic c=10f
xcw_nref nref VSS cparasitic c=2f
xcw_ncn ncn VSS cparasitic c=2f
xcw_ncp ncp VSS cparasitic c=2f
xcw_nstart nstart VSS cparasitic c=2f
xcw_npull npull VSS cparasitic c=1f

.ends bias

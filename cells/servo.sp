* servo: offset integrator from OUT to a correction current at Z

.subckt servo OUT VCM Z EN VBN VBP VCN VCP VDD VSS

* input filter
* a pole near 155 khz keeps the 2 mhz signal off the integrator pair, so it is not rectified
xrfilt OUT OUTF VSS rppd w=0.5u l=770u b=0 ; 400 kohm
xcfilt OUTF VCM cap_cmim w=40u l=40u ; 2.4 pF, plus about 0.7 pF of xp1 gate

* integrator pair
* weak inversion with split tails and rppd between the sources, about 2.2 uS
xp1 D1 OUTF S1 S1 sg13_hv_pmos w=20u l=10u ; 200 um2 for 0.45 mV sigma, own well
xp2 VINT VCM S2 S2 sg13_hv_pmos w=20u l=10u ; same as xp1
xrdeg1 S1 S2 VSS rppd w=0.5u l=577u b=0 ; 300 kohm against 2/gm of 620 kohm
xt1a S1A VBP VDD VDD sg13_hv_pmos w=3u l=10u ; stacked, 0.2 uA from the 10 uA bias unit
xt1b S1 VBP S1A VDD sg13_hv_pmos w=3u l=10u
xt2a S2A VBP VDD VDD sg13_hv_pmos w=3u l=10u ; same as xt1a
xt2b S2 VBP S2A VDD sg13_hv_pmos w=3u l=10u

* integrator load
* the offset of the load mirror is its current mismatch times 0.1 V (I/Gm), so it runs
* long and strongly inverted
xl1a D1 D1 L1A VSS sg13_hv_nmos w=2u l=10u ; four in series, l of 40 um
xl1b L1A D1 L1B VSS sg13_hv_nmos w=2u l=10u
xl1c L1B D1 L1C VSS sg13_hv_nmos w=2u l=10u
xl1d L1C D1 VSS VSS sg13_hv_nmos w=2u l=10u
xl2a VINT D1 L2A VSS sg13_hv_nmos w=2u l=10u ; same as xl1a
xl2b L2A D1 L2B VSS sg13_hv_nmos w=2u l=10u
xl2c L2B D1 L2C VSS sg13_hv_nmos w=2u l=10u
xl2d L2C D1 VSS VSS sg13_hv_nmos w=2u l=10u

* integrating capacitor
* held to VCM rather than VSS, so a step of VDD and VCM together does not move VINT against VCM.
* the series resistor cancels the lag of the input filter and of the load mirror (near 600 khz).
* without it the loop's extra phase lifts the gain by about f_hp over the filter pole (0.2 dB
* at 100 khz).
xrzero VINT VINTC VSS rppd w=0.5u l=250u b=0 ; 130 kohm
xcint VINTC VCM cap_cmim w=81.6u l=81.6u ; 10 pF

* output pair
* 10 uA a side, about 31 uS, VINT above VCM pulls current out of Z
xm3 D3 VINT S3 VSS sg13_hv_nmos w=4u l=2u ; gm near 60 uS
xm4 D4 VCM S4 VSS sg13_hv_nmos w=4u l=2u ; same as xm3
xrdeg2 S3 S4 VSS rppd w=1u l=115u b=0 ; 30 kohm
xt3 S3 VBT VSS VSS sg13_hv_nmos w=2u l=1u ; bias unit
xt4 S4 VBT VSS VSS sg13_hv_nmos w=2u l=1u ; bias unit

* output mirrors
* the units that face Z copy the gain mirror's densities and drops, so VCN and VCP suit their
* cascodes, and the cascodes keep Z at 0.03 uS
xp4d D4 D4 P4S VDD sg13_hv_pmos w=6u l=0.4u
xrp4d VDD P4S VSS rppd w=1u l=87.6u b=0 ; 22.8 kohm, 0.23 V at 10 uA
xp4o P4C D4 P4O VDD sg13_hv_pmos w=6u l=0.4u
xrp4o VDD P4O VSS rppd w=1u l=87.6u b=0
xpc Z VCP P4C P4C sg13_hv_pmos w=3u l=0.4u ; own well, so its well stays off Z
xp3d D3 D3 P3S VDD sg13_hv_pmos w=6u l=0.4u
xrp3d VDD P3S VSS rppd w=1u l=87.6u b=0
xp3o N3D D3 P3O VDD sg13_hv_pmos w=6u l=0.4u
xrp3o VDD P3O VSS rppd w=1u l=87.6u b=0
xn3d N3D N3D N3S VSS sg13_hv_nmos w=3.5u l=0.7u
xrn3d N3S VSS VSS rppd w=1u l=76u b=0 ; 19.8 kohm, 0.2 V at 10 uA
xn3o N3C N3D N3O VSS sg13_hv_nmos w=3.5u l=0.7u
xrn3o N3O VSS VSS rppd w=1u l=76u b=0
xnc Z VCN N3C VSS sg13_hv_nmos w=1.5u l=0.45u

* mode switches
* EN low takes the output tails to VSS and holds VINT at VCM, so Z carries no current and
* EN rising starts from a balanced integrator
xinvp ENB EN VDD VDD sg13_hv_pmos w=1u l=1u
xinvn ENB EN VSS VSS sg13_hv_nmos w=1u l=1u
xpass VBT EN VBN VSS sg13_hv_nmos w=1u l=1u
xoff VBT ENB VSS VSS sg13_hv_nmos w=1u l=1u
xholdn VINT ENB VCM VSS sg13_hv_nmos w=1u l=1u
xholdp VINT EN VCM VDD sg13_hv_pmos w=1u l=1u

* wire loads
xcw_z Z VSS cparasitic c=1f
xcw_outf OUTF VSS cparasitic c=2f
xcw_vint VINT VSS cparasitic c=3f
xcw_vbt VBT VSS cparasitic c=2f
xcw_d3 D3 VSS cparasitic c=1f
xcw_d4 D4 VSS cparasitic c=1f
xcw_n3d N3D VSS cparasitic c=1f
xcw_p4c P4C VSS cparasitic c=1f
xcw_n3c N3C VSS cparasitic c=1f

.ends servo

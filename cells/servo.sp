* servo: offset integrator from OUT to a correction current at Z

.subckt servo OUT VCM Z EN VBN VBP VCN VCP VDD VSS

* input filter
* a pole near 155 khz keeps the 2 mhz signal off the integrator pair, so it is not rectified
* 400 kohm in ten straight 77 um segments
xrfilt1 OUT RFILT1 VSS rppd w=0.5u l=77u b=0
xrfilt2 RFILT1 RFILT2 VSS rppd w=0.5u l=77u b=0
xrfilt3 RFILT2 RFILT3 VSS rppd w=0.5u l=77u b=0
xrfilt4 RFILT3 RFILT4 VSS rppd w=0.5u l=77u b=0
xrfilt5 RFILT4 RFILT5 VSS rppd w=0.5u l=77u b=0
xrfilt6 RFILT5 RFILT6 VSS rppd w=0.5u l=77u b=0
xrfilt7 RFILT6 RFILT7 VSS rppd w=0.5u l=77u b=0
xrfilt8 RFILT7 RFILT8 VSS rppd w=0.5u l=77u b=0
xrfilt9 RFILT8 RFILT9 VSS rppd w=0.5u l=77u b=0
xrfilt10 RFILT9 OUTF VSS rppd w=0.5u l=77u b=0
xcfilt OUTF VCM cap_cmim w=20u l=80u ; 2.4 pF, plus about 0.7 pF of the pair's gates

* integrator pair
* weak inversion with split tails and rppd between the sources, about 2.2 uS
* each side is four 5 um units, 200 um2 in all for 0.45 mV sigma, in wells on its own source
xp1a D1 OUTF S1 S1 sg13_hv_pmos w=5u l=10u
xp1b D1 OUTF S1 S1 sg13_hv_pmos w=5u l=10u
xp1c D1 OUTF S1 S1 sg13_hv_pmos w=5u l=10u
xp1d D1 OUTF S1 S1 sg13_hv_pmos w=5u l=10u
xp2a VINT VCM S2 S2 sg13_hv_pmos w=5u l=10u
xp2b VINT VCM S2 S2 sg13_hv_pmos w=5u l=10u
xp2c VINT VCM S2 S2 sg13_hv_pmos w=5u l=10u
xp2d VINT VCM S2 S2 sg13_hv_pmos w=5u l=10u

* 300 kohm against 2/gm of 620 kohm, in eight segments
xrdeg1a S1 RDEG1A VSS rppd w=0.5u l=72.125u b=0
xrdeg1b RDEG1A RDEG1B VSS rppd w=0.5u l=72.125u b=0
xrdeg1c RDEG1B RDEG1C VSS rppd w=0.5u l=72.125u b=0
xrdeg1d RDEG1C RDEG1D VSS rppd w=0.5u l=72.125u b=0
xrdeg1e RDEG1D RDEG1E VSS rppd w=0.5u l=72.125u b=0
xrdeg1f RDEG1E RDEG1F VSS rppd w=0.5u l=72.125u b=0
xrdeg1g RDEG1F RDEG1G VSS rppd w=0.5u l=72.125u b=0
xrdeg1h RDEG1G S2 VSS rppd w=0.5u l=72.125u b=0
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
* 130 kohm in four segments
xrzero1 VINT RZERO1 VSS rppd w=0.5u l=62.5u b=0
xrzero2 RZERO1 RZERO2 VSS rppd w=0.5u l=62.5u b=0
xrzero3 RZERO2 RZERO3 VSS rppd w=0.5u l=62.5u b=0
xrzero4 RZERO3 VINTC VSS rppd w=0.5u l=62.5u b=0
* 10 pF in two units, because one MIM may not exceed 5625 um2
xcint VINTC VCM cap_cmim w=40.8u l=81.6u
xcint2 VINTC VCM cap_cmim w=40.8u l=81.6u

* output pair
* 10 uA a side, about 31 uS, VINT above VCM pulls current out of Z
xm3 D3 VINT S3 VSS sg13_hv_nmos w=4u l=2u ; gm near 60 uS
xm4 D4 VCM S4 VSS sg13_hv_nmos w=4u l=2u ; same as xm3
xrdeg2a S3 RDEG2 VSS rppd w=1u l=57.5u b=0 ; 30 kohm in two segments
xrdeg2b RDEG2 S4 VSS rppd w=1u l=57.5u b=0
xt3 S3 VBT VSS VSS sg13_hv_nmos w=2u l=1u ; bias unit
xt4 S4 VBT VSS VSS sg13_hv_nmos w=2u l=1u ; bias unit

* output mirrors
* the units that face Z copy the gain mirror's densities and drops, so VCN and VCP suit their
* cascodes, and the cascodes keep Z at 0.03 uS
* each degeneration is two segments, 22.8 kohm and 0.23 V at 10 uA on the pmos side
xp4d D4 D4 P4S VDD sg13_hv_pmos w=6u l=0.4u
xrp4da VDD RP4D VSS rppd w=1u l=43.8u b=0
xrp4db RP4D P4S VSS rppd w=1u l=43.8u b=0
xp4o P4C D4 P4O VDD sg13_hv_pmos w=6u l=0.4u
xrp4oa VDD RP4O VSS rppd w=1u l=43.8u b=0
xrp4ob RP4O P4O VSS rppd w=1u l=43.8u b=0
xpc Z VCP P4C P4C sg13_hv_pmos w=3u l=0.4u ; own well, so its well stays off Z
xp3d D3 D3 P3S VDD sg13_hv_pmos w=6u l=0.4u
xrp3da VDD RP3D VSS rppd w=1u l=43.8u b=0
xrp3db RP3D P3S VSS rppd w=1u l=43.8u b=0
xp3o N3D D3 P3O VDD sg13_hv_pmos w=6u l=0.4u
xrp3oa VDD RP3O VSS rppd w=1u l=43.8u b=0
xrp3ob RP3O P3O VSS rppd w=1u l=43.8u b=0
xn3d N3D N3D N3S VSS sg13_hv_nmos w=3.5u l=0.7u
xrn3da N3S RN3D VSS rppd w=1u l=38u b=0 ; 19.8 kohm and 0.2 V at 10 uA
xrn3db RN3D VSS VSS rppd w=1u l=38u b=0
xn3o N3C N3D N3O VSS sg13_hv_nmos w=3.5u l=0.7u
xrn3oa N3O RN3O VSS rppd w=1u l=38u b=0
xrn3ob RN3O VSS VSS rppd w=1u l=38u b=0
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

.ends servo

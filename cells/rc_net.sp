* rc_net: input resistor and the sallen-key rc network
* typed out by cells/rc_net.py from its unit counts; change the script and rerun it

.subckt rc_net IN X N1 Z VCM VSS

* r_in 13327 ohm in straight segments
xrin1 IN rin1 VSS rppd w=2u l=14.465u b=0 ; -0.1 dB from in to out with the buffer's loss
xrin2 rin1 rin2 VSS rppd w=2u l=14.465u b=0
xrin3 rin2 rin3 VSS rppd w=2u l=14.465u b=0
xrin4 rin3 rin4 VSS rppd w=2u l=14.465u b=0
xrin5 rin4 rin5 VSS rppd w=2u l=14.465u b=0
xrin6 rin5 rin6 VSS rppd w=2u l=14.465u b=0
xrin7 rin6 X VSS rppd w=2u l=14.465u b=0

* r/n, 10 units of 893.5 ohm
xrdn1 N1 rdn1 VSS rppd w=2u l=6.645u b=0 ; 8935 ohm
xrdn2 rdn1 rdn2 VSS rppd w=2u l=6.645u b=0
xrdn3 rdn2 rdn3 VSS rppd w=2u l=6.645u b=0
xrdn4 rdn3 rdn4 VSS rppd w=2u l=6.645u b=0
xrdn5 rdn4 rdn5 VSS rppd w=2u l=6.645u b=0
xrdn6 rdn5 rdn6 VSS rppd w=2u l=6.645u b=0
xrdn7 rdn6 rdn7 VSS rppd w=2u l=6.645u b=0
xrdn8 rdn7 rdn8 VSS rppd w=2u l=6.645u b=0
xrdn9 rdn8 rdn9 VSS rppd w=2u l=6.645u b=0
xrdn10 rdn9 VCM VSS rppd w=2u l=6.645u b=0

* r*n, 6 units, so n = 0.7746
xrmn1 N1 rmn1 VSS rppd w=2u l=6.645u b=0 ; 5361 ohm
xrmn2 rmn1 rmn2 VSS rppd w=2u l=6.645u b=0
xrmn3 rmn2 rmn3 VSS rppd w=2u l=6.645u b=0
xrmn4 rmn3 rmn4 VSS rppd w=2u l=6.645u b=0
xrmn5 rmn4 rmn5 VSS rppd w=2u l=6.645u b=0
xrmn6 rmn5 Z VSS rppd w=2u l=6.645u b=0

* c/m, 25 units with the bottom plate on x
xcdm1 N1 X cap_cmim w=6.615u l=6.615u ; 66.7 fF a unit
xcdm2 N1 X cap_cmim w=6.615u l=6.615u
xcdm3 N1 X cap_cmim w=6.615u l=6.615u
xcdm4 N1 X cap_cmim w=6.615u l=6.615u
xcdm5 N1 X cap_cmim w=6.615u l=6.615u
xcdm6 N1 X cap_cmim w=6.615u l=6.615u
xcdm7 N1 X cap_cmim w=6.615u l=6.615u
xcdm8 N1 X cap_cmim w=6.615u l=6.615u
xcdm9 N1 X cap_cmim w=6.615u l=6.615u
xcdm10 N1 X cap_cmim w=6.615u l=6.615u
xcdm11 N1 X cap_cmim w=6.615u l=6.615u
xcdm12 N1 X cap_cmim w=6.615u l=6.615u
xcdm13 N1 X cap_cmim w=6.615u l=6.615u
xcdm14 N1 X cap_cmim w=6.615u l=6.615u
xcdm15 N1 X cap_cmim w=6.615u l=6.615u
xcdm16 N1 X cap_cmim w=6.615u l=6.615u
xcdm17 N1 X cap_cmim w=6.615u l=6.615u
xcdm18 N1 X cap_cmim w=6.615u l=6.615u
xcdm19 N1 X cap_cmim w=6.615u l=6.615u
xcdm20 N1 X cap_cmim w=6.615u l=6.615u
xcdm21 N1 X cap_cmim w=6.615u l=6.615u
xcdm22 N1 X cap_cmim w=6.615u l=6.615u
xcdm23 N1 X cap_cmim w=6.615u l=6.615u
xcdm24 N1 X cap_cmim w=6.615u l=6.615u
xcdm25 N1 X cap_cmim w=6.615u l=6.615u

* c*m, 9 units with the bottom plate on vcm
xcmm1 Z VCM cap_cmim w=6.615u l=6.615u
xcmm2 Z VCM cap_cmim w=6.615u l=6.615u
xcmm3 Z VCM cap_cmim w=6.615u l=6.615u
xcmm4 Z VCM cap_cmim w=6.615u l=6.615u
xcmm5 Z VCM cap_cmim w=6.615u l=6.615u
xcmm6 Z VCM cap_cmim w=6.615u l=6.615u
xcmm7 Z VCM cap_cmim w=6.615u l=6.615u
xcmm8 Z VCM cap_cmim w=6.615u l=6.615u
xcmm9 Z VCM cap_cmim w=6.615u l=6.615u

* dummies, each shorted
xrdummy1 VSS VSS VSS rppd w=2u l=6.645u b=0
xrdummy2 VSS VSS VSS rppd w=2u l=6.645u b=0
xrdummy3 VSS VSS VSS rppd w=2u l=6.645u b=0
xrdummy4 VSS VSS VSS rppd w=2u l=6.645u b=0
xrdummy5 VSS VSS VSS rppd w=2u l=6.645u b=0
xrdummy6 VSS VSS VSS rppd w=2u l=6.645u b=0
xrdummy7 VSS VSS VSS rppd w=2u l=6.645u b=0
xrdummy8 VSS VSS VSS rppd w=2u l=6.645u b=0
xrdummy9 VSS VSS VSS rppd w=2u l=6.645u b=0
xrdummy10 VSS VSS VSS rppd w=2u l=6.645u b=0
xrdummy11 VSS VSS VSS rppd w=2u l=6.645u b=0
xcdummy1 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy2 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy3 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy4 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy5 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy6 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy7 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy8 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy9 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy10 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy11 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy12 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy13 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy14 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy15 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy16 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy17 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy18 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy19 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy20 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy21 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy22 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy23 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy24 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy25 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy26 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy27 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy28 VCM VCM cap_cmim w=6.615u l=6.615u
xcdummy29 VCM VCM cap_cmim w=6.615u l=6.615u

.ends rc_net

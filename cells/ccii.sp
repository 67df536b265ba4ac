* ccii: class-ab translinear y-to-x follower with 1:1 copies on zn and zp

.subckt ccii Y X ZN ZP VBN VBP VCN VCP VDD VSS

* level shifters
xpsource A VBP VDD VDD sg13_hv_pmos w=30u l=1u ng=5 ; five bias units, 50 ua
xpshift VSS Y A A sg13_hv_pmos w=5.2u l=0.4u ng=1 ; vsg at 50 ua equals the nmos x device vgs at 200 ua
xnshift VDD Y B VSS sg13_hv_nmos w=44u l=0.45u ng=4 ; vgs at 50 ua equals the pmos x device vsg at 200 ua
xnsink B VBN VSS VSS sg13_hv_nmos w=10u l=1u ng=5 ; five bias units, 50 ua

* the level shifters are weak at 50 ua, so both gates are held to y by a
* capacitor to keep abs(z_x) low above 100 mhz
xcbypassa A Y cap_cmim w=18u l=18u ; 0.5 pf, several times the x device cgs
xcbypassb B Y cap_cmim w=18u l=18u ; 0.5 pf

* x stage
xnx DP A X VSS sg13_hv_nmos w=64u l=0.45u ng=4 ; 200 ua, gm+gmb near 2.3 ms
xpx DN B X X sg13_hv_pmos w=104u l=0.4u ng=8 ; 200 ua, gm near 1.9 ms, r_i near 240 ohm with xnx

* 1:1 copies
* each diode is cascoded like its copy, with its gate taken above the cascode,
* so diode and copy see the same vds and the x stage keeps its headroom
xpdiode DPC DP VDD VDD sg13_hv_pmos w=64u l=1u ng=8 ; 64 um2 for 0.25 % sigma at gm/id near 5
xpdcasc DP VCP DPC DPC sg13_hv_pmos w=64u l=0.4u ng=8 ; own well lowers vsg, leaves vds for the copy pair
xpcopy ZNC DP VDD VDD sg13_hv_pmos w=64u l=1u ng=8 ; same as xpdiode
xpccasc ZN VCP ZNC ZNC sg13_hv_pmos w=64u l=0.4u ng=8 ; same as xpdcasc
xndiode DNC DN VSS VSS sg13_hv_nmos w=40u l=2u ng=4 ; 80 um2 for 0.36 % sigma at gm/id near 4.5
xndcasc DN VCN DNC VSS sg13_hv_nmos w=40u l=0.45u ng=4 ; 200 ua, source near 0.5 v
xncopy ZPC DN VSS VSS sg13_hv_nmos w=40u l=2u ng=4 ; same as xndiode
xnccasc ZP VCN ZPC VSS sg13_hv_nmos w=40u l=0.45u ng=4 ; same as xndcasc

* wire loads
xcw_a A VSS cparasitic c=3f
xcw_b B VSS cparasitic c=3f
xcw_x X VSS cparasitic c=10f
xcw_dp DP VSS cparasitic c=5f
xcw_dn DN VSS cparasitic c=5f
xcw_dpc DPC VSS cparasitic c=2f
xcw_dnc DNC VSS cparasitic c=2f
xcw_znc ZNC VSS cparasitic c=2f
xcw_zpc ZPC VSS cparasitic c=2f

.ends ccii

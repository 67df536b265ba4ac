* ccii: class-ab translinear y-to-x follower with 1:1 copies on zn and zp

.subckt ccii Y X ZN ZP VBN VBP VCN VCP VDD VSS

* translinear loop
* each x device sits in a loop with a diode of its own type at the same vsb, so the x stage
* runs at four times the loop current at every corner
xpsource A VBP VDD VDD sg13_hv_pmos w=30u l=1u ng=5 ; five bias units, 50 ua
xnloop A A Y VSS sg13_hv_nmos w=21u l=0.45u ng=2 ; a quarter of xnx
xploop B B Y Y sg13_hv_pmos w=31.5u l=0.4u ng=3 ; a quarter of xpx, own well like xpx
xnsink B VBN VSS VSS sg13_hv_nmos w=10u l=1u ng=5 ; five bias units, 50 ua

* the loop diodes are weak at 50 ua, so both gates are held to y by a
* capacitor to keep abs(z_x) low above 100 mhz
xcbypassa A Y cap_cmim w=18u l=18u ; 0.5 pf, several times the x device cgs
xcbypassb B Y cap_cmim w=18u l=18u ; 0.5 pf

* x stage
xnx DP A X VSS sg13_hv_nmos w=84u l=0.45u ng=8 ; 180 ua, wide so vdsat fits at 1.5 times the current hot
xpx DN B X X sg13_hv_pmos w=126u l=0.4u ng=12 ; 180 ua, r_i near 240 ohm with xnx

* 1:1 copies
* each diode is cascoded like its copy, with its gate taken above the cascode,
* so diode and copy see the same vds and the x stage keeps its headroom
xpdiode DPC DP DPS VDD sg13_hv_pmos w=80u l=0.8u ng=8 ; 64 um2 for 0.25 % sigma, l splits vsg between xnx and xpdcasc
xpdcasc DP VCP DPC DPC sg13_hv_pmos w=64u l=0.4u ng=8 ; own well lowers vsg, leaves vds for the copy pair
xpcopy ZNC DP ZNS VDD sg13_hv_pmos w=80u l=0.8u ng=8 ; same as xpdiode
xpccasc ZN VCP ZNC ZNC sg13_hv_pmos w=64u l=0.4u ng=8 ; same as xpdcasc
xndiode DNC DN DNS VSS sg13_hv_nmos w=48u l=1.6u ng=8 ; 77 um2 for 0.36 % sigma, l splits vgs between xpx and xndcasc
xndcasc DN VCN DNC VSS sg13_hv_nmos w=40u l=0.45u ng=4 ; 180 ua, wide for vdsat at the hot corners
xncopy ZPC DN ZPS VSS sg13_hv_nmos w=48u l=1.6u ng=8 ; same as xndiode
xnccasc ZP VCN ZPC VSS sg13_hv_nmos w=40u l=0.45u ng=4 ; same as xndcasc

* degeneration
* the copies are degenerated like the gain mirror units, so one pair of cascode gates
* splits the headroom of every stack alike
xrpdiode VDD DPS VSS rppd w=4u l=4.3u b=0 ; 0.3 kohm, 0.055 v at 180 ua
xrpcopy VDD ZNS VSS rppd w=4u l=4.3u b=0 ; same as xrpdiode
xrndiode DNS VSS VSS rppd w=4u l=4u b=0 ; 0.28 kohm, 0.05 v at 180 ua
xrncopy ZPS VSS VSS rppd w=4u l=4u b=0 ; same as xrndiode

.ends ccii

* buffer: class-ab source follower

.subckt buffer IN OUT VBN VBP VDD VSS

* input followers
xmsource na VBP VDD VDD sg13_hv_pmos w=6u l=1u m=3 ; 30 uA
xmp1 VSS IN na na sg13_hv_pmos w=24u l=0.5u ng=2 ; width trims out onto IN at tt
xmn1 VDD IN nb nb sg13_hv_nmos w=6u l=0.5u ; near the current density of mn2
xmsink nb VBN VSS VSS sg13_hv_nmos w=2u l=1u m=3 ; 30 uA

* output pair
xmn2 VDD na OUT OUT sg13_hv_nmos w=40u l=0.5u ng=8 ; 6.7 times mn1, about 180 uA at tt
xmp2 VSS nb OUT OUT sg13_hv_pmos w=155u l=0.5u ng=20 ; 6.5 times mp1

* isolated p-wells
* mn1 and mn2 sit in nbulay boxes with their bodies on their sources. with the bodies on VSS
* the two nmos followers lose about 1.4 dB to body effect.
xiso1 nb VDD VSS isolbox w=10u l=8u
xiso2 OUT VDD VSS isolbox w=14u l=14u

* wire loads
xcw_in IN VSS cparasitic c=2f
xcw_na na VSS cparasitic c=3f
xcw_nb nb VSS cparasitic c=3f
xcw_out OUT VSS cparasitic c=10f

.ends buffer

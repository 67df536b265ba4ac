* gain_mirror: cascoded, degenerated 5:8 mirrors from zn and zp to z

.subckt gain_mirror ZN ZP Z VCN VCP VDD VSS

* every unit is a device with its own resistor, repeated for the common-centroid layout

* nmos input units
xni1 NIC ZN NIS1 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; 40 ua, gm/id near 9, 1+gm*r near 2.8, 0.7 % sigma a unit
xni2 NIC ZN NIS2 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xni3 NIC ZN NIS3 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xni4 NIC ZN NIS4 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xni5 NIC ZN NIS5 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xrni1 NIS1 VSS VSS rppd w=2u l=38u b=0 ; 4.95 kohm, 0.2 v at 40 ua
xrni2 NIS2 VSS VSS rppd w=2u l=38u b=0 ; unit
xrni3 NIS3 VSS VSS rppd w=2u l=38u b=0 ; unit
xrni4 NIS4 VSS VSS rppd w=2u l=38u b=0 ; unit
xrni5 NIS5 VSS VSS rppd w=2u l=38u b=0 ; unit
xnci ZN VCN NIC VSS sg13_hv_nmos w=30u l=0.45u ng=5 ; 6 um a unit, same density as xnco

* nmos output units
xno1 NOC ZN NOS1 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; same as the input units
xno2 NOC ZN NOS2 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xno3 NOC ZN NOS3 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xno4 NOC ZN NOS4 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xno5 NOC ZN NOS5 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xno6 NOC ZN NOS6 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xno7 NOC ZN NOS7 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xno8 NOC ZN NOS8 VSS sg13_hv_nmos w=14u l=0.7u ng=2 ; unit
xrno1 NOS1 VSS VSS rppd w=2u l=38u b=0 ; 4.95 kohm, 0.2 v at 40 ua
xrno2 NOS2 VSS VSS rppd w=2u l=38u b=0 ; unit
xrno3 NOS3 VSS VSS rppd w=2u l=38u b=0 ; unit
xrno4 NOS4 VSS VSS rppd w=2u l=38u b=0 ; unit
xrno5 NOS5 VSS VSS rppd w=2u l=38u b=0 ; unit
xrno6 NOS6 VSS VSS rppd w=2u l=38u b=0 ; unit
xrno7 NOS7 VSS VSS rppd w=2u l=38u b=0 ; unit
xrno8 NOS8 VSS VSS rppd w=2u l=38u b=0 ; unit
xnco Z VCN NOC VSS sg13_hv_nmos w=48u l=0.45u ng=8 ; narrow to keep c_o under 50 ff

* pmos input units
xpi1 PIC ZP PIS1 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; 40 ua, gm/id near 8, 1+gm*r near 2.9, short l for the mirror pole
xpi2 PIC ZP PIS2 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xpi3 PIC ZP PIS3 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xpi4 PIC ZP PIS4 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xpi5 PIC ZP PIS5 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xrpi1 VDD PIS1 VSS rppd w=2u l=44u b=0 ; 5.7 kohm, 0.23 v at 40 ua
xrpi2 VDD PIS2 VSS rppd w=2u l=44u b=0 ; unit
xrpi3 VDD PIS3 VSS rppd w=2u l=44u b=0 ; unit
xrpi4 VDD PIS4 VSS rppd w=2u l=44u b=0 ; unit
xrpi5 VDD PIS5 VSS rppd w=2u l=44u b=0 ; unit
xpci ZP VCP PIC PIC sg13_hv_pmos w=60u l=0.4u ng=5 ; own well lowers vsg so the units stay saturated

* pmos output units
xpo1 POC ZP POS1 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; same as the input units
xpo2 POC ZP POS2 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xpo3 POC ZP POS3 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xpo4 POC ZP POS4 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xpo5 POC ZP POS5 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xpo6 POC ZP POS6 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xpo7 POC ZP POS7 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xpo8 POC ZP POS8 VDD sg13_hv_pmos w=24u l=0.4u ng=2 ; unit
xrpo1 VDD POS1 VSS rppd w=2u l=44u b=0 ; 5.7 kohm, 0.23 v at 40 ua
xrpo2 VDD POS2 VSS rppd w=2u l=44u b=0 ; unit
xrpo3 VDD POS3 VSS rppd w=2u l=44u b=0 ; unit
xrpo4 VDD POS4 VSS rppd w=2u l=44u b=0 ; unit
xrpo5 VDD POS5 VSS rppd w=2u l=44u b=0 ; unit
xrpo6 VDD POS6 VSS rppd w=2u l=44u b=0 ; unit
xrpo7 VDD POS7 VSS rppd w=2u l=44u b=0 ; unit
xrpo8 VDD POS8 VSS rppd w=2u l=44u b=0 ; unit
xpco Z VCP POC POC sg13_hv_pmos w=96u l=0.4u ng=8 ; same density as xpci

.ends gain_mirror

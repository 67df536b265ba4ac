* rc_net: input resistor and the sallen-key rc network

.subckt rc_net IN X N1 Z VCM VSS

* rppd at w=2u: l = (R - 27.3 ohm) * 2.006u / 260 ohm
xrin IN X VSS rppd w=2u l=95.46u b=0    ; r_in 12.40k, sets -0.1 dB from in to out
xrdn N1 VCM VSS rppd w=2u l=61.69u b=0  ; r/n 8.023k for r = 7.06k, n = 0.88
xrmn N1 Z VSS rppd w=2u l=47.73u b=0    ; r*n 6.213k

* mim, bottom plate on the low-impedance side
xcdm N1 X cap_cmim w=33.28u l=33.28u    ; c/m 1.667p for c = 1p, m = 0.6
xcmm Z VCM cap_cmim w=19.95u l=19.95u   ; c*m 0.600p

* estimated wire and bottom-plate loads
xcw_x X VSS cparasitic c=12f
xcw_n1 N1 VSS cparasitic c=4f
xcw_z Z VSS cparasitic c=4f
.ends rc_net

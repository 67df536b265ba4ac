* rc_net: input resistor and the sallen-key rc network

.subckt rc_net IN X N1 Z VCM VSS

* rppd at w=2u is 129.2 ohm/um plus 35 ohm of heads at tt
* r = 7319 ohm and n = 0.8629, predistorted from the extracted core's figures at tt and corrected in r and n together, last with the servo in place
xrin IN X VSS rppd w=2u l=99.40u b=0    ; r_in 12.88k, -0.1 dB from in to out with the buffer's loss
xrdn N1 VCM VSS rppd w=2u l=65.38u b=0  ; r/n 8.482k
xrmn N1 Z VSS rppd w=2u l=48.61u b=0    ; r*n 6.316k

* mim, bottom plate on the low-impedance side
xcdm N1 X cap_cmim w=33.28u l=33.28u    ; c/m 1.667p for c = 1p, m = 0.6
xcmm Z VCM cap_cmim w=19.95u l=19.95u   ; c*m 0.600p

* estimated wire and bottom-plate loads
xcw_x X VSS cparasitic c=12f
xcw_n1 N1 VSS cparasitic c=4f
xcw_z Z VSS cparasitic c=4f
.ends rc_net

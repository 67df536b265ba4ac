* buffer: class-ab source follower with matched level shifts

.subckt buffer IN OUT VBN VBP VDD VSS

* copy of IN
* xmnin and xmnup share a p-well and a current density, so their gate-source voltages cancel and copy sits on IN
xmnin cascode IN shift shift sg13_hv_nmos w=30u l=0.5u ; 3 units, wide for matching and for headroom at shift
xmnup copy copy shift shift sg13_hv_nmos w=30u l=0.5u ; same density as xmnin
xmncas VDD gate_n cascode copy sg13_hv_nmos w=24u l=1u ; density of xmnshift, holds the drain of xmnin near copy
xmnsink shift VBN VSS VSS sg13_hv_nmos w=4u l=2u m=6 ; 6 units, xmnin and xmnup

* pmos reference
* every current in the cell is a count of the same nmos unit, so the ratios do not depend on how the bias splits
* between VBN and VBP, and VBP is left unconnected. the units are the bias unit's aspect at four times its
* area, for matching.
xmnref ref_sink VBN VSS VSS sg13_hv_nmos w=4u l=2u m=2 ; 2 units, halves the reference mismatch
xmncref ref IN ref_sink shift sg13_hv_nmos w=8u l=0.5u ; 2.5 times the density of xmnin
xmpref ref ref VDD VDD sg13_hv_pmos w=12u l=1u m=2 ; half the density of a bias unit, for headroom under gate_n
xmptop gate_n ref VDD VDD sg13_hv_pmos w=12u l=1u m=5 ; 5 units, 2 go on through xmpshift and 3 through xmnup

* the reference cascode follows IN, so the reference unit swings with the sinks and its channel-length modulation
* matches theirs. it runs denser than xmnin, so the unit sits a little below shift, and the extra modulation
* makes up for that of xmptop and holds hd3 at ss, bcs passives, 125 C and 3.0 V.

* level shifts to the output gates
xmnshift gate_n gate_n copy copy sg13_hv_nmos w=40u l=1u ng=5 ; 5 units, 5 fingers of xmnout
xmpshift gate_p gate_p copy copy sg13_hv_pmos w=14u l=0.4u ng=2 ; 2 units, 2 fingers of xmpout
xmnsinkp gate_p VBN VSS VSS sg13_hv_nmos w=4u l=2u m=2 ; 2 units

* output pair
* l of 1 um on the nmos side and 0.4 um on the pmos side make the drain-voltage errors of the two output devices
* cancel, because each runs at half the supply against a diode at its own gate-source voltage
xmnout VDD gate_n OUT OUT sg13_hv_nmos w=80u l=1u ng=10 ; 10 fingers against 5, so 10 units
xmpout VSS gate_p OUT OUT sg13_hv_pmos w=70u l=0.4u ng=10 ; 10 fingers against 2, so 10 units

* isolated p-wells
* no deep n-well sits on VDD, where it would couple the supply into OUT and shift. each is tied to a node
* that follows IN above its p-well (gate_n over copy and OUT, copy over shift), so the junctions stay
* reverse biased and the well capacitance is not charged through the chain.
xiso_shift shift copy VSS isolbox w=11u l=12u
xiso_copy copy gate_n VSS isolbox w=17u l=13u
xiso_out OUT gate_n VSS isolbox w=18u l=12u

* wire loads
xcw_in IN VSS cparasitic c=2f
xcw_shift shift VSS cparasitic c=3f
xcw_copy copy VSS cparasitic c=3f
xcw_cascode cascode VSS cparasitic c=2f
xcw_ref_sink ref_sink VSS cparasitic c=1f
xcw_ref ref VSS cparasitic c=2f
xcw_gate_n gate_n VSS cparasitic c=3f
xcw_gate_p gate_p VSS cparasitic c=3f
xcw_out OUT VSS cparasitic c=10f

.ends buffer

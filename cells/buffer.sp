* buffer: pmos source follower with matched level shifts

.subckt buffer IN OUT VBN VBP VDD VSS

* copy of IN
* every pmos sits in a well on its own source, so no device sees body effect and the buffer needs no
* isolated p-well. xmpin and xmpup run at one density from shift, so copy sits on IN.
xmpin1 cascode IN shift shift sg13_hv_pmos w=10u l=0.5u ; 6 units of 10 um, interleaved with xmpup about a common centre
xmpin2 cascode IN shift shift sg13_hv_pmos w=10u l=0.5u
xmpin3 cascode IN shift shift sg13_hv_pmos w=10u l=0.5u
xmpin4 cascode IN shift shift sg13_hv_pmos w=10u l=0.5u
xmpin5 cascode IN shift shift sg13_hv_pmos w=10u l=0.5u
xmpin6 cascode IN shift shift sg13_hv_pmos w=10u l=0.5u
xmpup1 copy copy shift shift sg13_hv_pmos w=10u l=0.5u ; same units as xmpin
xmpup2 copy copy shift shift sg13_hv_pmos w=10u l=0.5u
xmpup3 copy copy shift shift sg13_hv_pmos w=10u l=0.5u
xmpup4 copy copy shift shift sg13_hv_pmos w=10u l=0.5u
xmpup5 copy copy shift shift sg13_hv_pmos w=10u l=0.5u
xmpup6 copy copy shift shift sg13_hv_pmos w=10u l=0.5u
xmpcas VSS gate_p cascode cascode sg13_hv_pmos w=42u l=0.4u ng=3 ; density of xmpshift, holds the drain of xmpin on copy

* current sources
* every pmos source is a unit of one reference, and the reference is fed by two nmos units of the
* same aspect as the sinks, so the ratios do not depend on how the bias splits between VBN and VBP.
* VBP is left unconnected.
xmnref1 ref_sink VBN VSS VSS sg13_hv_nmos w=4u l=2u ; bias unit aspect at four times its area
xmnref2 ref_sink VBN VSS VSS sg13_hv_nmos w=4u l=2u
xmncref ref copy ref_sink VSS sg13_hv_nmos w=48u l=0.5u ng=8 ; wide, so ref_sink keeps headroom at 125 C with its body on VSS
* copy low is a second stable state with every mirror off, because xmncref then carries no
* reference current. xmnstart conducts only once ref_sink falls below VBN by a threshold, so it
* starts the mirror from that state and sits below threshold in operation. gated from IN, its gate
* capacitance on N1 lowered the peaking by 0.2 dB.
xmnstart ref VBN ref_sink VSS sg13_hv_nmos w=4u l=2u ; one sink unit
xmpref1 ref ref VDD VDD sg13_hv_pmos w=12u l=1u ; 2 units
xmpref2 ref ref VDD VDD sg13_hv_pmos w=12u l=1u
xmpsrc1 shift ref VDD VDD sg13_hv_pmos w=12u l=1u ; 6 units, 3 through xmpin and 3 through xmpup
xmpsrc2 shift ref VDD VDD sg13_hv_pmos w=12u l=1u
xmpsrc3 shift ref VDD VDD sg13_hv_pmos w=12u l=1u
xmpsrc4 shift ref VDD VDD sg13_hv_pmos w=12u l=1u
xmpsrc5 shift ref VDD VDD sg13_hv_pmos w=12u l=1u
xmpsrc6 shift ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop1 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u ; 12 units, the output current
xmptop2 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop3 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop4 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop5 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop6 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop7 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop8 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop9 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop10 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop11 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u
xmptop12 OUT ref VDD VDD sg13_hv_pmos w=12u l=1u

* ref decoupling
* the overlap of the 18 source units and the drain of xmncref load ref towards ground, and the
* mirror copies that current into shift and OUT with a gain of nine, which set VDD to OUT above
* 10 MHz. gate capacitance to VDD keeps ref on VDD there. two units moved psrr_db at tt from
* -1.5 dB to +1.1 dB on the schematic.
xmpdec1 VDD ref VDD VDD sg13_hv_pmos w=12u l=10u ; 2 units of about 0.36 pF, at the ends of the source row
xmpdec2 VDD ref VDD VDD sg13_hv_pmos w=12u l=10u

* the reference cascode follows copy, so the reference unit swings with the sinks under gate_p and
* its channel-length modulation matches theirs. with its gate on shift hd3 rose by about 15 dB at
* ss, bcs passives, 125 C and 3.0 V.

* level shift to the output gate
xmpshift gate_p gate_p copy copy sg13_hv_pmos w=42u l=0.4u ng=3 ; 3 fingers of xmpout, 3 units
xmnsinkp1 gate_p VBN VSS VSS sg13_hv_nmos w=4u l=2u ; 3 units
xmnsinkp2 gate_p VBN VSS VSS sg13_hv_nmos w=4u l=2u
xmnsinkp3 gate_p VBN VSS VSS sg13_hv_nmos w=4u l=2u

* output follower
* xmpoc has its gate on VSS, so the drain of xmpout sits one vsg above ground and its vds is
* close to that of xmpshift, which holds the level shift under 3 mV at every corner
xmpouta drain_out gate_p OUT OUT sg13_hv_pmos w=84u l=0.4u ng=6 ; 12 fingers against 3, so 12 units, in two halves about xmpshift
xmpoutb drain_out gate_p OUT OUT sg13_hv_pmos w=84u l=0.4u ng=6
xmpoc VSS VSS drain_out drain_out sg13_hv_pmos w=168u l=0.4u ng=12 ; density of xmpout

.ends buffer

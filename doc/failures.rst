Design failures
===============

Each note gives what failed, its cause and the fix. All were met on the schematic in block testbenches at tt unless a corner is named.

Conveyor
--------

Quiescent current 81 µA and X offset -224 mV
   The NMOS X device sits at 1.5 V with its body on VSS while its level shifter sits near 0.75 V, so body effect broke the translinear balance of a plain 1:4 width ratio. Each level shifter is now sized so that its gate-source voltage at 50 µA equals that of the opposite X device at 200 µA.

abs(Z_X) near 480 Ω at 1 GHz
   The 50 µA level shifters cannot hold the X-stage gates at RF. A 0.5 pF MIM capacitor from each gate to Y fixed it (274 Ω peak at tt).

Conveyor delay 2.8 ns
   The PMOS gain mirror, with 40 µm by 1 µm units, had its pole near 100 MHz. Short-channel units (PMOS 24 µm by 0.4 µm, NMOS 14 µm by 0.7 µm) brought the delay to 1.38 ns.

PMOS mirror units in triode
   With its body on VDD the PMOS cascode needed 0.97 V of source-gate voltage under VCP, which left the units 0.15 V of source-drain voltage. The PMOS cascodes now sit in their own wells with the body on the source.

1:1 copies 1 % to 2 % high
   The uncascoded copies saw about 1.5 V more drain voltage than their diodes. Diode and copy are now cascoded alike, with the diode's gate taken above its cascode, and the copy error fell to 0.2 %.

C_o of 65 fF
   Wide output cascodes loaded Z. Both cascodes were narrowed at the same density, giving 47 fF with the ideal reference.

Bias
----

Start-up device left partly on at ff, wcs, 3.6 V, -40 °C
   One weak pull-up beat the one-unit sense device, the start-up node sat at 0.6 V and the reference moved from 7.89 µA to 8.23 µA. Two pull-ups in series and a sense device two units wide keep the node at 27 mV or less at every corner and crossing that was run.

NMOS and PMOS units 6 % apart
   The diode-connected NMOS of the loop runs at a drain voltage equal to its gate voltage, and channel-length modulation of about 6 % per volt made a unit at mid-supply carry more. The second PMOS of the loop was narrowed to 5.6 µm.

Buffer
------

Gain -1.8 dB and offset -140 mV
   Body effect on both NMOS followers, which also left 0.15 V of headroom at 3.0 V. The NMOS followers moved into isolated p-wells with their bodies on their sources (gain -0.44 dB, offset -0.5 mV at tt).

Offset moved 12 mV by finger count
   Splitting the output NMOS into eight fingers changed its effective width. The input PMOS was trimmed with the final finger count in place.

Level shift of -60 mV to +62 mV over corners, slow_hot, sf and fs
   The diamond follower's shift was a PMOS gate-source voltage less an NMOS one, which no sizing holds over process and temperature. The buffer became a same-type design, with an NMOS follower and diode pair making a copy of IN and each output device matched to a diode of its own type from that copy.

Offset of +2 mV to +9 mV from the output devices' drain voltage, every corner and crossing
   The NMOS output device at 0.5 µm runs at half the supply against a diode at one gate-source voltage, and drain-induced barrier lowering lowered its threshold. L went to 1 µm on the NMOS side and 0.4 µm on the PMOS side, where the two errors cancel.

Offset of 8 mV at fast_cold from the unit currents
   The PMOS source into gate_n was 9 µm wide against 6 µm units and the sink under gate_p 3 µm against 2 µm units, and narrow-width effects broke the ratios of one and a half. Every current is now a whole count of one NMOS unit, and the PMOS sources copy a reference of whole units through a local mirror.

Peaking of 5 dB at 160 MHz
   A PMOS mirror that returned the follower's current into copy formed a loop of unity gain with its pole near 130 MHz. The mirror was replaced by a reference that carries no signal back. The testbench's bw_mhz had missed the peak, so it now prints peak_db.

No current at fast_hot_low_v
   With the reference cascode's gate on copy, the buffer had a second stable state with every device off. The gate moved to IN, whose level the network sets.

Offset of 33 mV from the reference unit
   The reference unit ran at 2.3 V of drain voltage and the sinks below 1 V, so channel-length modulation set the ratio. A cascode with its gate on IN holds the unit's drain at the level of shift.

Bandwidth of 120 MHz with wells of drawable size
   The capacitance of the p-well under copy to its deep n-well on VDD was charged through the whole chain. The deep n-well moved to gate_n, which follows copy (207 MHz at tt).

HD3 of -58 dBc at ss, bcs passives, 125 °C, 3.0 V
   At a unit current of 15 µA the cascode of the follower left saturation at the tone's peak, and a sink and the PMOS source into gate_n kept 41 mV and 19 mV. The PMOS units went to half the bias unit's density and the NMOS devices from copy upward to half theirs. The reference cascode was later made denser than the follower, so that the reference unit sits a little below shift and its modulation makes up for that of the PMOS sources (-70 dBc).

Offset sigma of 7.2 mV at tt
   A single 2 µm by 1 µm reference unit set the five PMOS units, and its mismatch moved the copy. The reference grew to two units, every NMOS unit to four times the bias unit's area and the copy pair to twice its width (3.4 mV over 30 mismatch samples in plain ngspice runs).

Testbenches and measurements
----------------------------

False HD3 floor of -68 dBc in the buffer testbench
   The DC level leaked into the harmonic sums. The mean is removed before the tone is correlated, and a known cubic then measures exactly.

Figures lost between analyses
   After a second analysis ngspice can no longer print a measure of the first one, because each analysis has its own plot. The core and buffer testbenches print each analysis's figures straight after it.

Pole fit biased by up to 1.7 %
   A fit with a delay and an s² term could not absorb the slow phase of a pole-zero doublet below the band or a real pole at 3 f_p. Terms in 1/s and 1/s² in the exponent brought the doublet's bias under 0.07 %. A real pole at 3 f_p still moves q_p by 0.21 %, over the 0.2 % aim, and stays in the tests as a listed miss.

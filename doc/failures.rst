Design failures
===============

Each note gives what failed, its cause and the fix. The notes of the first design pass (those that name no testbench) were all met on the schematic, but which testbench and corner showed each was not recorded. Later notes name the testbench, the corner and the netlist where they were met.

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

q_p 3.18 at ss, bcs, 125 °C, 3.0 V
   Met in the ac testbench on the schematic at slow_hot_low_r. The X-stage current was set by matching an NMOS against a PMOS gate-source voltage with body effect on one side only, so it ran from 106 µA to 315 µA over the corners, and at this crossing the PMOS cascodes and the NMOS X device left saturation. The X stage now mirrors same-type loop diodes and the cascode gates were reset (the next notes), and q_p is 3.63 there (ac testbench in signoff run signoff/boxkey.toml, extracted core).

PMOS cascodes out of saturation hot
   Met in the margin testbench on the schematic at slow_hot_low_r, with xpdcasc at -129 mV, xpci at -122 mV and xpco at -202 mV of vds - vdsat at the tone's peak while the units they cascode had 390 mV to 570 mV. VCP came from a unit diode with its body on VDD above an I·R drop that grows as 1/µ, so body effect pushed VCP down as the drop grew. The diode now sits in its own well like the cascodes, and its resistor was set for the split at tt and at this crossing.

Copy diodes squeezed their own cascodes
   Met in the margin testbench on the schematic at slow_hot_low_r, where the undegenerated copy diodes, widened to 128 µm by 0.5 µm, left 371 mV to xpdiode and -97 mV to xpdcasc while the degenerated gain-mirror units split the same cascode gate evenly. The copies are now degenerated like the units, so one gate voltage suits every stack.

Copy cascodes out of saturation at ff, 125 °C, 3.0 V
   Met in the margin testbench on the schematic at fast_hot_low_v, with xpdcasc at -20 mV and xndcasc at 15 mV. Widening the copy diodes for the X stage's headroom had lowered their gate-source voltage, which the diode and its cascode share, below what both need where thresholds are low. The diodes went to 88 µm by 0.75 µm (PMOS) and 56 µm by 1.4 µm (NMOS), which left both the X stage and the cascodes at least 51 mV at every corner and crossing.

R_i up 16 % at slow_hot_low_r after the diodes were lengthened
   Met in the core testbench on the extracted core at slow_hot_low_r, where R_i over an rppd resistor rose 16.5 % above its tt value. The longer copy diodes and their 0.12 V of degeneration left the X devices little drain voltage hot, and their transconductance fell. The degeneration was halved to about 0.05 V and the diodes went to 80 µm by 0.8 µm (PMOS) and 48 µm by 1.6 µm (NMOS). R_i now rises 11.9 % there, and every core device keeps at least 68 mV (margin testbench, schematic, doc/results/crossings.md).

Narrow cascode-bias diode
   Met in the margin testbench on the schematic at slow_hot_low_r, in a trial that fed VCP from a quarter-width diode over a smaller resistor, so that the split would follow the overdrive. The PMOS units kept 389 mV while xpco fell to -148 mV, because the narrow diode's overdrive grew faster hot than the cascodes' did. The unit diode in its own well was kept.

Input resistance 261 Ω after the loop change
   Met in the core testbench on the schematic at tt. The X devices carry less than four times the loop current because the loop diodes run at vds = vgs while the X devices see about 0.5 V, and short channels make the difference count. The X devices were widened at the same ratio to the loop diodes, giving 237 Ω.

Bias
----

Start-up device left partly on at ff, wcs, 3.6 V, -40 °C
   One weak pull-up beat the one-unit sense device, the start-up node sat at 0.6 V and the reference moved from 7.89 µA to 8.23 µA. Two pull-ups in series and a sense device two units wide keep the node at 27 mV or less at every corner and crossing that was run.

NMOS and PMOS units 6 % apart
   The diode-connected NMOS of the loop runs at a drain voltage equal to its gate voltage, and channel-length modulation of about 6 % per volt made a unit at mid-supply carry more. The second PMOS of the loop was narrowed to 5.6 µm.

Loop starved at 2.47 µA
   Met in the bias testbench at tt on the schematic, with the first cascoded loop. The NMOS loop cascode was one unit wide and carried the whole loop current, so its gate-source voltage left the loop device under it almost no drain voltage. The cascode is now five units wide, at the density of the device it shields.

Hot output cascodes lost their margin with the cascoded loop
   Met in the margin testbench on the schematic at slow_hot_low_r, where xpco read -17 mV. The cascoded loop gives the constant-gm current, 1.77 times its tt value there, where the uncascoded loop's channel-length modulation had given 1.57 times. VCN was re-set to a two-unit diode over 43.7 kΩ and VCP to 35.0 kΩ, which balances the hot cascodes against the cold mirror units at 31 mV to 33 mV, short of the 50 mV target (listed in signoff/pending).

Buffer
------

Gain -1.8 dB and offset -140 mV
   Body effect on both NMOS followers, which also left 0.15 V of headroom at 3.0 V. The NMOS followers moved into isolated p-wells with their bodies on their sources (gain -0.44 dB, offset -0.5 mV at tt).

Offset moved 12 mV by finger count
   Splitting the output NMOS into eight fingers changed its effective width. The input PMOS was trimmed with the final finger count in place.

The notes below from here to the end of this section were met in the buffer testbench on the schematic, at tt unless a corner is named.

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

Operating point lost with the cascoded bias
   Met in the buffer testbench on the schematic at slow_cold, fast_hot_low_v and sf, where the operating point found no solution once the bias loop was cascoded. The testbench now gives the bias nodes a start point with .nodeset.

Offset servo
------------

These were met while adding the overload hold, in a shortened copy of the mode testbench (EN high from the operating point, the 2 Vpp burst at 5 µs) with the extracted core and the other blocks as schematics.

No operating point with the integrator's output switched
   The first hold steered the pair's output current away from VINT. Whenever a Newton step put the hold on, VINT and the integrating capacitor had no DC path, and the operating point failed at tt and slow_hot_low_r (singular matrix at VINTC). The hold now parks the filter node OUTF on VCM instead, so every node keeps a DC path and the integrator pair is left as it was.

Operating point settled with the hold on
   With the comparator sinks equal to the idle copy currents the window closed at zero, and the operating point at tt came out held, with VINT at the end of its range and OUT 123 mV above VCM. The sinks now take half the idle copy current, which opens the window to 0.35 V or more at every corner run, above the 0.2 V that a held integrator at either end of its range can move OUT.

Window crossed by normal signals at the filter's peak
   With the window pair on OUT directly, a 0.5 Vpp tone at 16 MHz reached ±0.55 V at tt, outside the ±0.50 V window, while the clipped burst reached only -0.57 V at slow_hot_low_r. A 50 kΩ and 0.64 pF pole near 5 MHz now sits ahead of the pair, which holds the peaked tone to ±0.17 V there and passes the 2 MHz burst with little loss.

q_p of 3.53 at slow_hot_low_r with the servo and the cascoded bias
   Met in the ac testbench at slow_hot_low_r on the extracted core, after the rewired core, the servo and the cascoded bias were merged, against the 3.6 target of the design. The servo's loading at Z lowered q_p by about 1.5 %, and the cascoded loop runs 1.77 times its tt current there, where the uncascoded loop ran 1.57 times. The network was predistorted again with q_p aimed at 4.13, the centre of the spread over the corners and crossings (steps 5 and 6 of the design note's Predistortion), and q_p now reads 3.61 there.

Operating point lost under mismatch with the overload hold
   Met in the margin testbench on the schematic at slow_hot_low_r with 12 mismatch samples (make margin-mismatch at commit e9b75bf). ngspice found no operating point in samples 7 and 10, and in sample 8 once the timer and integrator nodes were given start points, while the servo without the hold solved all 12. The hold's detector and timer switch the integrator's input inside the servo's loop, and the solver could not reach their DC state in those samples. The hold was taken out, and the return after an overload stands open (see Offset servo in the design note).

Layout
------

These were met while drawing the core, in ``signoff run signoff/core.toml`` unless another check is named.

Wire loads in the core schematic
   LVS failed on the estimated wire loads, which are ideal capacitors that no layout can hold. They were deleted from the core's schematics once it was drawn, because its extraction now carries the wiring.

pSD.b between PMOS fingers
   PMOS devices 0.6 µm apart left the PCells' pSD edges 0.24 µm apart against 0.31 µm, in the PMOS copy and cascode rows. Devices side by side are now 0.7 µm apart.

NBL.b notch in the PMOS unit well
   The kit's deck derives the buried layer from large NWells, and a drawn well 0.05 µm narrower than a PCell's own NWell left a notch. Every drawn well now extends 0.62 µm beyond the outer devices' Activ.

M1.a sliver at a cascode tap
   A tap's Metal1 inset by 0.2 µm left a 0.04 µm sliver where a dummy's strip met it. The tap Metal1 now covers the whole tap.

M2.e in the channel
   Found by layout/rules.py while the kit's deck passed. Metal2 tracks 0.4 µm wide count as wide lines and need 0.24 µm, and two rows' tracks met at 0.22 µm. The tracks are now 0.38 µm wide.

Two nets' tracks at one height
   After the copy diodes were resized, a VSS track from the conveyor and a ZP track from the gain mirror fell at the same height in the channel, and the script's own short check stopped it. A track that would meet another net's Metal2 in the channel now runs on Metal4.

Pole at 17.08 MHz with the extracted core
   Met in the ac testbench on the extracted core at tt, with the network predistorted from the schematic. The schematic's transistors carry the kit's pre_layout estimate of overlap and fringe capacitance, which is larger than what the drawn core carries, so the extracted conveyor lags less and the pole rose above 16.91 MHz. The network was predistorted again from the extracted core (16.58 MHz in signoff run signoff/boxkey.toml).

Wire resistance of the first drawn core
   Met in a simulation with Magic's wire resistance (a scratch copy of the configurations with parasitics = "rc"), which the C-only sign-off does not run. q_p fell by 5.4 % at tt because the X node, the copies' degeneration and the supplies were reached through narrow wire and single vias. The core was rewired with short, wide straps and via arrays, and doc/results/wire_resistance.md now records the change at tt and slow_hot_low_r.

Output capacitance of the rewired core
   Met in the ac and core testbenches at tt on the first rewired layout. C_o rose from 38.3 fF to 42.6 fF and q_p fell from 4.012 to 3.928, because the gain mirror's cascode rows sat at the far end of the mirror column, about 25 µm from the trunk channel, and the cascode sources of the copies were widened as well. The cascode rows now sit against the channel and only the mirror's cascode sources are wide (C_o 39.0 fF, q_p 4.002).

X-stage current read from a device that the extraction renames
   The core testbench read the X-stage current from a schematic device, which reads zero on the extracted core, so every run was voided. The current is now read across the PMOS copy diode's degeneration resistor, with a replica resistor in the testbench giving the corner's resistance.

Network, bias, buffer and servo drawn
-------------------------------------

These were met while drawing the other four blocks, each in ``signoff run`` on its own configuration (signoff/rc_net.toml, bias.toml, buffer.toml and servo.toml) unless another testbench is named.

q_p 2.87 with the first drawn network
   Met in the ac testbench at tt with the network extracted (core extracted, other blocks as schematics). The first network drew R/n and R·n from 35 and 26 units of 242 Ω, and its own capacitance came to about 67 fF at N1, 31 fF at Z and 44 fF across R·n, against the schematic's estimates of 4 fF, 4 fF and none. The model puts -11 %, -13 % and -8 % of q_p on the three. The straps of N1 and Z in the MIM array were reordered from row to row so that only straps inside a row face each other, the units were made longer (10 and 6 units of 894 Ω), and the network was predistorted again in four steps (steps 7 to 10 of Predistortion in the design note). The model now carries the capacitance across R·n.

Off-grid shapes in the network
   The kit's deck refused shapes placed at the centres of 6.615 µm MIM units, off the 5 nm grid. layout/draw.py now snaps every box to the grid.

TopMetal2 straps 1.985 µm apart
   The straps on the MIM array were 2.0 µm wide at an 8.2 µm pitch and left 1.985 µm between rows against 2.0 µm (TM2.b). The straps now sit 0.1 µm from each unit's edge.

Bias: LVS open at the short unit
   xmp2 is 5 % narrower than its neighbours, and its VDD riser started from the row's tallest device, which left a gap. Each riser now starts at its own device.

Bias: NW.e1 and NBL.c at the well ties
   The ntaps stood 0.2 µm past their devices, which cut the well's enclosure and the space between buried layers. The taps are trimmed to the devices.

Buffer without isolated p-wells
   With the isolated p-wells taken out (Magic cannot extract isolbox) and the NMOS bodies on VSS, body effect lifted gate_n by about 0.4 V: xmptop fell to -131 mV of margin and HD3 to -33.6 dBc at slow_hot_low_r (buffer testbench, schematic), and NMOS followers three times wider won back only 95 mV. The buffer is now a class-A PMOS follower, every PMOS in an n-well on its own source.

Buffer supply path at 40 MHz
   Met in the psrr testbench at tt with the buffer extracted: psrr fell from -0.67 dB to -2.03 dB, because the gate line of the PMOS sources that feed OUT did not follow VDD above about 10 MHz and the mirror copied the error into OUT with a gain of nine. Two PMOS gate capacitors hold that line to VDD (+0.49 dB with the buffer extracted).

Buffer that stays off
   With copy low the reference cascode passes no current and every mirror of the buffer stays off. It showed at slow_cold as a level shift of -689 mV in a scratch run started from copy at 0 V, and the earlier buffer had the same state. xmnstart, with its gate on VBN, now conducts whenever ref_sink falls and starts the buffer.

Servo MIM above the kit's largest unit
   The 10 pF integrating MIM of 81.6 µm square exceeded the 5,625 µm² that one MIM may have (MIM.g). It is two units of 40.8 µm by 81.6 µm, and the capacitor replica in the servo loading testbench is split the same way.

Servo wiring at Z
   The servo's first layout put 43 fF and 1.38 µS on Z through long tracks out past the capacitors, and q_p fell to 3.15 at tt (ac testbench). The output cascodes now sit side by side and Z is joined on Metal3 inside their row (about 1.2 fF). A later cut still missed en_low_qp (-0.281 % against 0.2 %) through coupling from Z to the cascode sources, which the drains now face away from.

q_p 4.77 at fast_cold_high_r
   Met in the ac testbench at the crossings (doc/results/crossings.toml at commit 482a6e8) with q_p aimed at 4.28 at tt to centre the five corners in 3.6 to 4.5: the crossing of ff devices, wcs passives, -40 °C and 3.6 V read 4.77, 0.6 % under the specification's 4.8, because the drawn network's own capacitance does not follow the MIM's corner. The network went back to q_p 4.11 at tt, which centres the corners and crossings in 3.4 to 4.8 (3.49 to 4.62).

Device probes on extracted blocks
   The offset, buffer and servo loading testbenches read currents from devices inside the bias, the buffer and the servo by name, which the extraction renames. They now read each current across a resistor copy on the node's voltage, or from node voltages alone.

Testbenches and measurements
----------------------------

False HD3 floor of -68 dBc in the buffer testbench
   The DC level leaked into the harmonic sums. The mean is removed before the tone is correlated, and a known cubic then measures exactly.

Figures lost between analyses
   After a second analysis ngspice can no longer print a measure of the first one, because each analysis has its own plot. The core and buffer testbenches print each analysis's figures straight after it.

Pole fit biased by up to 1.7 %
   A fit with a delay and an s² term could not absorb the slow phase of a pole-zero doublet below the band or a real pole at 3 f_p. Terms in 1/s and 1/s² in the exponent brought the doublet's bias under 0.07 %. A real pole at 3 f_p still moves q_p by 0.21 %, over the 0.2 % aim, and stays in the tests as a listed miss.

Model bench lost the kit's device models
   The first model bench wrote its own .spiceinit into each run folder to set one thread, which replaced signoff's start-up file, so ngspice found no rppd or PSP model (model bench at tt). The bench now leaves the start-up file to signoff, which sets one thread and loads the models.

Core probe missing on the extracted core
   The core testbench probes v(xcore.xccii.dps), and the extracted core names that net xccii_dps at its top, so the model bench's core run stopped at the first measure (tt, extracted core). The bench renames a probe into an extracted cell the same way before it simulates.

Predistortion step replayed with the wrong correction
   After the joint correction was added, the committed second step ran through it and gave R = 7.194 kΩ where the step had drawn 7.233 kΩ with R and n corrected apart. No test ran the committed steps. Each case now names its correction, and a test holds every committed step to the R, n, R_in, f_p and q_p recorded for it.

Pole fit accepted two real poles
   A response turned by a quarter cycle was fitted as f_p 0.45 MHz or 26 MHz with q_p near 0.2 at 1.6 % error, under the 2 % limit, and the outcome changed from run to run because later rounds overflowed. The runaway check asked only for q_p above 0. The fit now refuses q_p of 0.5 or less, which is two real poles and no pair (tests/test_measure.py).

Zero response at the sweep start crashed the pole fit
   The start estimate of Q divided by the magnitude at the first point, and a traceback came out in place of an error line. The fit now refuses such a response with one error line.

Model bench without the source resistance
   The first model bench loaded X with R_in alone and read q_p 1.4 % to 1.7 % below the ac testbench at every corner. That testbench drives IN through 500 Ω, which lies in series with R_in at X and raises q_p by about 0.6 %. The bench now reads the source resistor from the ac testbench, and the model reads q_p 0.8 % to 1.0 % low.

Fault build lost to a shared temporary file
   With the gain-mirror fault planted twice, signoff rebuilt the two patched layouts side by side, and one build stopped because the kit's PCell loader writes and removes a fixed file under the temporary folder (bondpad_code_pre.py), which the other build had just removed (CI on a fresh clone). `make layout` now gives each run its own temporary folder.

Output settling cut off by the start-up run
   The start-up testbench ended 25 µs after each supply ramp, shorter than the servo's settling at the slow corners (a loop time constant near 28 µs at slow_hot), so the output's settling time read as the run length at slow_hot and slow_hot_low_r. Both runs now continue 100 µs past the ramp.

Servo's return read as ringing
   Met in the step testbench at slow_hot_low_r and fast_cold on the extracted core (-18.5 dB and -19.4 dB against -20 dB, -60.1 dB with EN low). The settled value was the mean over the last pole period, and with the servo on OUT drifts back towards VCM by about 4 mV between the ring window and the end of the run, which the measurement counted as ringing. The settled value is now a parabola fitted from 20 pole periods after the step to the end of the run and extended back, and the same testbench reads -45.7 dB at tt, -55.7 dB at slow_hot_low_r and -52.8 dB at fast_cold.

Servo loading testbench without an operating point
   Met in the model bench at slow_cold (signoff run signoff/boxkey.toml, extracted core), where benches/servo_load.sp, which holds the servo's loop closed through the filter's DC transimpedance, found no operating point once the bias loop was cascoded, and the rows model_fp and alpha_i got no figure. Start points for the bias lines moved the failure from corner to corner. A 1 TΩ shunt on every node of that testbench (ngspice's rshunt) lets it converge at every corner and crossing, and it loads Z by 1 pS against the servo's 20 nS to 40 nS.

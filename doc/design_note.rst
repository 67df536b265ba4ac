Boxkey design note
==================

Circuit
-------

The conveyor (cells/ccii.sp) is a class-AB translinear follower. Y drives an NMOS and a PMOS level shifter, each fed with 50 µA, and their sources drive the gates of the NMOS and PMOS X-stage devices, which carry about 200 µA in a translinear loop and hold X at Y. Each level shifter is sized so that its gate-source voltage at 50 µA equals that of the opposite X device at 200 µA, which sets the quiescent current and keeps X within a few millivolts of Y at tt (3 mV in the core testbench, schematic). A 0.5 pF MIM capacitor from each X-stage gate to Y keeps the impedance at X low above 100 MHz, where the 50 µA shifters alone cannot hold the gates. The drain current of each X device is copied 1:1 by cascoded PMOS and NMOS mirrors with L of 1 µm or more onto ZN and ZP. Each diode is cascoded like its copy, with its gate taken above the cascode, so diode and copy see the same drain voltage.

The gain mirror (cells/gain_mirror.sp) takes ZN and ZP into NMOS and PMOS input diodes of five units and drives eight units of each into Z. Every unit is one device with its own rppd degeneration resistor (0.20 V NMOS, 0.23 V PMOS), so the ratio is set by unit count alone and can be drawn common-centroid. A current into X raises the PMOS X device's current and lowers the NMOS one's, so 1.6 times the difference leaves Z. With this sign the network sees a negative current gain, as the lowpass Sallen-Key needs.

The bias (cells/bias.sp) is a beta multiplier with a 1:4 NMOS pair on a 13.0 kΩ rppd resistor, designed for 10 µA. A unit NMOS (w = 2 µm, l = 1 µm) on VBN and a unit PMOS (w = 6 µm, l = 1 µm) on VBP carry 10 µA each at tt, and every current source is built from these units. The cascode gates VCN and VCP come from unit diodes on rppd, which place a cascode's source 0.45 V from its rail. The start-up device pulls VBP down only while VBN is low, and a sense device two units wide holds its gate near VSS whenever the loop runs. Capacitors from VBP to VDD and from VBN to VSS keep a fast supply ramp from starting the loop by itself, so the loop does rely on the start-up device.

The buffer (cells/buffer.sp) is a class-AB source follower in which every level shift is undone by a device of the same type at the same current density and body bias. An NMOS follower (xmnin) drops IN by one gate-source voltage onto shift, and an NMOS diode (xmnup) at the same density in the same isolated p-well lifts it back, so the low-impedance node copy sits on IN. From copy, an NMOS diode (xmnshift) sets the gate of the NMOS output device and a PMOS diode (xmpshift) that of the PMOS output device. Each diode has its body on copy and each output device has its body on OUT, and each output device is made of the fingers of its diode, so OUT minus copy is a difference of two gate-source voltages of one type at one density. The translinear loop through both diodes sets the output pair at ten units. A cascode (xmncas) holds the drain of xmnin one gate-source voltage above shift, as the diode's drain is, so drain-induced barrier lowering cancels in the copy. The output devices cannot be given the diodes' drain voltage, so L is 1 µm on the NMOS side and 0.4 µm on the PMOS side, where their opposite drain-voltage errors cancel. With L of 0.5 µm on the NMOS side, OUT sat 5 mV to 9 mV above copy over the corners and crossings (plain ngspice runs at the buffer's idle point, schematic).

Every current in the buffer is a count of one NMOS unit on VBN, drawn at the bias unit's aspect (w = 4 µm, l = 2 µm) and four times its area for matching. The PMOS sources into gate_n copy a two-unit reference through a PMOS mirror, so the ratios do not depend on how the bias divides its current between VBN and VBP, which differ by a few percent over the corners. VBP is left unconnected. The reference unit's drain is cascoded by a device whose gate is on IN, so it swings with the drains of the sinks and its channel-length modulation follows theirs. The deep n-well under copy is tied to gate_n rather than VDD, so its capacitance is bootstrapped. The input capacitance is about 6 fF (buffer testbench, schematic).

.. list-table:: Buffer testbench, schematic, with signoff sim on signoff/boxkey.toml (first five) and signoff/crossings.toml (last four)
   :header-rows: 1

   * - Corner
     - vos_mv
     - gain_db
     - hd3_dbc
     - cin_ff
     - idd_ua
     - margin_mv
   * - tt
     - 1.3
     - -0.438
     - -86.5
     - 6.1
     - 187
     - 387
   * - slow_hot
     - -0.1
     - -0.485
     - -76.4
     - 6.4
     - 224
     - 158
   * - slow_cold
     - 0.6
     - -0.518
     - -80.6
     - 6.5
     - 117
     - 217
   * - fast_cold
     - 2.3
     - -0.405
     - -91.5
     - 5.8
     - 170
     - 554
   * - slow_hot_low_r
     - -0.7
     - -0.437
     - -70.3
     - 5.9
     - 305
     - 74
   * - fast_hot_low_v
     - 0.7
     - -0.437
     - -80.4
     - 6.2
     - 255
     - 271
   * - sf
     - 0.7
     - -0.433
     - -87.8
     - 6.0
     - 189
     - 378
   * - fs
     - 2.0
     - -0.442
     - -85.2
     - 6.1
     - 185
     - 357
   * - fast_cold_high_r
     - 2.3
     - -0.460
     - -92.0
     - 6.4
     - 129
     - 545

The tone is 0.5 Vpp at 2 MHz, and margin_mv is the smallest vds minus vdsat of any device over the tone, read from PSP's vsat. The diamond follower that came before shifted the level by -60 mV at slow_hot and by about 62 mV at sf and fs (buffer testbench, schematic, in plain ngspice runs at sf and fs), because its shift was the difference of a PMOS and an NMOS gate-source voltage.

The network (cells/rc_net.sp) uses rppd resistors 2 µm wide and MIM capacitors. The bottom plate of each capacitor faces the low-impedance side (X and VCM), and estimated wire and plate loads are added as the kit's cparasitic elements until the cells are drawn.

Predistortion
-------------

The predistortion follows the paper's Section 5 with three changes (see the departures below). The conveyor was measured alone by the core testbench (benches/core.sp) at tt on the schematic, with the real bias. The model (model/) then solved the three-node network for R and n and the DC gain for R_in. The whole filter was simulated with the ac testbench at tt on the schematic, and R and n were corrected once from that run.

.. list-table::
   :header-rows: 1

   * - Step
     - Input
     - R
     - n
     - R_in
     - Simulated f_p
     - Simulated q_p
   * - Ideal values
     - (2_LP)
     - 9.600 kΩ
     - 1.000
     - 14.56 kΩ
     - 13.31 MHz
     - 2.77
   * - Predistorted
     - R_i = 240.0 Ω, C_o = 53.3 fF, tau = 1.318 ns, alpha_I = -1.6036, C_X = 40 fF, C_N1 = 15 fF, buffer gain -0.44 dB
     - 7.320 kΩ
     - 0.8778
     - 12.62 kΩ
     - 16.42 MHz
     - 3.69
   * - Corrected once
     - the simulated f_p and q_p of the step above
     - 7.233 kΩ
     - 0.8541
     - 12.82 kΩ
     - 16.51 MHz
     - 3.97

At the ideal values the network model predicted 13.44 MHz and q_p 2.96 against the simulated 13.31 MHz and 2.77. The predistorted values landed f_p 1.0 % and q_p 7.7 % low, close to the paper's own step (16.2 MHz and 3.9). The correction extrapolates 1/R linearly in f_p and n in q_p with the model's slopes at the drawn point. The cases are kept in doc/predistortion/ and reproduce with ``python3 -m model.predistort doc/predistortion/step2.toml``. C_X and C_N1 are estimates (wire loads, buffer input and plate parasitics), and the correction step absorbs their error.

The measured current gain is -1.60 rather than the paper's -1.57. Its small-signal ratio is 0.2 % a unit above 8/5 on the NMOS side. The predistortion uses the measured value, so n came out at 0.854 where the plan expected about 0.88.

Departures from the paper's design
----------------------------------

The paper's example is a 0.6 µm CMOS design simulated with BSIM3v2 models and ideal passives. Boxkey departs from it as follows.

* The devices are IHP SG13G2 sg13_hv transistors at 3.3 V, and the passives are rppd resistors and MIM capacitors, because the specification names them.
* The current gain comes from a separate cascoded 5:8 gain mirror after 1:1 copies in the conveyor, so that alpha_I is set by a drawn unit count and its sign by one extra mirror level.
* The conveyor's phase lag enters as a group delay tau, with phi = tau/(R·C) for the drawn R and C. The paper's example quotes the lag at 16.58 MHz, which equals 1/(2·pi·R·C) only at its starting R. After predistortion 1/(2·pi·R·C) lies near 22 MHz, and a lag held at its 16.58 MHz value predicts f_p about 5 % high.
* The input resistor loads X. The model uses R_i' = R_i ‖ R_in and alpha_I' = alpha_I·R_in/(R_in + R_i), with R_in alone because the response is taken from the IN pin, not from the source.
* The model solves the three-node network with the capacitances at X, N1 and Z beside the closed forms, because 20 fF at N1 lowers q_p by about 5 %. The closed forms keep only the first-order term of the delay and read q_p high (3.08 against 2.98 for the paper's example).
* A class-AB source follower buffers N1, because the output drives the next biquad's R_in.
* The bias is constant-gm on rppd, so that R_i and the conveyor's delay scale with the network's resistors over corners.

Open points
-----------

These were seen in block testbenches on the schematic and are left for the corner work.

* The NMOS gain-mirror units keep only 67 mV above saturation at tt and enter triode at slow_hot (core testbench with an ideal reference). HD3 at slow_hot is -48.7 dBc against the -50 dBc stretch row (tran testbench in the sign-off run, schematic), which fits this.
* alpha_I drifted 0.85 % between tt and slow_hot in the core testbench with an ideal reference, against a 0.4 % budget. With the real bias the filter's q_p stays between 3.83 and 3.97 over the four corners (ac testbench in the sign-off run, schematic).
* The mirror poles are estimated at 185 MHz to 210 MHz from phase slopes, below the 300 MHz of the plan, although the total delay (1.32 ns at tt) is within its 1.7 ns budget.
* With the buffer's shift removed, the filter's output follows N1. It sits +56 mV from VCM at sf, -60 mV at fs, -35 mV at ss with bcs passives, 125 °C and 3.0 V, and +29 mV at ff with wcs passives, -40 °C and 3.6 V, and within 8 mV at the four corners (offset testbench circuit in plain ngspice runs, schematic). The diamond follower's opposite shift had hidden the part at sf and fs, which comes from the core.
* The buffer lags 7.2° at 16.58 MHz against 1.4° for the diamond follower, and its input conductance there is -0.51 µS against -0.07 µS, because the path from IN to the output gates passes a follower and two diodes (plain ngspice ac runs of the buffer testbench circuit at tt, schematic). With it the filter's q_p at tt reads 4.07 at OUT and 4.04 at N1, against 3.97 and 3.96 with the diamond follower (ac testbench in plain ngspice runs, schematic). The corrected step of the predistortion was taken with the diamond follower.
* The buffer's offset sigma is 3.4 mV over 30 mismatch samples at tt, against 2.8 mV for the diamond follower (plain ngspice runs of the buffer at its idle point, schematic). The two reference units and the sinks dominate it.
* The bias' unit NMOS current moves from 9.6 µA to 10.4 µA between 3.0 V and 3.6 V at tt (plain ngspice runs of the bias testbench), because the loop is not cascoded.

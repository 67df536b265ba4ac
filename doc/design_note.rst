Boxkey design note
==================

Circuit
-------

The conveyor (cells/ccii.sp) is a class-AB translinear follower. Y drives an NMOS and a PMOS level shifter, each fed with 50 µA, and their sources drive the gates of the NMOS and PMOS X-stage devices, which carry about 200 µA in a translinear loop and hold X at Y. Each level shifter is sized so that its gate-source voltage at 50 µA equals that of the opposite X device at 200 µA, which sets the quiescent current and keeps X within a few millivolts of Y at tt (3 mV in the core testbench, schematic). A 0.5 pF MIM capacitor from each X-stage gate to Y keeps the impedance at X low above 100 MHz, where the 50 µA shifters alone cannot hold the gates. The drain current of each X device is copied 1:1 by cascoded PMOS and NMOS mirrors with L of 1 µm or more onto ZN and ZP. Each diode is cascoded like its copy, with its gate taken above the cascode, so diode and copy see the same drain voltage.

The gain mirror (cells/gain_mirror.sp) takes ZN and ZP into NMOS and PMOS input diodes of five units and drives eight units of each into Z. Every unit is one device with its own rppd degeneration resistor (0.20 V NMOS, 0.23 V PMOS), so the ratio is set by unit count alone and can be drawn common-centroid. A current into X raises the PMOS X device's current and lowers the NMOS one's, so 1.6 times the difference leaves Z. With this sign the network sees a negative current gain, as the lowpass Sallen-Key needs.

The bias (cells/bias.sp) is a beta multiplier with a 1:4 NMOS pair on a 13.0 kΩ rppd resistor, designed for 10 µA. A unit NMOS (w = 2 µm, l = 1 µm) on VBN and a unit PMOS (w = 6 µm, l = 1 µm) on VBP carry 10 µA each at tt, and every current source is built from these units. The cascode gates VCN and VCP come from unit diodes on rppd, which place a cascode's source 0.45 V from its rail. The start-up device pulls VBP down only while VBN is low, and a sense device two units wide holds its gate near VSS whenever the loop runs. Capacitors from VBP to VDD and from VBN to VSS keep a fast supply ramp from starting the loop by itself, so the loop does rely on the start-up device.

The buffer (cells/buffer.sp) is a diamond source follower with 30 µA input followers and an output pair near 180 µA. Its NMOS followers sit in isolated p-wells with their bodies on their sources, because with the bodies on VSS body effect cost 1.8 dB of gain and left 0.15 V of headroom at 3.0 V. Its input capacitance is about 8 fF at tt (buffer testbench, schematic), small against the 20 fF that lowers q_p by 5 %.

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

Layout
------

The core is drawn by layout/core.py with klayout.db from the kit's SG13_dev PCells, and ``make layout`` writes build/layout/core.gds. The script reads every device size from cells/ccii.sp and cells/gain_mirror.sp, so a resized device needs no edit to the layout. The conveyor forms the left column and the gain mirror the right one. Between them runs a channel of Metal3 trunks, one for each net that leaves a row, and each row reaches the trunks on Metal2 tracks laid over its devices. The ports are labelled on their trunks.

.. image:: layout_core.png

.. list-table::
   :header-rows: 1

   * - Column
     - Rows, bottom to top
   * - Conveyor
     - PMOS 1:1 copies, PMOS cascodes (own wells) with the PMOS degeneration, PMOS X stage (xpsource, xploop and xpx in three wells), bypass MIMs, NMOS X stage, NMOS cascodes with the NMOS degeneration, NMOS 1:1 copies
   * - Gain mirror
     - NMOS degeneration resistors, NMOS units, NMOS cascodes, PMOS cascodes (own wells), PMOS units, PMOS degeneration resistors

The matched rows are drawn from the arrangement strings at the top of the script, which the picture letters row by row (D marks a dummy).

.. list-table::
   :header-rows: 1

   * - Group
     - Arrangement
   * - Gain-mirror units and their resistors, both halves (A input, B output)
     - D B A B A B B A B B A B A B D
   * - 1:1 copies, PMOS and NMOS, one finger a letter (A diode, B copy)
     - D A B B A A B B A A B B A A B B A D

Both mirror halves are common-centroid about the middle unit, with every unit in the same orientation. Each unit sits directly on its own resistor, so the resistor row repeats the unit row. A dummy has drain, gate and source on one net (VSS, VDD, or the well net inside a PMOS cascode well), which LVS drops, and a dummy resistor has both ends on the supply. One ThickGateOx box covers the whole block. Wells on different nets are 2.6 µm apart, because the buried layer under each ntap strip must keep 2.2 µm to a foreign well (NBL.d). Every row has its own tap strip, which keeps every N+ and P+ area within 20 µm of its tie. The Metal2 tracks are 0.38 µm wide, so the wide-line spacing of M2.e never applies.

The block covers 16,990 µm² and carries 986 fF of extracted wiring capacitance (core.area_um2 and core.wiring_fF of ``signoff run signoff/core.toml``). Extraction leaves the DC figures alone and removes part of the delay, as the core testbench at tt shows.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted
   * - ri_ohm
     - 236.9 Ω
     - 236.9 Ω
   * - alpha_i
     - -1.6059
     - -1.6059
   * - tau_ns
     - 1.316 ns
     - 1.166 ns
   * - co_ff
     - 43.1 fF
     - 37.3 fF

The schematic's transistors are simulated with the kit's pre_layout estimate of overlap and fringe capacitance, which the extracted ones leave to the extraction. With the extracted core the ac testbench at tt (no mismatch) gives f_p 17.08 MHz and q_p 4.24, against 16.67 MHz and 4.15 with the schematic, so the network must be predistorted again from the extracted delay.

Open points
-----------

These were seen in block testbenches on the schematic and are left for the corner work.

* The NMOS gain-mirror units keep only 67 mV above saturation at tt and enter triode at slow_hot (core testbench with an ideal reference). HD3 at slow_hot is -48.7 dBc against the -50 dBc stretch row (tran testbench in the sign-off run, schematic), which fits this.
* alpha_I drifted 0.85 % between tt and slow_hot in the core testbench with an ideal reference, against a 0.4 % budget. With the real bias the filter's q_p stays between 3.83 and 3.97 over the four corners (ac testbench in the sign-off run, schematic).
* The mirror poles are estimated at 185 MHz to 210 MHz from phase slopes, below the 300 MHz of the plan, although the total delay (1.32 ns at tt) is within its 1.7 ns budget.
* The buffer's offset reaches -60 mV at slow_hot in the buffer testbench, and about 60 mV at sf and fs in plain ngspice runs of the same testbench, because the PMOS and NMOS gate voltages do not track. The next biquad's R_in then carries a few microamperes of DC.
* The bias' unit NMOS current moves from 9.6 µA to 10.4 µA between 3.0 V and 3.6 V at tt (plain ngspice runs of the bias testbench), because the loop is not cascoded.

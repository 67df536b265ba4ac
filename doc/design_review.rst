Design review
=============

The architecture was read against the specification and the paper by independent readings that worked only by calculation, then a second reading of the plan added one case. Each case below held for the plan, and the plan was changed before design work. The last column names the test or run that covers the case today. Where that part is not built yet, the case is listed in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The conveyor's lag was taken at f_p. After predistortion 1/(2 pi R C) sits near 22.5 MHz, where a 1.68 ns delay is 13.6 degrees rather than 10, and (3_LP) then predicts f_p 5.4 % high (8.9 % at slow_hot).
     - High
     - The lag enters as a group delay tau from the phase slope of I_Z/I_X, and phi = tau/(R C) is formed for the drawn R and C. A second known-answer case holds the delay (16.34 MHz at R = 7.85 kohm, n = 1).
     - tests/test_model.py (both known-answer cases). The model_fp row is pending until the model bench exists.
   * - 2
     - Absolute phase ceilings let f_p and q_p leave their windows when the lag moves between corners (11.3 MHz, q_p 4.84, 22.2 MHz in three worked cases).
     - High
     - The lag is budgeted as a change from tt (+4 to -2 degrees) and alpha_I within 0.4 %, held by the constant-gm bias.
     - Rows fp and qp at the four corners. The core testbench prints tau_ns, phase_deg and alpha_i, so far run at tt for the predistortion.
   * - 3
     - Gain taken from the source rather than from IN reads 0.33 dB low, so a filter at +0.45 dB from IN to OUT would pass the passband row.
     - Medium
     - Every gain and response is V(OUT)/V(IN) at the pin, and R_in is set for -0.1 dB from IN to OUT.
     - Rows passband_typ and passband (tran testbench).
   * - 4
     - With the load biquad on the same supply the power reads 9.3 mW against 7 mW.
     - Medium
     - The load biquad has its own VDD and VCM sources, and power_mw integrates the first supply only.
     - Row power (tran testbench, benches/fixture.sp).
   * - 5
     - One 50 ohm VCM feed shared by both biquads lets the load's resonance move VCM, reading q_p 3.4 % high.
     - Medium
     - Each biquad has its own VCM source and 50 ohm.
     - benches/fixture.sp (ac, tran, step and offset testbenches) and benches/startup.sp.
   * - 6
     - A beta multiplier stuck at zero current is "within 2 % of its final value" at once, so the start-up time reads 0 and a start-up fault cannot fail.
     - High
     - The final reference current must lie within 0.5 to 2 times its design value, or the figure is the run length. Supplies, VCM and the source DC ramp together.
     - Row startup at the four corners, the planted fault with a start-up device that never conducts, and the start-up tests in tests/test_measure.py.
   * - 7
     - Once core is drawn, a schematic-only patch to the gain mirror no longer changes what is simulated, so the 8:6 fault would pass.
     - High
     - The gain-mirror fault patches the schematic and the layout script together and rebuilds. The LVS fault lives in the core's own configuration.
     - The planted gain-mirror fault (schematic part now). The layout part is pending with the drawn core.
   * - 8
     - Headroom checked at the cold corner misses the current-source stacks, which a constant-gm bias makes tightest hot (1.8 times the tt Vdsat at ss, bcs passives, 125 C).
     - High
     - Current-source stacks are checked at slow_hot and at an added crossing (ss, bcs, 125 C, 3.0 V), gate-source stacks at slow_cold.
     - Rows passband and hd3 (stretch) at slow_hot. The crossing runs are pending.
   * - 9
     - Matching, mirror poles and headroom did not close at 0.3 % per mirror level (a 62 MHz mirror pole, or a copy that no longer fits under X at slow_cold).
     - Medium
     - 0.4 % per level is enough at the predistorted point (q_p sigma near 3.5 %). Degeneration goes in the gain mirror only, and the 1:1 copies match by area.
     - Row qp_sigma (50 samples at tt). The 200-run Monte Carlo is pending.
   * - 10
     - The DC current left at Z depends on the difference of the two halves' mirror ratios, about 20 mV sigma at N1, against a 6 mV stretch row.
     - Low
     - The expected miss of the stretch row is stated, and the 3-sigma shift at Z is part of the headroom.
     - Row offset_sigma (stretch, printed).
   * - 11
     - Capacitance at N1 is outside the closed forms. 25 fF moves q_p from 3.37 to 3.16, and 100 fF lowers f_p by 2.2 %.
     - Medium
     - The model also solves the three-node network with the capacitances at X, N1 and Z.
     - tests/test_model.py (network solve). Row model_fp when the model bench exists.
   * - 12
     - A known-answer test at n = 1 passes code with R/n and R*n swapped, which would draw n = 1.106 and q_p = 2.4.
     - Medium
     - The test also holds the corrected n, 0.904 against the published 0.9.
     - tests/test_model.py.
   * - 13
     - A signed model error passes the one-sided 3 % row. A model that predicts 14.1 MHz against 16.6 MHz prints -15 % and passes.
     - High
     - fp_err_pct is defined as 100 abs(f_model - f_sim)/f_sim, with tests at 5 % low and 5 % high that must both print 5.
     - Not built yet. The rule stands with the model bench in signoff/pending.

First landed design
-------------------

The schematic as first landed was read device by device and simulated at the corners and crossings. Each finding below has a fix at its cause and a run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The diamond buffer's level shift is the difference of a PMOS and an NMOS gate-source voltage. It reads -60 mV at slow_hot, +26 mV at slow_cold, +34 mV at fast_cold and about 62 mV at sf and fs, and it adds up along a fourth-order cascade.
     - High
     - Every shift in the buffer is undone by a device of the same type at the same density and body bias, and every current is a count of one NMOS unit. The buffer now shifts by -0.7 mV to +2.3 mV over the corners and crossings (buffer testbench, schematic).
     - vos_mv and margin_mv of the buffer testbench at the corners of signoff/boxkey.toml and the crossings of signoff/crossings.toml. The project's own row on the filter's output offset is not written yet.

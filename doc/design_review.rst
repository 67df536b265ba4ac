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
     - tests/test_model.py (both known-answer cases), and row model_fp at the five corners, where the model bench forms the lag from this corner's fitted delay and pole and the drawn R and C (0.054 % or less, signoff run signoff/boxkey.toml).
   * - 2
     - Absolute phase ceilings let f_p and q_p leave their windows when the lag moves between corners (11.3 MHz, q_p 4.84, 22.2 MHz in three worked cases).
     - High
     - The lag is budgeted as a change from tt (+4 to -2 degrees) and alpha_I within 0.4 %, held by the constant-gm bias.
     - Rows fp and qp at the five corners of signoff/boxkey.toml. The core testbench prints tau_ns, phase_deg and alpha_i at every corner and crossing (doc/results/crossings.md).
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
     - Row startup at the five corners, the planted fault with a start-up device that never conducts, and the start-up tests in tests/test_measure.py.
   * - 7
     - Once core is drawn, a schematic-only patch to the gain mirror no longer changes what is simulated, so the 8:6 fault would pass.
     - High
     - The gain-mirror fault patches the schematic and the layout script together and rebuilds. The LVS fault lives in the core's own configuration.
     - The planted gain-mirror fault, which patches cells/gain_mirror.sp and layout/core.py together and rebuilds the layout (spec:qp fails, and as a second entry spec:alpha_i of the model bench fails), and the layout fault in signoff/core.toml (lvs fails).
   * - 8
     - Headroom checked at the cold corner misses the current-source stacks, which a constant-gm bias makes tightest hot (1.8 times the tt Vdsat at ss, bcs passives, 125 C).
     - High
     - Current-source stacks are checked at slow_hot and at an added crossing (ss, bcs, 125 C, 3.0 V), gate-source stacks at slow_cold.
     - Rows passband and hd3 (stretch) at slow_hot and at the fifth corner slow_hot_low_r (ss, bcs, 125 C, 3.0 V), and the margin testbench at every corner and crossing (doc/results/crossings.md).
   * - 9
     - Matching, mirror poles and headroom did not close at 0.3 % per mirror level (a 62 MHz mirror pole, or a copy that no longer fits under X at slow_cold).
     - Medium
     - 0.4 % per level is enough at the predistorted point (q_p sigma near 3.5 %). Degeneration goes in the gain mirror only, and the 1:1 copies match by area.
     - Row qp_sigma (50 samples at tt, 1.77 % in signoff run signoff/boxkey.toml at commit 53b8f33), and doc/results/monte_carlo.md (make monte-carlo at commit d89a8c4, 200 samples at tt, q_p sigma 2.31 %, extracted core).
   * - 10
     - The DC current left at Z depends on the difference of the two halves' mirror ratios, about 20 mV sigma at N1, against a 6 mV stretch row.
     - Low
     - The first release stated the expected miss and kept the 3-sigma shift at Z in the headroom. The offset servo now removes the DC current at Z, and finding 27 corrects the cause (the conveyor's copies give most of it).
     - Row offset_sigma (stretch) with the servo on.
   * - 11
     - Capacitance at N1 is outside the closed forms. 25 fF moves q_p from 3.37 to 3.16, and 100 fF lowers f_p by 2.2 %.
     - Medium
     - The model also solves the three-node network with the capacitances at X, N1 and Z.
     - tests/test_model.py (network solve). The model bench reads the admittance from X, N1 and Z to ground at each corner (benches/network.sp) and feeds it to the network solve, row model_fp.
   * - 12
     - A known-answer test at n = 1 passes code with R/n and R*n swapped, which would draw n = 1.106 and q_p = 2.4.
     - Medium
     - The test also holds the corrected n, 0.904 against the published 0.9.
     - tests/test_model.py.
   * - 13
     - A signed model error passes the one-sided 3 % row. A model that predicts 14.1 MHz against 16.6 MHz prints -15 % and passes.
     - High
     - fp_err_pct is defined as 100 abs(f_model - f_sim)/f_sim, with tests at 5 % low and 5 % high that must both print 5.
     - tests/test_model_bench.py (a model 5 % low and 5 % high both print fp_err_pct = 5) and row model_fp.

Review of the first landed design
---------------------------------

The first landed schematic was read device by device and simulated at the four locked corners and at the crossings of the plan, and the model, the measurements and their tests were read. Findings 14, 15 and 17 were reproduced with the project's own testbenches before they were fixed (ac and core testbenches at slow_hot_low_r and the four corners, buffer testbench at every corner and crossing), and finding 19 by reading the two testbenches. The other cases are given as the review reported them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 14
     - At ss devices with bcs passives, 125 °C and 3.0 V, q_p was 3.18 (ac testbench, schematic), with the X stage at 315 µA and several conveyor and mirror devices out of saturation.
     - High
     - The X stage runs in a translinear loop of same-type devices, the 1:1 copies are degenerated like the gain-mirror units, and the cascode gates are set so that every stack keeps its margin hot with low resistors (see finding 15).
     - Corner slow_hot_low_r of signoff/boxkey.toml with every row, the margin testbench at every corner and crossing (doc/results/crossings.md).
   * - 15
     - The X-stage current was set by matching a PMOS shifter against the NMOS X device and the reverse, with body effect on one side only. It ran from 106 µA (slow_cold) to 315 µA (slow_hot_low_r) in the core testbench on the schematic, and R_i moved +38 % at slow_cold where rppd moved +9 % (as the review reported it).
     - High
     - Each X device now mirrors a diode of its own type at the same source-bulk voltage, fed by five bias units, so the X stage carries about 18 bias units at every corner.
     - The core testbench prints iq_ua, ri_ohm and ri_ratio (R_i over an rppd resistor of the same corner) at every corner and crossing.
   * - 16
     - At slow_hot the PMOS output cascode under Z left saturation at the positive peak of the tone, and HD3 was -48.7 dBc (tran testbench in the first landed sign-off run, schematic). The design note blamed the NMOS units.
     - Medium
     - The PMOS cascode bias now comes from a unit diode in its own well, like the cascodes, over a resistor that tracks the degeneration, so the PMOS stacks share their headroom alike at every corner. The design note was corrected.
     - Row hd3 (stretch) at every corner, the margin table of doc/results/crossings.md.
   * - 17
     - The diamond buffer's level shift is the difference of a PMOS and an NMOS gate-source voltage. It reads -60 mV at slow_hot, +26 mV at slow_cold, +34 mV at fast_cold and about 62 mV at sf and fs, and it adds up along a fourth-order cascade.
     - High
     - Every shift in the buffer is undone by a device of the same type at the same density and body bias, and every current is a count of one NMOS unit. The buffer now shifts by -0.7 mV to +2.3 mV over the corners and crossings (buffer testbench, schematic).
     - vos_mv and margin_mv of the buffer testbench at the corners of signoff/boxkey.toml and the crossings of doc/results/crossings.toml. Row offset_systematic (±20 mV at every corner of signoff/boxkey.toml).
   * - 18
     - f_p sat at 16.51 MHz at tt (ac testbench in the first landed sign-off run, schematic), off the centre of its window, with 0.69 % sigma under mismatch (as the review reported it).
     - Medium
     - The network is predistorted from the extracted core and corrected once in R and n together.
     - Row fp_typ on the extracted core (16.58 MHz in signoff run signoff/boxkey.toml at commit 53b8f33), and doc/results/monte_carlo.md (make monte-carlo at commit d89a8c4, 200 samples at tt, extracted core), where f_p averages 16.55 MHz with 0.69 % sigma and four samples of 200 (seeds 32, 36, 42 and 99, the lowest at 16.24 MHz) fall below 16.25 MHz.
   * - 19
     - The bias and start-up testbenches divided v(nref) by the tt resistance at every corner.
     - Low
     - Both testbenches read the corner's resistance from a replica of the reference resistor.
     - Bias and start-up testbenches, row startup.
   * - 20
     - A group delay alone predicts q_p 8 % high where a single pole of the same delay matches the transistors.
     - Medium
     - The lag is a single pole and a delay, fitted to the magnitude and phase of alpha_I(f) up to three times 1/(2 pi R C) at each corner (rms residue 5.7e-5 to 1.2e-4 at the five corners in signoff run signoff/boxkey.toml at commit 53b8f33, where a delay alone leaves 5e-3 at tt). The model also takes Z_X = R_i + s L_i, the conductance at Z and the node admittances.
     - tests/test_model_bench.py (lag fit known answers), rows model_fp and model_qp (stretch, 0.56 % or less at the five corners, signoff run signoff/boxkey.toml at commit 53b8f33).
   * - 21
     - correct_r moved R for f_p alone, and the n correction then pulled the network model's f_p off again by about the 0.43 % that the design landed low.
     - Medium
     - correct_rn moves R and n together by one Newton step with the model's Jacobian.
     - tests/test_model.py (joint correction cases), row fp_typ.
   * - 22
     - Several mutations of measure/ pass the tests (stopband edges, fit limits, sweep and sign checks, start-up bounds, overshoot choice, power on uneven steps, untested predistortion cases).
     - Medium
     - A known-answer case for each mutation: stopband bumps just inside and outside 150 MHz and 1 GHz, peaked responses that are no pole pair, a sweep from 1 MHz, a zero frequency, an inverted response, a time-weighted power on uneven steps, repeated time points in each transient measurement, final currents 0.499, 0.501, 1.999 and 2.001 times design, a later overshoot larger than the first, and every committed predistortion step held to its recorded figures. Two cases found faults in measure/ac.py, which were fixed (a fit on two real poles was accepted, and a zero response at the sweep start crashed). Dropping the sign check on the fit's starting gain changes no figure, because the fit reaches the negative gain from either start, so its case holds the rule that an inverted response reads the same.
     - tests/test_measure.py and tests/test_model.py. Each mutation was applied to a scratch copy and caught, except the sign check above.
   * - 23
     - The design note and failure notes stated several things that were not so, and several figures named no run.
     - Low
     - The design note and failure notes were rewritten, and every figure names its run and whether it comes from the schematic or the extracted layout.
     - Reading.

Review of the signed-off first release
--------------------------------------

The signed-off first release was read and run again: a fresh clone's CI, operating points at the corners and crossings with the tone peaks, one device group's mismatch at a time, supply rejection, overload, supply steps and noise contributions on the schematic, the drawn GDS measured for centroids, wire resistance and capacitance, a Magic extraction with wire resistance, mutations of model/ and measure/, and every figure of the README, datasheet and design note against its run. The failing cases are given as that reading reported them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 24
     - On a fresh clone ``make`` stopped because the filter target did not draw the core first, and a machine without numpy failed too.
     - High
     - Every target that simulates depends on the layout it needs, and ``make`` and ``make test`` install the Python packages of requirements.txt when one is missing.
     - tests/test_new_user.py, which clones the working tree, runs ``make`` and reads f_p and q_p from its output.
   * - 25
     - Wire resistance moved the filter where the C-only sign-off could not see it. With Magic's wire resistance the first drawn core gave q_p 3.85 against 4.07 at tt and R_i 266 Ω against 240 Ω, because X reached xnx and xpx, 36 µm apart, through about 43 Ω, each copy's 300 Ω degeneration had 54 Ω to 58 Ω of wire in series, and the supplies entered through single vias.
     - High
     - xnx and xpx lie side by side on a short strap with the X port on it, every supply and degeneration path has via arrays, each copy's resistor sits at the end of its row, and the supplies enter on stacked rails. X now reaches its devices through 0.28 Ω and each copy through 5.4 Ω to 10.0 Ω including its supply leg, with diode and copy within 0.6 Ω.
     - doc/results/wire_resistance.md (make wire-resistance), where q_p moves by -0.07 % at tt and -0.68 % at slow_hot_low_r with wire resistance (commit d89a8c4).
   * - 26
     - Nothing checked the drawn arrangement, so an exchange of two units passed DRC, LVS and every fault. xnloop sat beside xnx with no interdigitation or dummies, xploop and xpx lay in separate wells off centre, and layout/rules.py passed a GDS with a layer missing.
     - Medium
     - xnx is split into 4 + 4 fingers about xnloop's two, with dummies, and xpx's two wells lie symmetrically about xploop's. The script labels every unit, and a test reads the centroids of each matched group back from the GDS. layout/rules.py fails when a layer that a via or contact lands on is absent.
     - tests/test_layout.py (centroids, counts, dummies, and one exchange in each arrangement caught) and tests/test_rules.py (a GDS without each measured layer fails).
   * - 27
     - The offset stretch row is out of reach by sizing. One device group at a time (30 seeds each), the conveyor's PMOS copies give 11.3 mV, its NMOS copies 10.1 mV, the gain mirror's NMOS half 8.0 mV and PMOS half 7.3 mV, the buffer 5.2 mV, the copies' degeneration 4.3 mV and 4.0 mV and the X path 3.3 mV. The documents blamed the mirror halves.
     - Medium
     - The offset servo (cells/servo.sp) removes the DC current at Z. The design note gives the contributions and both netlists' figures (21.3 mV schematic, 18.7 mV extracted, before the servo).
     - Row offset_sigma (stretch) with the servo on, met at 1.06 mV over 50 samples at tt (signoff run signoff/boxkey.toml at commit 53b8f33), and doc/results/monte_carlo.md (0.91 mV over 200 samples at commit d89a8c4).
   * - 28
     - Output cascodes left saturation under mismatch at slow_hot_low_r (xpco at -30 mV in one of 12 seeds), and several margins without mismatch were under 100 mV at two crossings.
     - High
     - The bias now gives the constant-gm current (1.77 times tt at slow_hot_low_r), and VCN (a two-unit NMOS diode over 43.7 kΩ) and VCP (a unit PMOS diode under 35.0 kΩ) were re-set so that the hot output cascodes and the cold mirror units share the shortfall. The servo removes the DC spread at Z. The 50 mV target is missed at 31 mV to 33 mV, and 2 of 12 mismatch samples still go below 0 mV, listed in signoff/pending (margin_target) with three attempts.
     - The margin testbench at every corner and crossing (doc/results/crossings.md, including ss, 3.6 V, -40 °C, wcs and ff, 3.6 V, 125 °C, bcs), and the margin record under mismatch (doc/results/margin_mismatch.md, make margin-mismatch, 12 samples at slow_hot_low_r with the servo on).
   * - 29
     - The bias current moved 5.3 % from 3.0 V to 3.6 V at tt, and q_p with it (3.97 to 4.17 at 27 °C).
     - High
     - A cascoded beta multiplier: both mirror outputs of the loop are cascoded from VCN and VCP while the two diodes stay plain, so no drain in the loop follows the supply.
     - Row bias_supply at every corner (bias testbench at 3.0 V and 3.6 V), and doc/results/temperature.md (q_p over the supply at 27 °C).
   * - 30
     - VDD reached OUT at -9.2 dB at f_p at tt, 20.5 dB below the signal, and no row covered it.
     - High
     - The path was traced (Supply rejection in the design note). The bias is cascoded and its lines decoupled, and the buffer's wells are off VDD, but the coupling sits in the conveyor's copy stage near f_p and in the buffer near 40 MHz, so the row is missed and stands in signoff/pending with four recorded attempts.
     - Row psrr at every corner, missed at -5.9 dB to 4.0 dB over the corners and crossings (doc/results/crossings.md at commit d89a8c4) and listed in signoff/pending.
   * - 31
     - The start-up figure read the reference current only, from the end of the ramp, and never looked at the output.
     - Medium
     - t_start_us counts from VDD reaching 3.0 V, and the output's settling to 1 mV is reported beside it.
     - Row startup and the start-up testbench's settling figure at every corner.
   * - 32
     - The documents stated figures that no run made: the replaced "R_in alone" and group-delay lag, a lag residue of 1e-4 or less where the run gave 1.354e-4, a noise table credited to the wrong command, the bias' 7 µA to 15 µA, mismatch sigmas at two corners, the buffer's 7.2°, and "every row met at every corner and crossing" where the crossings ran no mismatch and no model bench.
     - Low
     - Each sentence was corrected or removed, and every figure of the design note, the README and the datasheet names its run.
     - Reading.
   * - 33
     - Dropping R_s or the N1 conductance in model/bench.py passed every test, step 2 of the paper's procedure (the R_i·C_o limit) was absent, and nothing mapped the recorded predistortion cases to the paper's six steps.
     - Medium
     - Known-answer tests for the bench's pole and measurement functions, the R_i·C_o check in model.predistort, and a table of the paper's steps against the code and the cases in the design note.
     - tests/test_model_bench.py (model_pole known answers) and tests/test_model.py. Dropping R_s and zeroing the N1 conductance in model/bench.py were each applied to a scratch copy and each failed a test.
   * - 34
     - The datasheet lacked what a radar receiver team looks for (supply rejection, power over the corners, output swing, group delay, overload recovery, channel matching, noise, the VCM source and the load), and its verification columns sat in the electrical table.
     - Medium
     - The datasheet takes the form of a part's, with conditions, minimum, typical and maximum, its curves, and a separate verification table. Every figure names its run.
     - doc/datasheet.rst (make datasheet) and tests/test_datasheet.py.

Review of the plan's second part
--------------------------------

The plan's sections on the offset servo, the supply and the drawing of the remaining blocks were read against the specification and the circuit, by calculation only, before any of them was built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - With its input pair crossed, the servo's DC loop still has a solution with OUT within a few mV of VCM, so an operating point can settle on the unstable balance, and the offset, f_hp and the gain at 100 kHz all read normal.
     - High
     - Offsets are read from the operating point, and a row holds the phase of OUT/IN at f_hp to +30° to +60° (a stable loop reads +45°, a crossed one -45°).
     - Row servo_phase at every corner, and the planted fault with the pair crossed, aimed at it.
   * - 36
     - Cascoding the bias alone acts only on the slow drift of the reference, about -65 dB at OUT, and leaves the supply row about 9.5 dB short at f_p.
     - High
     - The coupling was located by an AC run from VDD that reads ZN, ZP, A, B, VCN, VCP and Z at f_p, and fixed at its cause (the NMOS X device's drain sits on the PMOS copy diode, which follows VDD).
     - Row psrr at every corner.
   * - 37
     - The buffer's isolated p-wells on VDD couple VDD into OUT above about 25 MHz on their own (about -28 dB at 40 MHz against the -44 dB that the row needs).
     - High
     - No isolated well of the buffer sits on VDD. The drawn buffer has no isolated p-well at all, because Magic cannot extract isolbox: it is a class-A PMOS follower whose every PMOS sits in an n-well on its own source, and its current sources take their gate line from a mirror held to VDD by two PMOS gate capacitors.
     - Row psrr at every corner (still missed, listed in signoff/pending), and the buffer's own configuration signoff/buffer.toml, which signs the buffer off from Magic's extraction.
   * - 38
     - An f_hp of 20 kHz loses 0.17 dB at 100 kHz against 0.1 dB, and moves q_p by +0.5 %.
     - Medium
     - The window is 2 kHz to 15 kHz, centred near 6 kHz to 9 kHz at tt.
     - Rows servo_fhp at every corner and servo_fhp_typ at tt.
   * - 39
     - The network's resistor ratio was written upside down (R·n with 21 units gives q_p near 2.3), and a layout fault that shortens one unit by up to 16 % passes LVS, because netgen merges series units within 1 %.
     - Medium
     - R/n and R·n are drawn from one rppd unit, with R/n always holding the more units. The counts are the pair nearest the predistorted 1/n², 10 units to 6 of 894 Ω (n = 0.775) in the drawn network, because the drawn network's own capacitance took n from 0.86 to 0.77 (Predistortion in the design note). The plan's 21 : 16 gives n = 0.873. The planted fault shorts a whole unit of R·n in the layout script only.
     - Row rn_ratio of signoff/rc_net.toml (R·n over R/n from a DC testbench on the network alone, within 0.1 % of 6 : 10, where the counts the other way round read 1.67), the fault network_unit_shorted caught by lvs there, the layout test of unit counts in tests/test_layout.py, which also requires more units in R/n, and the check in cells/rc_net.py that refuses the other order.
   * - 40
     - With only the operating system's directories on PATH, make and CI stopped at pip (externally managed environment, PEP 668), and CI could not see it because its PATH starts with another Python.
     - Medium
     - make creates .venv with the system site packages (which keep the klayout module), installs requirements.txt there when a package is missing, and runs every Python step and testbench script from it. .ci/run no longer calls pip.
     - tests/test_new_user.py runs make in a fresh clone with only the tools' folders and /usr/bin on PATH, where python3 is the operating system's own.
   * - 41
     - The single-ended supply rejection is out of reach by its form: the supply enters inside the resonator and the buffer adds its own path above 25 MHz.
     - High
     - The pseudo-differential pair of the fourth-order filter, not built yet. The single-ended row keeps its best figure and five attempts.
     - Not yet covered. Row psrr stays open in signoff/pending, and the pair is listed under fourth_order_cascade.
   * - 42
     - A cascode in triode under mismatch at slow_hot_low_r was recorded without the filter's figures for those seeds.
     - Medium
     - Not done yet: the ac and tran testbenches in the 12 seeds and a design with headroom of its own for the output cascodes.
     - Not yet covered, listed under margin_target in signoff/pending.
   * - 43
     - A working overload hold was taken out for a failure of its operating point.
     - Medium
     - Not done yet: a hold with one DC state.
     - Not yet covered, listed under servo_burst_settle in signoff/pending.
   * - 44
     - q_p over the supply and the supply rejection at f_p share a cause that was measured only once.
     - Medium
     - No core change for the supply was tried here. q_p over the supply was measured again with every block drawn (5.5 %, doc/results/temperature.md).
     - Not yet covered for a core change, listed under qp_supply_target in signoff/pending.
   * - 45
     - The design note had grown past a note, with a corners table of about 470 lines.
     - Low
     - The buffer's corner table now refers to doc/results/crossings.md. The other wide tables have not been moved yet.
     - Partly covered, by reading.
   * - 46
     - Section B's first network (n near 2.3 or 1.5) would clip its own Z, which swings 1 + n² times N1.
     - Medium
     - Belongs to the fourth-order filter, which is not built yet.
     - Not yet covered, listed under fourth_order_cascade in signoff/pending.
   * - 47
     - The pair's supply rows at 40 dB would fail in nearly every run, because the pair's rejection rests on the mismatch of its two channels.
     - Medium
     - Belongs to the fourth-order filter, which is not built yet.
     - Not yet covered, listed under fourth_order_cascade in signoff/pending.
   * - 48
     - A shared VCM behind 50 Ω sets the cascade's single-ended stopband near 50 dB.
     - Medium
     - Belongs to the fourth-order filter, which is not built yet.
     - Not yet covered, listed under fourth_order_cascade in signoff/pending.
   * - 49
     - In the cascade, section A would drive a heavier load than it was signed off with (about 5.7 kΩ against 13.1 kΩ).
     - Medium
     - Belongs to the fourth-order filter, which is not built yet.
     - Not yet covered, listed under fourth_order_cascade in signoff/pending.
   * - 50
     - The cascade's servo corner was taken for two equal sections, while each loop's gain scales with its R/n.
     - Medium
     - Belongs to the fourth-order filter, which is not built yet.
     - Not yet covered, listed under fourth_order_cascade in signoff/pending.

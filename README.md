# Boxkey

Boxkey is a current-mode Sallen-Key lowpass biquad with its pole at 16.58 MHz and a pole Q of 4, built on IHP SG13G2 sg13_hv devices at 3.3 V (3.0 V to 3.6 V, -40 °C to 125 °C) and never trimmed. It is the first section of the anti-alias filter ahead of the pipeline ADC in the IF chain of an automotive FMCW radar receiver. A single-ended class-AB second-generation current conveyor (CCII) and a cascoded 5:8 gain mirror form a current amplifier with a negative gain near -1.6. The passive values are predistorted with the pole equations (3_LP) and (4_LP) of "Fundamental Frequency Limitations in Current-Mode Sallen-Key Filters" (Schmid and Moschytz), fed with the conveyor's measured input resistance, output capacitance, delay and gain, so that the drawn circuit lands on the intended pole. An offset servo returns the DC error current at Z, so that OUT sits at VCM, and the EN input turns it off for a DC-coupled section.

```
 source               rc_net                                   buffer
 vin --Rs-- IN --R_in--+-- X --C/m--+-- N1 --------------------[SF]--+-- OUT --> next biquad
                       |            |                                |
                   +---X----+      R/n -- VCM                        |
          VCM -----Y  core  |       |     every block drawn and      |
                   |   Z    |      R*n    signed off extracted       |
                   +---+----+       |                                |
                       +---- Z -----+--------------[servo]-----------+
                             |                        |
                            C*m -- VCM                EN
```

The input voltage becomes a current in R_in and enters X, which the conveyor holds at VCM. The current amplifier copies that current, scales it by 1.6 and drives it out of Z into the node between R·n and C·m. The filter output is N1, and a PMOS source follower carries it to the next biquad. A constant-gm bias on an rppd resistor makes the conveyor's resistance and delay track the network's resistors.

An offset servo senses OUT against VCM, integrates the difference on a 10 pF MIM capacitor and returns a small current at Z, which removes the output offset and makes the section a high-pass below f_hp (7.52 kHz at tt in the sign-off run of the results below, every block extracted). EN high turns it on. EN low turns it off, for a DC-coupled section and to read the raw offset.

| Block | File | Ports | View | Area (µm²) |
|---|---|---|---|---|
| bias | cells/bias.sp | VDD VSS VBN VBP VCN VCP | drawn, layout/bias.py | 3,826 |
| ccii | cells/ccii.sp | Y X ZN ZP VBN VBP VCN VCP VDD VSS | drawn in core | |
| gain_mirror | cells/gain_mirror.sp | ZN ZP Z VCN VCP VDD VSS | drawn in core | |
| core | cells/core.sp | Y X Z VBN VBP VCN VCP VDD VSS | drawn, layout/core.py | 20,998 |
| rc_net | cells/rc_net.sp, typed out by cells/rc_net.py | IN X N1 Z VCM VSS | drawn, layout/rc_net.py | 10,637 |
| buffer | cells/buffer.sp | IN OUT VBN VBP VDD VSS | drawn, layout/buffer.py | 4,584 |
| servo | cells/servo.sp | OUT VCM Z EN VBN VBP VCN VCP VDD VSS | drawn, layout/servo.py | 28,948 |
| boxkey | cells/boxkey.sp | IN OUT VCM EN VDD VSS | the five blocks, not yet drawn as one cell | 68,994 in the blocks |

| Pin | Function |
|---|---|
| IN | filter input, a resistor into X |
| OUT | filter output, drives the next section's IN |
| VCM | mid-rail reference, VDD/2 from a low-impedance source |
| EN | static mode input, high for the servo on, low for the DC-coupled section |
| VDD, VSS | 3.0 V to 3.6 V supply and ground |

## Use

```
make
make test
```

`make` runs the filter at the typical corner and prints f_p, q_p and the other ac figures. `make test` runs the Python tests, draws every block, measures their layout rules, runs `signoff run` on every configuration in signoff/ over every corner and planted fault, and prints signoff/pending. Each makes a virtual environment in .venv from the system's python3 with its site packages (which hold the klayout module), installs the Python packages of requirements.txt there when one is missing, and draws every block before it simulates it, so a fresh clone needs nothing else, also where python3 is the operating system's own and refuses pip outside an environment. CI (.ci/run) installs the system packages and runs `make test`.

`make layout` draws every block with its script in layout/ (core, rc_net, bias, buffer and servo) into build/layout/BLOCK.gds, `make layout_plot` also redraws doc/layout_BLOCK.png, and `make rules` measures LU.b and the wide-metal spacings on each GDS. Each block has a configuration of its own in signoff/ that checks its DRC, LVS and C-only extraction and holds one row on that block alone. The areas above are BLOCK.area_um2 of those sign-off runs.

The records in doc/results/ are run outside CI, and each names the commit it came from. `make crossings` runs every testbench at the corners and at the crossings of doc/results/crossings.toml. `make monte-carlo` runs 200 mismatch samples of the ac and offset testbenches at tt, `make harmonics` sweeps HD3 and gain over amplitude and frequency, `make temperature` runs the ac testbench over temperature at three supplies, `make transients` runs the mode change, a 2 Vpp burst and a supply step, `make margin-mismatch` reads every core device's saturation margin in 12 mismatch samples at slow_hot_low_r, and `make wire-resistance` compares every block's extraction with wire resistance against the C-only sign-off netlists. `make datasheet` regenerates doc/datasheet.rst, its plots and the results table below from the last sign-off run and those records, and runs `make signoff` first when that run is missing or older than the design.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. It runs the project's testbenches at every corner and over mismatch, checks each drawn block with the kit's DRC and LVS, simulates its extraction, holds each figure to the specification and to the project's own rows, and plants the project's faults in copies of the design. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that a failing item is listed in signoff/pending, which CI prints with every item's reason and best figure.

The other tools are ngspice 45, KLayout with its Python module, Magic and Netgen, the IHP SG13G2 kit under PDK_ROOT, GNU make and Python 3.11 or later with the klayout module and the packages in requirements.txt.

## Results

The table below comes from one `signoff run` of each configuration on the committed design, over the four corners of the specification and the project's fifth corner, slow_hot_low_r (ss devices, bcs passives, 125 °C, 3.0 V). In that run every block is its C-only extraction. The testbench fixture drives IN from 500 Ω, takes every gain as V(OUT)/V(IN), and loads OUT with a second Boxkey on its own supply and mid-rail.

<!-- results: generated by doc/datasheet.py, make datasheet -->
From signoff run on signoff/boxkey.toml and on each block's configuration, on the design of commit 5f6446a, verdicts boxkey OPEN, core PASS, rc_net PASS, bias PASS, buffer PASS, servo PASS, as in doc/datasheet.rst.

| Parameter | Conditions | Min | Typ (tt) | Max | Unit |
|---|---|---|---|---|---|
| **Filter response** |   |   |   |   |   |
| Pole frequency f_p |   | 13.84 | 16.53 | 19.83 | MHz |
| Pole Q |   | 3.494 | 4.111 | 4.199 |   |
| Gain from IN to OUT | 2 MHz, 0.5 Vpp at IN | -0.1491 | -0.06106 | -0.05668 | dB |
| Bandwidth, -3 dB | against the gain at 100 kHz | 20.77 | 24.79 | 29.67 | MHz |
| Peaking | against the gain at 100 kHz | 10.53 | 11.93 | 12.08 | dB |
| Group delay | 1 MHz | 5.171 | 5.370 | 5.914 | ns |
| Stopband attenuation | 150 MHz to 1 GHz, against the gain at 100 kHz | 39.11 | 39.99 | 40.80 | dB |
| **Offset servo** |   |   |   |   |   |
| High-pass corner f_hp | EN high | 5.730 | 7.523 | 9.892 | kHz |
| Phase of OUT/IN at f_hp | EN high | 44.50 | 44.75 | 45.02 | ° |
| Output offset from VCM | EN high, no mismatch | 0.2260 | 0.3259 | 0.3439 | mV |
| **Supply** |   |   |   |   |   |
| Supply power | 2 MHz, 0.5 Vpp at IN | 2.076 | 3.716 | 5.593 | mW |
| Supply rejection | IN to OUT against VDD to OUT, 100 kHz to 40 MHz | -3.897 | 0.7487 | 4.260 | dB |
| Bias current change | VDD from 3.0 V to 3.6 V | 0.1942 | 0.2628 | 0.3776 | % |
| Bias start-up | from VDD reaching 3.0 V, ramps of 1 µs and 100 µs | 0.005202 | 0.1773 | 0.2355 | µs |
| Output settling after power-up | to 1 mV, from VDD reaching 3.0 V | 23.93 | 33.89 | 35.72 | µs |
| **Linearity, noise and transients** |   |   |   |   |   |
| HD3 at OUT | 2 MHz, 0.5 Vpp at IN | -70.32 | -69.73 | -52.64 | dBc |
| Output noise, .noise estimate | 100 kHz to 100 MHz, 500 Ω source | 1035 | 1262 | 1431 | µV rms |
| Output noise density, .noise estimate | 1 MHz | 113.7 | 136.9 | 168.2 | nV/√Hz |
| Input-referred noise density, .noise estimate | 1 MHz | 115.2 | 138.8 | 171.2 | nV/√Hz |
| Dynamic range, .noise estimate | 0.5 Vpp against the output noise | 41.83 | 42.93 | 44.65 | dB |
| Ringing after a 50 mV step | 8 to 10 pole periods, against the first overshoot | -51.36 | -44.79 | -39.99 | dB |
| **Conveyor** |   |   |   |   |   |
| Current gain alpha_I | 1 MHz | -1.612 | -1.608 | -1.601 |   |
| Input resistance R_i at X | 1 MHz, tt, slow_cold and fast_cold | 216.9 | 241.3 | 299.5 | Ω |
<!-- end of generated results -->

## Documents

The datasheet is doc/datasheet.rst. The design, the predistortion record and its departures from the paper are in doc/design_note.rst, the faults found by the design reviews and their coverage in doc/design_review.rst, and the design failures met so far in doc/failures.rst.

# Boxkey

Boxkey is a current-mode Sallen-Key lowpass biquad with its pole at 16.58 MHz and a pole Q of 4, built on IHP SG13G2 sg13_hv devices at 3.3 V (3.0 V to 3.6 V, -40 °C to 125 °C) and never trimmed. It is the first section of the anti-alias filter ahead of the pipeline ADC in the IF chain of an automotive FMCW radar receiver. A single-ended class-AB second-generation current conveyor (CCII) and a cascoded 5:8 gain mirror form a current amplifier with a negative gain near -1.6. The passive values are predistorted with the pole equations (3_LP) and (4_LP) of "Fundamental Frequency Limitations in Current-Mode Sallen-Key Filters" (Schmid and Moschytz), fed with the conveyor's measured input resistance, output capacitance, delay and gain, so that the drawn circuit lands on the intended pole.

```
 source               rc_net                                   buffer
 vin --Rs-- IN --R_in--+-- X --C/m--+-- N1 --------------------[SF]-- OUT --> next biquad
                       |            |
                   +---X----+      R/n -- VCM
          VCM -----Y  core  |       |     core: drawn and extracted
                   |   Z    |      R*n    bias, rc_net, buffer: schematic
                   +---+----+       |
                       +---- Z -----+
                             |
                            C*m -- VCM
```

The core (conveyor and gain mirror) is drawn and signed off from its extracted layout. The bias, the network and the buffer are schematics.

The input voltage becomes a current in R_in and enters X, which the conveyor holds at VCM. The current amplifier copies that current, scales it by 1.6 and drives it out of Z into the node between R·n and C·m. The filter output is N1, and a class-AB source follower carries it to the next biquad. A constant-gm bias on an rppd resistor makes the conveyor's resistance and delay track the network's resistors.

| Block | File | Ports | View |
|---|---|---|---|
| bias | cells/bias.sp | VDD VSS VBN VBP VCN VCP | schematic |
| ccii | cells/ccii.sp | Y X ZN ZP VBN VBP VCN VCP VDD VSS | drawn in core |
| gain_mirror | cells/gain_mirror.sp | ZN ZP Z VCN VCP VDD VSS | drawn in core |
| core | cells/core.sp | Y X Z VBN VBP VCN VCP VDD VSS | drawn, layout/core.py |
| rc_net | cells/rc_net.sp | IN X N1 Z VCM VSS | schematic |
| buffer | cells/buffer.sp | IN OUT VBN VBP VDD VSS | schematic |
| boxkey | cells/boxkey.sp | IN OUT VCM VDD VSS | schematic |

## Results

The figures below come from one `signoff run signoff/boxkey.toml` of the committed design over the four corners of the specification and the project's fifth corner, slow_hot_low_r (ss devices, bcs passives, 125 °C, 3.0 V). In that run the core is its C-only extraction and the bias, network and buffer are schematics. signoff labels such a mixed netlist "schematic" in its table, and names the three schematic blocks in a note. The testbench fixture drives IN from 500 Ω, takes every gain as V(OUT)/V(IN), and loads OUT with a second Boxkey on its own supply and mid-rail.

| Row | Limit | tt | Worst corner | Testbench | Status |
|---|---|---|---|---|---|
| Pole frequency at typical | 16.25 MHz to 16.91 MHz | 16.58 MHz | | ac | met |
| Pole frequency at every corner | 12.0 MHz to 22.0 MHz | 16.58 MHz | 13.63 MHz (slow_hot), 20.28 MHz (fast_cold) | ac | met |
| Pole Q at every corner | 3.4 to 4.8 | 4.07 | 3.63 (slow_hot_low_r) | ac | met |
| Stopband, 150 MHz to 1 GHz below DC gain | 30 dB or more | 39.0 dB | 38.0 dB (slow_hot_low_r) | ac | met |
| Pole Q sigma over mean, 50 mismatch samples at tt | 5 % or less | 2.3 % | | ac | met |
| Supply power at tt, 0.5 Vpp at 2 MHz | 7 mW or less | 3.66 mW | | tran | met |
| Gain from IN to OUT at 2 MHz, tt | -0.5 dB to 0.5 dB | -0.07 dB | | tran | met |
| Gain from IN to OUT at 2 MHz, every corner | -1.0 dB to 1.0 dB | -0.07 dB | -0.22 dB (slow_hot_low_r) | tran | met |
| Ringing 8 to 10 pole periods after a 50 mV step | -20 dB or less | -50.1 dB | -40.9 dB (slow_hot) | step | met |
| Bias start-up after 1 µs and 100 µs supply ramps | 10 µs or less | 0 µs | 0 µs | startup | met |
| Output offset from VCM, no mismatch (the project's own row) | -20 mV to 20 mV | 6.6 mV | 7.6 mV (slow_cold) | offset | met |
| Model f_p against the transistors | 3 % or less | | | model | not built, open |
| HD3 at OUT, 0.5 Vpp at 2 MHz (stretch) | -50 dBc or less | -71.7 dBc | -54.4 dBc (slow_hot_low_r) | tran | met |
| Output offset sigma, 50 mismatch samples at tt (stretch) | 6 mV or less | 18.7 mV | | offset | missed, open |

The core's own configuration, signoff/core.toml, passes DRC, LVS and the C-only extraction of the drawn core, and holds its input resistance to the plan's 200 Ω to 300 Ω on the extracted core: 239.7 Ω at tt, 289.3 Ω at slow_cold and 204.2 Ω at fast_cold (core testbench). The core covers 18,255 µm² (core.area_um2 of the same run).

The start-up time reads 0 µs because the reference current already lies within 2 % of its final value when the supply ramp ends. The offset sigma row was expected to be missed, since the DC current left at Z follows the difference of the two mirror halves' ratios. The other crossings of the operating ranges are recorded in doc/results/crossings.md. The response at tt is plotted in doc/response_tt.png, and the drawn core in doc/layout_core.png.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. It runs the project's testbenches at every corner and over mismatch, checks the drawn core with the kit's DRC and LVS, simulates its extraction, holds each figure to the specification, and plants the project's faults in copies of the design. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints. The present verdict is SIGNOFF OPEN.

The other tools are ngspice 45, KLayout with its Python module, Magic and Netgen, the IHP SG13G2 kit under PDK_ROOT, GNU make and Python 3.11 with the packages in requirements.txt.

## Use

`make` runs the filter at the typical corner and prints its figures.

`make layout` draws the core into build/layout/core.gds with layout/core.py, and `make layout_plot` also redraws doc/layout_core.png. `make rules` measures LU.b and the wide-metal spacings on that GDS.

`make test` runs the Python tests, draws the core, measures LU.b and the wide-metal spacings on it with layout/rules.py, then runs `signoff run` on signoff/core.toml and signoff/boxkey.toml over every corner and fault, then prints signoff/pending. CI (.ci/run) installs the Python packages and runs this command.

`make crossings` runs every testbench at the corners and at the crossings of doc/results/crossings.toml and rewrites doc/results/crossings.md.

The design, the predistortion record and its departures from the paper are in doc/design_note.rst, the faults found in the plan in doc/design_review.rst, and the design failures met so far in doc/failures.rst.

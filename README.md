# Boxkey

Boxkey is a current-mode Sallen-Key lowpass biquad with its pole at 16.58 MHz and a pole Q of 4, built on IHP SG13G2 sg13_hv devices at 3.3 V (3.0 V to 3.6 V, -40 °C to 125 °C) and never trimmed. It is the first section of the anti-alias filter ahead of the pipeline ADC in the IF chain of an automotive FMCW radar receiver. A single-ended class-AB second-generation current conveyor (CCII) and a cascoded 5:8 gain mirror form a current amplifier with a negative gain near -1.6. The passive values are predistorted with the pole equations (3_LP) and (4_LP) of "Fundamental Frequency Limitations in Current-Mode Sallen-Key Filters" (Schmid and Moschytz), fed with the conveyor's measured input resistance, output capacitance, delay and gain, so that the drawn circuit lands on the intended pole.

```
 source               rc_net                                   buffer
 vin --Rs-- IN --R_in--+-- X --C/m--+-- N1 --------------------[SF]-- OUT --> next biquad
                       |            |
                   +---X----+      R/n -- VCM
          VCM -----Y  core  |       |
                   |   Z    |      R*n
                   +---+----+       |
                       +---- Z -----+
                             |
                            C*m -- VCM
```

The input voltage becomes a current in R_in and enters X, which the conveyor holds at VCM. The current amplifier copies that current, scales it by 1.6 and drives it out of Z into the node between R·n and C·m. The filter output is N1, and a class-AB source follower carries it to the next biquad. A constant-gm bias on an rppd resistor makes the conveyor's resistance and delay track the network's resistors.

| Block | File | Ports |
|---|---|---|
| bias | cells/bias.sp | VDD VSS VBN VBP VCN VCP |
| ccii | cells/ccii.sp | Y X ZN ZP VBN VBP VCN VCP VDD VSS |
| gain_mirror | cells/gain_mirror.sp | ZN ZP Z VCN VCP VDD VSS |
| core | cells/core.sp | Y X Z VBN VBP VCN VCP VDD VSS |
| rc_net | cells/rc_net.sp | IN X N1 Z VCM VSS |
| buffer | cells/buffer.sp | IN OUT VBN VBP VDD VSS |
| boxkey | cells/boxkey.sp | IN OUT VCM VDD VSS |

## Results

Every figure below is from the schematic (no block is drawn yet), from one `signoff run signoff/boxkey.toml` of the committed design over the four corners of the specification. The testbench fixture drives IN from 500 Ω, takes every gain as V(OUT)/V(IN), and loads OUT with a second Boxkey on its own supply and mid-rail.

| Row | Limit | tt | Worst corner | Status |
|---|---|---|---|---|
| Pole frequency at typical | 16.25 MHz to 16.91 MHz | 16.51 MHz | | met |
| Pole frequency at every corner | 12.0 MHz to 22.0 MHz | 16.51 MHz | 13.63 MHz (slow_hot), 20.06 MHz (fast_cold) | met |
| Pole Q at every corner | 3.4 to 4.8 | 3.97 | 3.83 (slow_cold) | met |
| Stopband, 150 MHz to 1 GHz below DC gain | 30 dB or more | 35.9 dB | 34.0 dB (slow_cold) | met |
| Pole Q sigma over mean, 50 mismatch samples at tt | 5 % or less | 3.2 % | | met |
| Supply power at tt, 0.5 Vpp at 2 MHz | 7 mW or less | 4.39 mW | | met |
| Gain from IN to OUT at 2 MHz, tt | -0.5 dB to 0.5 dB | -0.06 dB | | met |
| Gain from IN to OUT at 2 MHz, every corner | -1.0 dB to 1.0 dB | -0.06 dB | -0.17 dB (slow_hot) | met |
| Ringing 8 to 10 pole periods after a 50 mV step | -20 dB or less | -51.4 dB | -42.6 dB (slow_hot) | met |
| Bias start-up after 1 µs and 100 µs supply ramps | 10 µs or less | 0 µs | 0 µs | met |
| Model f_p against the transistors | 3 % or less | | | not built, open |
| HD3 at OUT, 0.5 Vpp at 2 MHz (stretch) | -50 dBc or less | -70.6 dBc | -48.7 dBc (slow_hot) | missed, open |
| Output offset sigma, 50 mismatch samples at tt (stretch) | 6 mV or less | 29.4 mV | | missed, open |

The start-up time reads 0 µs because the reference current already lies within 2 % of its final value when the supply ramp ends. The offset row was expected to be missed, since the DC current left at Z follows the difference of the two mirror halves' ratios. The response at tt is plotted in doc/response_tt.png, which `make plot` draws with doc/plot_response.py from the ac testbench.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the design machines. It runs the project's testbenches at every corner and over mismatch, holds each figure to the specification, and plants the project's faults in copies of the design. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which CI prints. The present verdict is SIGNOFF OPEN.

The other tools are ngspice 45, KLayout, Magic and Netgen, the IHP SG13G2 kit under PDK_ROOT, GNU make and Python 3.11 with the packages in requirements.txt.

## Use

`make` runs the filter at the typical corner and prints its figures.

`make layout` draws the core into build/layout/core.gds with layout/core.py, and `make layout_plot` also redraws doc/layout_core.png. `make rules` measures LU.b and the wide-metal spacings on that GDS.

`make test` runs the Python tests, draws the core, then runs `signoff run` on signoff/boxkey.toml and signoff/core.toml over every corner and fault, then prints signoff/pending. CI (.ci/run) installs the Python packages and runs this command.

The design, the predistortion record and its departures from the paper are in doc/design_note.rst, the faults found in the plan in doc/design_review.rst, and the design failures met so far in doc/failures.rst.

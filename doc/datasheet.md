# Sinpa front end datasheet

Sinpa converts one differential input of 1.2 Vpp full scale at 10 MS/s through two 1.5-bit stages that
share one amplifier. The second residue goes to the chip's 8-bit back end, and the logic combines the
stage codes with the back-end code into a 12-bit word (dout) whose two lowest bits are fractions of a
10-bit LSB. A calibration after reset measures both stage weights, so the stage gain errors do not reach
the output.

Every figure here was simulated in ngspice with the PDK's models at the five corners of the sign-off
configuration, in one run of `signoff run signoff/sinpa.toml` on the committed netlists (the run of
continuous integration at commit 7431ea9 that the README names). The core (amplifier and both MDACs) and
the bias generator are drawn, and every figure comes from their capacitance-only extractions. The clock
generator, sub-ADCs and comparators are drawn too, but are simulated here from their schematics. The noise figure and the first-stage
common-mode margins come from schematic copies of the core. Mismatch is simulated for the sub-ADC
thresholds only, with 30 fixed seeds at tt and ss_cold.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -20 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_cold | fast | 1.98 V | -20 C | low |
| ff_hot | fast | 1.98 V | 85 C | low |

## Converter

The whole front end in transistors, from a 0.5 us supply ramp, with the logic in d_cosim and the bench
back end (adc bench).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| calibration, clkq cycles from reset release to cal_done | 52 | 52 | 52 | 52 | 52 | at most 64 (tt) |
| ramp error from the best-fit line (LSB) | 0.434 | 0.854 | 0.515 | 0.437 | 0.761 | at most 2 |
| ramp slope (dout codes per volt, ideal 3413.3) | 3402.4 | 3375.6 | 3402.8 | 3378.9 | 3399.8 | within 2% |
| W1 / W2 after calibration (back-end LSB) | 255 / 127 | 253 / 126 | 255 / 127 | 253 / 126 | 254.5 / 127 | within 5% of 256 / 128 |
| largest residue during calibration (V) | 0.437 | 0.426 | 0.428 | 0.448 | 0.450 | |
| output common mode at reset release (V) | 0.895 | 0.924 | 0.903 | 0.881 | 0.864 | |
| power from vdd over the ramp (mW) | 2.11 | 1.58 | 1.79 | 2.48 | 3.16 | at most 6 (tt) |

The power excludes the ladder and DAC currents, which the bench references supply.

![Calibration residues](calibration.png)

The plot shows the differential amplifier output at the end of each half period from reset release to
cal_done at tt, from the first schematic of the front end. Each setting holds for six conversions. No
residue exceeds 0.4 V there; on the extracted core the largest is 0.437 V at tt, because of its offset.

![Calibrated ramp](ramp.png)

The 16 conversions of the -0.5 to +0.5 V ramp after calibration at tt on the first schematic of the front
end, and their distance from the best-fit line. Most of the error is the back end's own quantization,
which the two fractional bits of dout keep visible.

## Amplifier

Loaded by its MDAC in each held phase (amp_loop), on the extracted core. The gain is the lowest small-signal
gain at -0.6, 0 and +0.6 V differential output.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| DC gain, lowest over +-0.6 V, stage 1 / stage 2 (dB) | 72.1 / 72.1 | 67.1 / 67.0 | 66.2 / 66.2 | 73.2 / 73.2 | 64.3 / 64.4 | at least 60 |
| phase margin, stage 1 / stage 2 (deg) | 76.6 / 81.6 | 73.7 / 80.4 | 73.8 / 79.9 | 76.2 / 81.4 | 73.5 / 79.7 | at least 55 |
| output CM phase margin, stage 1 / stage 2 (deg) | 104.1 / 103.8 | 96.0 / 95.8 | 97.5 / 97.0 | 107.1 / 106.6 | 103.7 / 103.3 | at least 45 |
| first-stage CM phase margin, stage 1 / stage 2 (deg), schematic copy | 87.6 / 86.6 | 85.0 / 84.9 | 82.0 / 81.5 | 88.0 / 86.9 | 80.9 / 80.1 | at least 45 |
| loop crossover, stage 1 (MHz) | 93.7 | 70.8 | 73.6 | 118.1 | 123.5 |  |
| stage 1 settling error (mV) | 0.0002 | 0.0007 | 0.0014 | 0.0001 | 0.0578 | at most 1 |
| memory, stage 1 / stage 2 (mV) | 0.138 / 0.026 | 0.384 / 0.022 | 0.431 / 0.013 | 0.133 / 0.029 | 0.174 / 0.028 | at most 0.5 |
| output common mode in the memory bench (V) | 0.878 | 0.915 | 0.896 | 0.854 | 0.834 | |
| input-referred noise (LSB rms), schematic copy | 0.252 | 0.194 | 0.242 | 0.262 | 0.314 | at most 0.4 (stretch) |

The noise is an estimate from .noise in both held phases plus the sampled kT/C, because ngspice has no
periodic noise analysis.

## Bias generator

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| reference current after power-up (uA) | 20.3 | 15.2 | 19.1 | 22.2 | 30.2 | at least 5 |
| start time after the supply reaches 90% (us) | 0 | 0 | 0 | 0 | 0 | at most 10 |

The start time is 0 because the current is already within 5% of its final value when the supply reaches
90%, on both the 1 us and the 100 us ramp.

## Pins, clocks and calibration

### sinpa_frontend

| port | direction | function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vinp, vinn | input | differential input, common mode 0.9 V, full scale 1.2 Vpp differential |
| refp, refn | input | references, 1.2 V and 0.6 V |
| vcm | input | input and output common mode, 0.9 V |
| vcmi | input | summing-node common mode, 0.95 V |
| clk | input | 10 MHz converter clock; stage 1 amplifies (ph1) while it is high |
| force1, f1p, f1m | input | stage 1 forced code from the logic, sampled at the end of ph2 |
| force2, f2p, f2m | input | stage 2 forced code from the logic, sampled at the end of ph1 |
| hi1, lo1, hi2, lo2 | output | comparator decisions (input above +0.15 V, above -0.15 V) |
| resp, resn | output | amplifier output, read by the back end in ph2 |

### sinpa_logic

| port | direction | function |
|---|---|---|
| clkq | input | logic clock, clk delayed by 25 ns, so it rises in the middle of ph1 and falls in the middle of ph2 |
| rst_n | input | active-low reset, asserted at once and released on a rising edge of clkq |
| hi1, lo1, hi2, lo2 | input | decisions of both stages |
| dbe[7:0] | input | back-end code, read on the rising edge of clkq |
| force1, f1p, f1m | output | changed only on the falling edge of clkq |
| force2, f2p, f2m | output | changed only on the rising edge of clkq |
| cal_level | output | asks the input source for +0.1 V (1) or -0.1 V (0) differential during calibration |
| cal_done | output | asserted when the weights are stored |
| dout[11:0] | output | corrected word, two fractional bits of a 10-bit LSB |
| w1[11:0], w2[11:0] | output | stored stage weights in back-end LSB, three fractional bits |

The correction is dout = 2048 + round((8 (dbe - 128) + d2 W2 + d1 W1) / 2), clipped to 0 to 4095, with d1
delayed by one cycle to meet d2 and dbe. A code d is +1 when hi is set, 0 when only lo is set, and -1
otherwise. Every figure in LSB is in 10-bit LSB (dout / 4), and the ideal slope is 3413 dout codes per volt.

### Power-up and calibration

Hold rst_n low, with clk and clkq running, for at least 10 us after the supply reaches 90% of its final
value. That is the start-up time that the bias_startup rows guarantee, and it covers the settling of the
common-mode feedback too. The measured start is much shorter, so the converter bench releases reset only
0.5 us after the end of a 0.5 us supply ramp, which is the harder case.

After reset release, the logic drives cal_level so that the input source gives +0.1 V and then -0.1 V
differential. At each level it runs four settings of six conversions, of which the first two are flushed
and the last four summed:

| setting | stage 1 | stage 2 |
|---|---|---|
| S0 | forced to 0 | forced to 0 |
| S1 | forced to 0 | forced to the input's sign |
| S2 | forced to 0 | free |
| S3 | forced to the input's sign | free |

W2 is the step of the back-end code between S0 and S1, and W1 the step between S2 and S3 with stage 2's
code weighted by W2, each averaged over both levels. No residue exceeds 0.4 V during calibration. cal_done
rises on the 52nd rising edge of clkq after reset release, and the input source must then follow the
signal to be converted.

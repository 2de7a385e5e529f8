# Sinpa front end datasheet

Sinpa converts one differential input of 1.2 Vpp full scale at 10 MS/s through two 1.5-bit stages that
share one amplifier. The second residue goes to the chip's 8-bit back end, and the logic combines the
stage codes with the back-end code into a 12-bit word (dout) whose two lowest bits are fractions of a
10-bit LSB. A calibration after reset measures both stage weights, so the stage gain errors do not reach
the output. You supply the references, the input, the converter clock, the logic clock and the reset. The
back end is a bench model in every run here, with the input capacitance of its first stage.

Every figure here was simulated in ngspice with the PDK's models at the five corners of the sign-off
configuration. The section Runs lists the runs by name, with their commands and commits, and every table
names its run and the netlists that it simulated:

- extracted: the core (amplifier and both MDACs), the bias generator, the clock generator and both
  sub-ADCs from their capacitance-only extractions, the core and the bias generator with parallel fingers
  merged into one device each.
- schematic: the schematic of the block alone.
- schematic copy: a schematic copy of the core inside a deck that needs the core's inner devices or a
  break inside it.
- model: the behavioural model.

| corner | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_cold | slow | 1.62 V | -20 C | high |
| ss_hot | slow | 1.62 V | 85 C | high |
| ff_cold | fast | 1.98 V | -20 C | low |
| ff_hot | fast | 1.98 V | 85 C | low |

## Ports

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
| resp, resn | output | amplifier output, sampled by the back end in ph2 and frozen no later than ph2e falls (see Clocks) |

A forced code is +1 with fp set, -1 with fm set and 0 with neither. The converter bench drives the force
inputs from vss to vdd and reads the decisions at half the supply.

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

The logic is rtl/sinpa_logic.sv with the sequencer, calibration and correction modules beside it. In the
converter bench it runs in Icarus Verilog through d_cosim, with clkq at 1 V and bridge thresholds at half
of each swing.

## Clocks

Drive clk at 10 MHz with a 50% duty cycle. The benches use 200 ps edges through 50 ohm. The clock
generator makes ph1 while clk is high and ph2 while it is low, with a non-overlap gap between them. The
early phases ph1e and ph2e fall ahead of ph1 and ph2 and open the summing-node switches first
(bottom-plate sampling). Stage 1 samples the input until ph2e falls, a few nanoseconds after clk rises,
and its comparators latch on that edge. Stage 2 samples the residue until ph1e falls and latches there.
The tail selects overlap by the gap, so the amplifier's tail source is never open.

| phase | stage 1 | stage 2 | amplifier | back end |
|---|---|---|---|---|
| ph1 (clk high) | amplifies | samples the output | pair 1 on | holds, quantizes |
| ph2 (clk low) | samples the input | amplifies | pair 2 on | samples the output |

The back end must freeze its sample no later than ph2e falls, with its bottom plates opened by ph2e as in
the adc bench, which takes ph2, ph2b, ph2e and ph2eb from the clock generator's nets inside sinpa_frontend.
When ph2 falls, the tail passes to pair 1 and the output moves with the residue, so a back end whose sample
ends as ph2 falls reads the residues too large, the calibrated word's slope rises, and inputs near full
scale clip.

Drive clkq at the same frequency, 25 ns behind clk. Its rising edge then comes in the middle of ph1 and
its falling edge in the middle of ph2, away from every edge of the clock generator, so the forced codes
change while their sub-ADC's encoder is idle. The back-end code is latched as ph1 rises, about 20 ns
before the clkq edge that reads it.

The clock generator's timing, from the clkgen bench with about 150 fF of switch gates on each phase and
both sub-ADCs on the latch clocks and the amplifying phases (run CI, extracted). The delays are taken from the 50% point of the clock source to the 50% point of the phase.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| ph1 rising after clk rises (ns) | 5.52 | 7.34 | 7.72 | 4.08 | 4.57 | |
| ph2 rising after clk falls (ns) | 5.44 | 7.22 | 7.59 | 4.02 | 4.51 | |
| ph2e falling after clk rises, end of stage 1 sampling (ns) | 3.15 | 3.99 | 4.37 | 2.33 | 2.70 | |
| ph1 / ph2 high time (ns) | 48.29 / 48.43 | 47.39 / 47.56 | 47.53 / 47.75 | 48.75 / 48.84 | 48.73 / 48.84 | |
| non-overlap gaps 12 / 21 (ns) | 1.62 / 1.66 | 2.49 / 2.56 | 2.33 / 2.38 | 1.19 / 1.21 | 1.20 / 1.22 | 1 to 3 |
| early-phase leads 1 / 2 (ns) | 0.721 / 0.723 | 0.797 / 0.792 | 0.968 / 0.968 | 0.535 / 0.537 | 0.649 / 0.653 | 0.5 to 1 |
| tail-select overlap 12 / 21 (ns) | 1.62 / 1.66 | 2.34 / 2.40 | 2.32 / 2.37 | 1.22 / 1.24 | 1.27 / 1.29 | |
| latch clocks after their early phase falls, stage 1 / stage 2 (ns) | 0.294 / 0.296 | 0.459 / 0.463 | 0.437 / 0.438 | 0.217 / 0.219 | 0.217 / 0.218 | |
| slowest 10-90% phase edge (ns) | 0.249 | 0.335 | 0.312 | 0.218 | 0.227 | |
| clock generator power (uW) | 122.0 | 95.9 | 99.7 | 148.8 | 173.2 | |

The early-phase lead is the RC difference of two matched taps and spreads about 1.8 to 1 over the corners, so it
keeps only 3% to 7% from each end of its window. Mismatch can take it out of the window at the passive
crossings (see the project README, section Drawn core). Under the extracted core's own phase loads, in
the settle bench of the same run, ph1e falls 0.586 ns (ff_cold) to 1.021 ns (ss_hot) before ph1, so lead 1
leaves its window at ss_hot by 21 ps there, and lead 2 leaves it at ss_hot as well. The slowest phase
edges at ss exceed the 0.3 ns that the clkgen bench's own error count allows. Both stand open in
signoff/pending.

## Power-up and reset

Hold rst_n low, with clk and clkq running, for at least 10 us after the supply reaches 90% of its final
value. That is the start-up time that the bias generator's rows guarantee (at most 10 us, with the current
at least 5 uA), and it covers the settling of the common-mode feedback too. The measured start is much
shorter, so the converter bench releases reset only 0.5 us after the end of a 0.5 us supply ramp, which is
the harder case.

Reset is asserted at once and released through two flip-flops on the rising edge of clkq. While rst_n is
low the outputs hold these values, and the reset test in Icarus finds none of them unknown:

| output | in reset |
|---|---|
| force1, force2 | 1, both stages forced |
| f1p, f1m, f2p, f2m | 0, code 0 |
| cal_level | 1, +0.1 V asked for |
| cal_done | 0 |
| w1 / w2 | 2048 / 1024 (256 / 128 back-end LSB) |
| dout | 2048 |

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| bias reference current after power-up (uA) | 20.3 | 15.2 | 19.1 | 22.2 | 30.2 | at least 5 |
| start time after the supply reaches 90% (us) | 0 | 0 | 0 | 0 | 0 | at most 10 |
| outputs still unknown after reset, Icarus | 0 | | | | | 0 |

The bias figures are from the bias_startup bench (run CI, extracted bias generator) on a 1 us and a 100 us
supply ramp, and the start time is 0 because the current is already within 5% of its final value when the
supply reaches 90%. The reset test is a digital simulation and runs once (run CI).

## Calibration

After reset release the logic drives cal_level, and your input source must give +0.1 V differential while
it is high and -0.1 V while it is low. At each level the logic runs four settings of six conversions, of
which the first two are flushed and the last four summed:

| setting | stage 1 | stage 2 |
|---|---|---|
| S0 | forced to 0 | forced to 0 |
| S1 | forced to 0 | forced to the input's sign |
| S2 | forced to 0 | free |
| S3 | forced to the input's sign | free |

The sequencer (rtl/sinpa_sequencer.sv) steps through the eight settings on the rising edges of clkq and
changes cal_level half a period before the sample that it applies to. The input must therefore have
settled to its new level 75 ns after that clkq edge, when clk rises. Each weight is a difference between
settings at one level, so the input must stay constant while cal_level holds. The bench gives exactly
+0.1 V and -0.1 V, and no other levels were simulated.

The calibration module (rtl/sinpa_calibration.sv) sums the back-end codes of each setting, signed by
setting and level, and stores the weights as the last sum completes:

| weight | value |
|---|---|
| W2 | step of the back-end code from S0 to S1, summed over 4 conversions and both levels |
| W1 | step from S2 to S3, with stage 2's code weighted by W2, summed likewise |

Both sums cover eight conversion pairs, so the weights carry three fractional bits in back-end LSB (W2
near 128, W1 near 256), and each is clipped to 0 to 4095. No residue exceeds 0.4 V during calibration on
the schematic. On the extracted core the largest is 0.426 to 0.450 V over the corners (section Converter),
because of its offset. cal_done rises on the 52nd rising edge of clkq after reset release. From the next
sample on, the input source must follow the signal to be converted.

![Calibration residues](calibration.png)

The amplifier output at the end of each half period at tt, from half a microsecond before reset release to
after cal_done (run loads, extracted). During reset the logic already holds both stages at code 0 and asks
for +0.1 V.

## Output word

The correction (rtl/sinpa_correction.sv) gives

    dout = 2048 + round((8 (dbe - 128) + d2 W2 + d1 W1) / 2), clipped to 0 to 4095,

with halves rounded up and d1 delayed by one cycle to meet d2 and dbe. A code d is +1 when hi is set, 0
when only lo is set, and -1 otherwise. Every figure in LSB is in 10-bit LSB (dout / 4), and the ideal
slope is 3413.3 dout codes per volt. The word for the sample that stage 1 takes as clk rises is updated on
the rising edge of clkq 125 ns later and holds for one period. The converter bench reads it 175 ns after
the clk edge.

![Calibrated ramp](ramp.png)

The 16 conversions of the -0.5 to +0.5 V ramp after calibration at tt, and their distance from the
best-fit line (run loads, extracted). Most of the error is the back end's own quantization, which the two
fractional bits of dout keep visible.

## References and their loads

The front end takes refp, refn, vcm and vcmi as DC references. In every bench each one comes from an ideal
source through 10 ohm, with 100 pF of decoupling to vss at the pin. refp and refn feed the sub-ADC ladders
and the MDACs' DAC switches. vcm feeds the DAC switches at code 0 and the refresh of the common-mode
feedback, and in the converter bench also the bottom plates of the bench back end, whose share is in the
vcm figure. vcmi feeds the summing-node switches of both MDACs.

The figures below are the mean current from each source through its 10 ohm feed, and the charge that it
delivers in one clock period, over the 15 periods between the first and the last sample of the calibrated
ramp. A positive figure is current into the pin, and a negative one current that the pin returns to the
source. The loads depend on the codes, so a signal that dwells in other code ranges draws other currents,
and peak currents were not measured.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| refp mean current (uA) / charge per cycle (pC) | 38.5 / 3.85 | 35.0 / 3.50 | 33.3 / 3.33 | 45.4 / 4.54 | 43.2 / 4.32 |
| refn mean current (uA) / charge per cycle (pC) | -38.3 / -3.83 | -34.9 / -3.49 | -33.1 / -3.31 | -45.1 / -4.51 | -42.8 / -4.28 |
| vcm mean current (uA) / charge per cycle (pC) | 0.137 / 0.0137 | -0.0091 / -0.00091 | 0.091 / 0.0091 | 0.198 / 0.0198 | 0.316 / 0.0316 |
| vcmi mean current (uA) / charge per cycle (pC) | -0.0010 / -0.00010 | -0.0008 / -0.00008 | -0.0012 / -0.00012 | -0.0016 / -0.00016 | -0.0018 / -0.00018 |

The refp and refn figures are nearly equal and opposite, so nearly all of the charge that refp delivers
returns through refn, and vcm and vcmi carry almost no net current over a period. The figures are from run
CI (extracted). The power from vdd in the next section excludes them.

## Performance

### Converter

The whole front end in transistors, from a 0.5 us supply ramp, with the logic in d_cosim and the bench
back end (adc bench, run CI2, extracted).

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| calibration, clkq cycles from reset release to cal_done | 52 | 52 | 52 | 52 | 52 | at most 64 (tt) |
| ramp error from the best-fit line (LSB) | 0.797 | 0.591 | 0.459 | 0.632 | 0.503 | at most 2 |
| ramp slope (dout codes per volt, ideal 3413.3) | 3376.3 | 3397.8 | 3403.6 | 3400.7 | 3405.5 | within 2% |
| W1 / W2 after calibration (back-end LSB) | 253 / 126 | 254.5 / 127 | 255 / 127 | 254.5 / 127 | 255 / 127 | within 5% of 256 / 128 |
| largest residue during calibration (V) | 0.436 | 0.427 | 0.428 | 0.446 | 0.446 | |
| output common mode at reset release (V) | 0.886 | 0.891 | 0.892 | 0.878 | 0.878 | |
| power from vdd over the ramp (mW) | 2.23 | 1.71 | 1.88 | 2.63 | 3.27 | at most 6 (tt) |


### Amplifier

Loaded by its MDAC in each held phase (amp_loop), and stage 1 settling from a full-scale step at 10 MS/s
(settle), run blocks, extracted except where a row says otherwise (the noise row is from run CI). The gain is the lowest small-signal gain at
-0.6, 0 and +0.6 V differential output.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| DC gain, lowest over +-0.6 V, stage 1 / stage 2 (dB) | 77.2 / 77.4 | 70.0 / 70.4 | 70.3 / 70.5 | 78.3 / 78.5 | 70.2 / 70.3 | at least 60 |
| phase margin, stage 1 / stage 2 (deg) | 75.9 / 79.6 | 73.5 / 78.9 | 73.3 / 78.0 | 75.5 / 79.4 | 71.9 / 76.8 | at least 55 |
| output CM phase margin, stage 1 / stage 2 (deg) | 102.3 / 102.3 | 94.8 / 95.1 | 96.6 / 96.0 | 105.1 / 105.2 | 101.8 / 100.5 | at least 45 |
| first-stage CM phase margin, stage 1 / stage 2 (deg), schematic copy | 83.2 / 81.9 | 81.6 / 81.4 | 78.8 / 77.4 | 83.3 / 81.9 | 76.8 / 74.0 | at least 45 |
| loop crossover, stage 1 / stage 2 (MHz) | 86.0 / 74.3 | 64.5 / 57.8 | 67.6 / 60.2 | 108.3 / 91.0 | 113.7 / 95.9 | |
| feedback factor at 1 MHz, stage 1 / stage 2 | 0.352 / 0.310 | 0.361 / 0.323 | 0.365 / 0.328 | 0.336 / 0.290 | 0.338 / 0.293 | |
| stage 1 settling error (mV) | 0.0019 | 0.0002 | 0.0000 | 0.0015 | 0.0631 | at most 1 |
| memory, stage 1 / stage 2, residues +-0.45 V (mV) | 0.004 / 0.038 | 0.020 / 0.018 | 0.013 / 0.039 | 0.025 / 0.049 | 0.012 / 0.084 | at most 0.5 |
| memory, stage 1 / stage 2, residues +-0.6 V (mV) | 0.004 / 0.034 | 0.032 / 0.008 | 0.023 / 0.047 | 0.032 / 0.039 | 0.027 / 0.091 | at most 0.5 |
| output common mode at the sub-ADC 2 decision, memory bench (V) | 0.902 | 0.906 | 0.910 | 0.891 | 0.902 | 0.885 to 0.915 |
| input-referred noise (LSB rms), schematic copy | 0.252 | 0.194 | 0.242 | 0.262 | 0.314 | at most 0.4 (stretch) |

The noise is an estimate from .noise in both held phases plus the sampled kT/C, because ngspice has no
periodic noise analysis.

![Loop gain](loop_gain.png)

The differential loop gain in both held phases at tt, from Tian probes at the amplifier output with the
output held at 0 V (run plots, extracted). The dots mark the phase at crossover.

![Stage 1 settling](settling.png)

The stage 1 residue of the full-scale step at tt, against the settled value that a channel with a 300 ns
amplifying phase reaches, and its distance from that value on a log scale (run plots, extracted). The
dotted line is the end of amplification, 0.2 ns before ph1e falls, where the settling row reads the error.

### Sub-ADC and comparator

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| upper / lower threshold (mV) | 148.5 / -148.5 | 151.5 / -148.5 | 151.5 / -151.5 | 148.5 / -148.5 | 148.5 / -151.5 | within 30 of +-150 |
| sub-ADC 2 upper / lower threshold, worse of 0.885 and 0.915 V input CM (mV), run blocks | 157.5 / -142.5 | 157.5 / -142.5 | 154.5 / -157.5 | 154.5 / -154.5 | 145.5 / -154.5 | within 30 of +-150 |
| upper threshold, 30 mismatch samples (mV) | 133.5 to 169.5 | 136.5 to 169.5 | | | | within 30 of 150 |
| lower threshold, 30 mismatch samples (mV) | -172.5 to -133.5 | -172.5 to -133.5 | | | | within 30 of -150 |
| wrong or double DAC selects, ramp and forced codes / 1 mV decisions | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| lat to decision at 1 mV beyond the comparator's own threshold (ns) | 1.49 | 2.16 | 1.99 | 1.17 | 1.29 | at most 2.5 |
| amp rising to the valid DAC select at 1 mV (ns) | 0.62 | 1.68 | 1.48 | 0.18 | 0.27 | at most 3 |
| ladder current from refp (uA) / sub-ADC power (uW) | 19.0 / 29.0 | 17.2 / 22.7 | 16.3 / 24.1 | 22.4 / 35.4 | 21.3 / 43.8 | |
| comparator delay at 1 mV overdrive (ns), schematic | 0.58 | 1.10 | 0.81 | 0.45 | 0.51 | at most 1.5 |
| wrong comparator decisions, 1 to 750 mV of both signs, schematic | 0 | 0 | 0 | 0 | 0 | 0 |

All from run CI unless a row says otherwise, on the extracted sub-ADC except the two comparator rows.
Sub-ADC 2 takes the amplifier output, whose common mode the amplifier holds within 15 mV of vcm, while
its ladder stays at vcm, so its thresholds are found at both ends of that band. The thresholds are found on a
slow input ramp whose fine steps are 3 mV, so they read in steps of 3 mV. Mismatch runs at tt and ss_cold
only, with fixed seeds. A DAC select turns on only once both comparators of its stage have decided, so
the selects of a stage are never on together and a stale code never reaches the capacitors, and a forced
code ignores the comparators.

### Logic

The logic, synthesised and routed on the PDK's sky130_fd_sc_hd cells by the OpenROAD flow (logic_flow
bench, run CI). The flow repairs and times the slow (ss, -40 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries with a 5% derate. The inputs are timed from the clk edges at which the front end changes them:
hi1 and lo1 within 10 ns of clk rising, hi2 and lo2 within 10 ns of clk falling, and dbe within 15 ns of
clk rising; force1, f1p and f1m must settle 1 ns before clk rises and hold 10 ns, and force2, f2p and f2m
likewise around clk falling. Those delay bounds are the constraints' own, not measured from the
front end.

| figure | result | limit |
|---|---|---|
| routing, DRC, antenna, slew, capacitance and fanout violations | 0 | 0 |
| worst setup slack, slow library, 5% derate (ns) | 0.502 | at least 0 |
| worst hold slack, fast library, 5% derate (ns) | 0.149 | at least 0 |
| cells before filling, die | 1287, 158 x 158 um (a flow run at commit 828d5ce, whose slacks were the same) | |
| mismatching words of the logic bench against the model's vectors, Icarus | 0 | 0 |

## Behavioural model

The behavioural model (model/) describes each stage by its capacitor ratio, the amplifier's gain against
output swing, its offset and its noise, and each sub-ADC by its two thresholds, all from block simulations
of the extracted core, bias generator and sub-ADCs at the run's corner and mismatch sample. It
runs the logic's calibration and correction bit for bit with an ideal 8-bit back end, and takes the SNDR
from a coherent record of 4096 conversions at 0.9985 MHz and -0.5 dBFS. Its stage 1 gain is compared at
every corner with the slope of the settled stage 1 residue of the extracted core. The model holds nothing
that depends on the input frequency and no incomplete settling, and its offsets are the amplifier's DC
offsets, without the charge injection of the switches.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| share of 40 samples with calibrated SNDR at 1 MHz of at least 56 dB | | 1.00 | 1.00 | | | at least 0.95 |
| calibrated SNDR at 1 MHz, 40 samples (dB) | 57.11, nominal sample | 57.89 to 58.79 | 57.08 to 57.96 | | | |
| uncalibrated SNDR at 1 MHz, 40 samples (dB) | 57.74, nominal sample | 57.12 to 58.65 | 56.96 to 57.77 | | | at least 50 (stretch) |
| stage 1 gain, model | 1.9990 | 1.9985 | 1.9986 | 1.9989 | 1.9974 | |
| stage 1 gain, slope of the settled residue of the extracted blocks | 1.9980 | 1.9968 | 1.9976 | 1.9977 | 1.9959 | |
| model stage 1 gain against the extracted transistors (%) | 0.048 | 0.088 | 0.048 | 0.062 | 0.077 | at most 0.3 |

The SNDR rows are taken at 1.62 V, slow, at both temperature ends; the tt cells are the nominal sample.
Every figure of this table is from run CI. The histogram below was drawn from that run's model samples.

![Model SNDR histogram](model_histogram.png)

The calibrated and uncalibrated SNDR of the 40 mismatch samples at ss_cold and ss_hot (run CI). The line
is the 56 dB that the calibrated SNDR must reach.

![Calibrated spectrum](model_spectrum.png)

The calibrated output spectrum of the nominal sample at tt (run model-sweep). From 0.1 to 4.9 MHz its
calibrated SNDR stays between 56.85 and 57.11 dB (model_sweep.csv), flat because the model holds nothing
that depends on frequency. On the nominal samples calibration gives up 0.6 to 1 dB against the nominal
weights, because four conversions of a noiseless back end at two fixed levels leave W1 about one back-end
LSB from the stage's own weight. The model's weights at tt, 257.25 and 128.5 back-end LSB, differ by
about 1% from the 255 and 127 of the converter bench, and that difference has not been traced.

## Layout

![Drawn core](layout.png)

The drawn core (amplifier and both MDACs) measures 239.0 x 255.9 um (run blocks), with 0 DRC errors in
KLayout's PDK deck and in Magic and an LVS match in netgen (`signoff run signoff/sinpa_core.toml` in run
CI, on the core before its longer PMOS cascodes). The
picture shows the routing and device layers. The project README, section Drawn core, describes the
floorplan and the extracted wiring. The bias generator (45.9 x 47.4 um), the clock generator (132.6 x
77.9 um) and the sub-ADC (114.2 x 211.6 um) are drawn by the same code and pass the same checks in run CI.

## Runs

| run | command | commit | figures |
|---|---|---|---|
| CI | `signoff run signoff/sinpa.toml` and `signoff run signoff/sinpa_core.toml` in the run of continuous integration in a fresh clone | 8b68279 | every table of blocks, of the converter and of the model, except the figures that name run blocks, and the model histogram (drawn by `python3 -m model.results histogram --corners ss_cold ss_hot --runs build/signoff/sinpa build/signoff/sinpa` in that clone) |
| CI2 | `signoff run signoff/sinpa.toml` in the run of continuous integration in a fresh clone | 2d14c2d | converter table (its model_gain row gave no figure at ff_cold, mended in the next commit) |
| blocks | `signoff sim signoff/sinpa.toml BENCH --corner C --samples 0` for amp_loop, settle, memory and subadc at each corner C, and `make layout` | a864c25 | amplifier table, sub-ADC 2 thresholds, core size |
| loads | `signoff sim signoff/sinpa.toml adc --corner C --samples 0`, for each corner C, each with its own --out folder | 67a6bc9 | calibration and ramp plots (tt) |
| plots | `make plots-amp_loop plots-settle` at CORNER=tt (`signoff sim signoff/sinpa.toml BENCH --corner tt --samples 0 --out build/plots/BENCH`), then tools/plots.py on those runs and on the tt run of loads, and layout/picture.py | 35e1271 | loop gain and settling plots, layout picture |
| model-sweep | `make model-sweep`: the model bench at tt, nominal sample, then model/results.py at 11 input frequencies | 80e3126 | model SNDR at tt against frequency, spectrum (with the thresholds of bare schematic comparators, before the model took them from the extracted sub-ADCs) |

`make -j3 plots` runs the three benches at once. The adc bench takes about 33 CPU minutes on the four
extractions, and amp_loop and settle a few minutes each. tools/plots.py redraws the plots from runs
that exist, and says how in its docstring.


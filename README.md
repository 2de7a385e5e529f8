# Sinpa

Sinpa is the calibrated front end of a 10-bit, 10 MS/s pipeline ADC for one readout channel of a CMOS image
sensor, in SKY130 at 1.8 V with a 1.2 Vpp differential full scale. Two 1.5-bit stages share one fully
differential two-stage amplifier, which has an NMOS input pair for each stage and is never reset. The idle
pair is held at the summing-node bias vcmi, and two overlapping switches steer the tail current between the
pairs, so one stage's charge stays out of the next. A start-up calibration measures both stage weights, and
a correction adder gives a 12-bit word with two fractional bits. The chip's 8-bit back end digitises the
second residue and is a bench model here.

The circuits are hand-written SPICE on the sky130A PDK, sized from gm/ID tables that `tools/gmid.py` makes
from the PDK's models. The core (amplifier and both MDACs), the bias generator, the clock generator and the
sub-ADC are drawn by a gdstk script, and every bench simulates their extractions. The calibration and
correction logic is synthesisable SystemVerilog and runs inside ngspice through d_cosim and Icarus Verilog.
A behavioural model in Python (model/) takes its parameters from block simulations of the extracted
blocks at each corner and mismatch sample, and gives the calibrated SNDR.

## Block diagram

```
 vin --+-----------------> MDAC1 ==sum1==+
       |                     ^ d1        |
       +--> sub-ADC 1 -------+           v
                                   shared amplifier ==res==+==> back end (bench model, 8 b) --> dbe
       +--> sub-ADC 2 -------+           ^                 |
       |                     v d2        |                 |
 res --+-----------------> MDAC2 ==sum2==+                 |
  ^--------------------------------------------------------+
 bias generator --> amplifier       clock generator: clk --> ph1, ph2, early phases, tail selects, latch clocks
 logic (clkq): hi/lo of both stages, dbe --> align, calibrate, correct --> dout[11:0]
               forces --> sub-ADC encoders, cal_level --> bench input source
```

| cell | file | function |
|---|---|---|
| sinpa_amp | ip/sinpa_amp.spice | shared two-stage amplifier, cascode compensation, SC CMFB |
| sinpa_mdac1 | ip/sinpa_mdac1.spice | stage 1 MDAC, Cs = Cf = 4 units of 50 fF a side, bottom-plate switches |
| sinpa_mdac2 | ip/sinpa_mdac2.spice | stage 2 MDAC, Cs = Cf = 2 units a side |
| sinpa_core | ip/sinpa_core.spice, layout/sinpa_core.py | amplifier and both MDACs, drawn |
| sinpa_comparator | ip/sinpa_comparator.spice | StrongARM with a reference pair and an SR latch |
| sinpa_subadc | ip/sinpa_subadc.spice | two comparators, poly ladder, encoder with force inputs |
| sinpa_bias | ip/sinpa_bias.spice | cascode-mirror beta multiplier with start-up, 20 uA |
| sinpa_clkgen | ip/sinpa_clkgen.spice | non-overlapping and early phases, tail selects, latch clocks |
| sinpa_frontend | ip/sinpa_frontend.spice | top level |
| sinpa_logic | rtl/*.sv | alignment, calibration and correction |

## Results

The amplifier, settling, memory, output common mode and sub-ADC threshold rows below are from `signoff sim
signoff/sinpa.toml BENCH --corner C --samples 0` at commit a864c25, whose amplifier has the replica CMFB
reference, the L 1 um PMOS cascodes and the neutralization capacitors. Every other figure is from `signoff
run signoff/sinpa.toml` and `signoff run signoff/sinpa_core.toml` in the
run of .ci/run in a fresh clone of commit 8b68279 with an empty HOME. Both are at the five corners of the sign-off
configuration (tt; ss at 1.62 V, -20 C and 85 C, high resistors and capacitors; ff at 1.98 V, -20 C and
85 C, low ones). Every bench simulates the four drawn blocks (core, bias generator, clock generator and
both sub-ADCs) from their capacitance-only extractions. The comparator row alone is judged on the
comparator's schematic. noise, and the first-stage CM figures and stack margins of amp_loop, come from
schematic copies of the core inside those decks, because those decks need the core's inner devices or a
break inside it.

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| amplifier DC gain, lowest over +-0.6 V, stage 1 / stage 2 (dB) | at least 60 | 77.2 / 77.4 | 70.0 / 70.4 | 70.3 / 70.5 | 78.3 / 78.5 | 70.2 / 70.3 |
| differential phase margin, stage 1 / stage 2 (deg) | at least 55 | 75.9 / 79.6 | 73.5 / 78.9 | 73.3 / 78.0 | 75.5 / 79.4 | 71.9 / 76.8 |
| output CM phase margin, stage 1 / stage 2 (deg) | at least 45 | 102.3 / 102.3 | 94.8 / 95.1 | 96.6 / 96.0 | 105.1 / 105.2 | 101.8 / 100.5 |
| first-stage CM phase margin, stage 1 / stage 2 (deg), schematic copy | at least 45 | 83.2 / 81.9 | 81.6 / 81.4 | 78.8 / 77.4 | 83.3 / 81.9 | 76.8 / 74.0 |
| stage 1 settling error (mV) | at most 1 | 0.0019 | 0.0002 | 0.0000 | 0.0015 | 0.0631 |
| stage 1 memory / stage 2 memory, residues +-0.45 V (mV) | at most 0.5 | 0.004 / 0.038 | 0.020 / 0.018 | 0.013 / 0.039 | 0.025 / 0.049 | 0.012 / 0.084 |
| stage 1 memory / stage 2 memory, residues +-0.6 V (mV) | at most 0.5 | 0.004 / 0.034 | 0.032 / 0.008 | 0.023 / 0.047 | 0.032 / 0.039 | 0.027 / 0.091 |
| output CM at the sub-ADC 2 decision, memory bench (V) | 0.885 to 0.915 | 0.902 | 0.906 | 0.910 | 0.891 | 0.902 |
| upper / lower sub-ADC 1 threshold (mV) | within 30 of +-150 | 148.5 / -148.5 | 151.5 / -148.5 | 151.5 / -151.5 | 148.5 / -148.5 | 148.5 / -151.5 |
| upper / lower sub-ADC 2 threshold, worse of 0.885 and 0.915 V input CM (mV) | within 30 of +-150 | 157.5 / -142.5 | 157.5 / -142.5 | 154.5 / -157.5 | 154.5 / -154.5 | 145.5 / -154.5 |
| wrong or double DAC selects, ramp and forced codes / 1 mV decisions | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| lat to decision of the drawn comparator at 1 mV (ns) | at most 2.5 | 1.49 | 2.16 | 1.99 | 1.17 | 1.29 |
| amp to valid DAC select at 1 mV (ns) | at most 3 | 0.62 | 1.68 | 1.48 | 0.18 | 0.27 |
| comparator delay at 1 mV (ns) / wrong decisions, schematic | at most 1.5 / 0 | 0.58 / 0 | 1.10 / 0 | 0.81 / 0 | 0.45 / 0 | 0.51 / 0 |
| non-overlap gaps 12 / 21 (ns) | 1 to 3 | 1.62 / 1.66 | 2.49 / 2.56 | 2.33 / 2.38 | 1.19 / 1.21 | 1.20 / 1.22 |
| early-phase leads 1 / 2 (ns) | 0.5 to 1 | 0.721 / 0.723 | 0.797 / 0.792 | 0.968 / 0.968 | 0.535 / 0.537 | 0.649 / 0.653 |
| bias current after power-up (uA) / start time (us) | at least 5 / at most 10 | 20.33 / 0.00 | 15.18 / 0.00 | 19.14 / 0.00 | 22.19 / 0.00 | 30.15 / 0.00 |
| input-referred noise (LSB rms), estimate, schematic copy (stretch) | at most 0.4 | 0.252 | 0.194 | 0.242 | 0.262 | 0.314 |

The drawn core config is signoff/sinpa_core.toml, whose settle bench is the same deck on the same four
extractions. It was not rerun at commit a864c25. The 1 mV figures come from the subadc_timing bench, which
finds each comparator's own threshold by bisection and then decides 1 mV beyond it. The thresholds are
read on a ramp with 3 mV steps, so they read in steps of 3 mV.

amp_loop prints each stack device's smallest VDS - VDSAT over 0 and +-0.6 V of held output, with each
summing node at its amplifying-phase level, in the same runs (mV, stage 1 / stage 2):

| device | ss_cold | ss_hot | ff_hot |
|---|---|---|---|
| tail source | 35 / 34 | 27 / 26 | 29 / 28 |
| tail cascode | 87 / 77 | 44 / 34 | 23 / 13 |
| input pair | 39 / 49 | 129 / 139 | 206 / 217 |
| NMOS cascode | 193 / 193 | 63 / 64 | 428 / 429 |
| PMOS cascode | 575 / 575 | 349 / 348 | 111 / 111 |
| fixed PMOS load | 55 / 55 | 40 / 40 | 26 / 26 |
| CM-controlled PMOS load | 43 / 43 | 39 / 39 | 46 / 46 |
| output PMOS | 65 / 65 | -50 / -49 | 248 / 249 |
| output sink | 472 / 472 | 416 / 416 | 401 / 401 |

At ss_hot the output PMOS enters triode at +-0.6 V, and the gain there still holds 70.3 dB, because the
L 1 um PMOS cascodes give the first stage about 5 dB more gain. The output common mode in the held phases
of amp_loop reads 0.912 to 0.915 V.

The whole converter (adc bench), calibrated from power-up and converting a 16-step ramp, in the run of
.ci/run in a fresh clone of commit 2d14c2d with an empty HOME, whose circuits are those of a864c25:

| figure | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| calibration cycles, logic in d_cosim | at most 64 (tt) | 52 | 52 | 52 | 52 | 52 |
| ramp error after calibration (LSB) | at most 2 | 0.797 | 0.591 | 0.459 | 0.632 | 0.503 |
| ramp slope (codes per volt, ideal 3413.3) | within 2% | 3376.3 | 3397.8 | 3403.6 | 3400.7 | 3405.5 |
| W1 / W2 after calibration (back-end LSB) | within 5% of 256 / 128 | 253 / 126 | 254.5 / 127 | 255 / 127 | 254.5 / 127 | 255 / 127 |
| largest residue during calibration (V) | | 0.436 | 0.427 | 0.428 | 0.446 | 0.446 |
| output common mode (V) | | 0.886 | 0.891 | 0.892 | 0.878 | 0.878 |
| power at 10 MS/s (mW) | at most 6 (tt) | 2.23 | 1.71 | 1.88 | 2.63 | 3.27 |

The adc bench reads the output common mode at reset release at 0.878 V at both fast corners, 7 mV
under the band in which the memory bench's row holds it at the sub-ADC 2 decision and in which the subadc
bench finds stage 2's thresholds. At 0.878 V, `signoff sim signoff/sinpa.toml subadc --corner C --samples 0
--at stage2_cm=0.893` (a band of 0.878 to 0.908 V) read sub-ADC 2's thresholds at 157.5 / -157.5 mV
(ff_cold) and 154.5 / -157.5 mV (ff_hot), nominal only.

On the extracted core both weights are 0.4% to 1.6% below nominal, from the summing nodes' wiring, and
calibration takes that out of the ramp.

## Drawn core

layout/sinpa_core.py draws sinpa_core with gdstk. Magic's device generators of the PDK make one cell for
each device size at build time, and the script places, matches and routes them with straight wires. `make
layout` writes build/gds/sinpa_core.gds, and `make layout-picture` draws doc/layout.png.

![Drawn core](doc/layout.png)

From left to right the core holds MDAC1's switches, MDAC1's capacitor array, the amplifier, MDAC2's array
and MDAC2's switches. The four input devices are each split into four parts in a 4 x 4 common-centroid
grid. MDAC1's 16 units interleave Cs and Cf of both sides around a common centre inside a 6 x 6 ring of
dummy units, and MDAC2's 8 units sit inside a 4 x 6 ring. Each routing channel keeps vss between the two
summing nodes and an empty slot between the two outputs, and no output route runs beside a summing node.

| figure | value | run |
|---|---|---|
| size | 239.0 x 255.9 um (61,160 um2) | make layout at commit a864c25 |
| DRC, KLayout's PDK deck and Magic | 0 errors | signoff run signoff/sinpa_core.toml |
| LVS in netgen | match | signoff run signoff/sinpa_core.toml |
| wiring capacitance, sum1p / sum1n / sum2p / sum2n | 65.6 / 76.6 / 61.4 / 59.8 fF | signoff extract |
| wiring capacitance, outp / outn / fbp / fbn | 103.2 / 101.5 / 50.3 / 51.8 fF | signoff extract |
| coupling from any output net to any summing node | under 0.01 fF | signoff extract |
| coupling sum1p to sum1n, outp to outn | 3.2 fF, 4.2 fF | signoff extract |

The summing nodes carry more wiring than a short, shielded route would, and unequally between the sides,
which lowers the feedback factors and gives the extracted core an offset of about 12 mV at the stage 1
output at tt (memory bench). The offset is left to the stages' redundancy, and the settling and memory
rows hold with it.

The settle row of signoff/sinpa_core.toml (core_stage1_settling) takes the bias, the phases and the DAC
selects from sinpa_bias, sinpa_clkgen and sinpa_subadc, which are drawn as the next section describes, and
simulates all four extractions. In the run that the Results name it gave 0 to 0.0585 mV over the corners
(at most 1 mV).

### Bias, clock generator and sub-ADC

layout/sinpa_blocks.py draws sinpa_bias, sinpa_clkgen and sinpa_subadc with the same drawing code as the
core (layout/draw.py), and `make layout` writes build/gds/sinpa_bias.gds, sinpa_clkgen.gds and
sinpa_subadc.gds beside the core. The sub-ADC is one cell that holds both comparators, and the sign-off
extracts it flat. Each poly resistor is one snake of 2 to 8 fingers in its own guard ring, and its fingers
are set so that Magic reads the schematic's length.

In the bias generator xmn1 sits between the four xmn2 units on one centre, and xmp1 and xmp2 sit between
the two units of the output mirror. Each comparator splits its input and reference devices into halves on
a 2 x 4 common-centroid grid, with the latch mirrored about the tail, and a short extra length on one
latch node balances the coupling that the tracks leave. The clock generator draws each phase as two equal
halves, the early tap on one side and the late tap on the other, in signal order from the delay passives
up to the phase drivers, so that both taps and both phases carry the same wiring.

| block | size | DRC, KLayout's PDK deck and Magic | LVS in netgen |
|---|---|---|---|
| sinpa_bias | 45.9 x 47.4 um (2,177 um2) | 0 errors | match, 24 devices and 3 ports |
| sinpa_clkgen | 132.6 x 77.9 um (10,330 um2) | 0 errors | match, 156 devices and 15 ports |
| sinpa_subadc | 114.2 x 211.6 um (24,180 um2) | 0 errors | match, 184 devices and 16 ports |

The figures come from the run of .ci/run that the Results name. The blocks' schematics hold no wire
estimates, and the routes between the blocks are estimated in sinpa_routes (see Top-level routes).

The clock generator's taps delay the falling edges only. Each tap's driver charges its node through a
10 kohm res_high_po_0p69 and discharges it directly, so the early phase's lead is the RC difference of two
matched taps (about 100 and 152 fF of cap_mim_m3_1, large against the 15 to 19 fF of wiring on each tap
node), while the gap is made of gate delays and the loaded phase lines. The early-phase lead spreads about 1.8 to 1
over the corners and 1.9 to 1 with the crossings, against a window of 2 to 1, so it keeps only 3% to 7% from
each end of its window. Four mismatch samples at each of the two passive crossings, run in plain ngspice
on copies of the bench decks before the last re-centring (late taps 2.5 fF larger, comparators instead of
sub-ADCs as load), gave leads of 0.483 to 0.585 ns at ss_low_passives and 0.913 to 1.070 ns at
ff_high_passives, so mismatch can take the early-phase lead out of its window there. The clock rows have no mismatch
samples, so the sign-off does not judge this, and doc/design_notes.rst (section Clock generator) records
it.

The sub-ADC's encoder gates each DAC select by amp, the decision-valid signal of both comparators and the
code. The code and the valid both come from each comparator's precharged rails (above and below), which
stay low until this cycle's decision, and a forced code ignores the comparators. The force inputs are held
by latches that close as amp rises, and a local buffer drives both comparator clocks. The comparator's
input and reference pairs are LVT devices (W 2 um, L 1 um), which discharge the drawn pair drains and latch
nodes fast enough for the 2.5 ns decision budget at ss_cold.

### Top-level routes and merged extractions

Until the top level is drawn, sinpa_routes holds the wiring between the blocks as capacitors, on a top plan
that sets sub-ADC 1 left of the core, sub-ADC 2 and the back end right of it, and the clock and bias
generators below it. Besides the phases, selects, latch clocks and DAC selects, it carries the input to
sub-ADC 1, the residue to sub-ADC 2 and to the back end, the references, vcm and the ibias line, each
with its coupling to the clock line beside it (for example 40 um of vinp and vinn beside lat1, 100 um of
the residue beside ph2). Each differential pair swaps tracks halfway along its clock, so both sides take
the same coupling. The plan and every value are in ip/sinpa_routes.spice. The converter bench drives the
back end's switches from the front end's own ph2, ph2b, ph2e and ph2eb nets, and the next-stage load of
amp_loop, noise and the model holds the stage 2 comparators' LVT input devices.

Magic extracts every finger as its own transistor. `make layout` therefore extracts the four drawn blocks
and tools/reduce_extraction.py merges parallel fingers (same model, nets, W and L) back into one device with
m and mult, keeping every capacitor, resistor and net. The merged netlists in build/reduced serve as the
extractions of the core (414 transistors merged into 128) and the bias generator (51 into 18) in both
configurations, and the sign-off checks that each matches the schematic and holds Magic's capacitance. The
clock generator and sub-ADC are simulated from Magic's extraction as it is. With only the merge changed,
runs at tt gave the same amp_loop figures to six digits, the same adc cycles, weights, slope and ramp error,
settle within 1.4 uV and memory within 0.31 uV, and the adc bench took 1342 CPU seconds instead of 2555.

## Mismatch

Mismatch is simulated with fixed seeds. The sub-ADC threshold rows run 30 samples at tt and ss_cold on the
extracted sub-ADC in every sign-off run. In the run of .ci/run that the Results name they gave:

| figure | 30 samples at tt | 30 samples at ss_cold | limit |
|---|---|---|---|
| upper threshold (mV) | 133.5 to 169.5 (mean 151.1, sigma 9.8) | 136.5 to 169.5 (mean 152.5, sigma 9.2) | 120 to 180 |
| lower threshold (mV) | -172.5 to -133.5 (mean -152.4, sigma 8.9) | -172.5 to -133.5 (mean -150.9, sigma 9.1) | -180 to -120 |
| sub-ADC 2 upper threshold, worse of 0.885 and 0.915 V (mV), commit a864c25 | 127.5 to 175.5 | 130.5 to 175.5 | 120 to 180 |
| sub-ADC 2 lower threshold, worse of 0.885 and 0.915 V (mV), commit a864c25 | -178.5 to -127.5 | -178.5 to -127.5 | -180 to -120 |

The sub-ADC 2 rows come from `signoff sim signoff/sinpa.toml subadc --corner C --samples 30` at commit
a864c25. Their worst samples keep only 1.5 mV of the window, because an input common mode 15 mV from the
ladder's vcm moves both thresholds by about 7 mV on top of the comparators' own offsets.

The LVT input and reference pairs, which the drawn comparator needs for its decision time, widened the
threshold spread from a sigma of about 6.6 mV (standard-threshold pairs, schematic, in an earlier `make
mismatch` run) to about 9.5 mV, so the worst samples keep 7.5 mV of the 30 mV window.

`make mismatch` prints the spread of the blocks that the behavioural model takes from its own runs, at tt
with 30 samples. These figures are from an earlier run, before the comparator's pairs became LVT and
before the sub-ADC was simulated from its extraction:

| figure | 30 samples at tt | run |
|---|---|---|
| upper / lower sub-ADC threshold, schematic | 130.5 to 160.5 mV (sigma 6.8 mV) / -160.5 to -133.5 mV (sigma 6.4 mV) | make mismatch |
| MDAC1 gain, 1 + Cs/Cf | 1.9990 to 2.0011 (sigma 0.044%) | make mismatch |
| MDAC2 gain, 1 + Cs/Cf | 1.9980 to 2.0012 (sigma 0.069%) | make mismatch |
| input pair 1 / pair 2 offset, 14 of the 30 samples | sigma 1.8 mV / 3.3 mV, from -3.0 to 2.9 mV / -5.9 to 5.3 mV | make mismatch, stopped after 14 samples |

Input pairs, loads, mirror units, comparator pairs and capacitor units are separate instances or single
multi-finger devices, never copies made with m, which would share one draw.

## Crossings

`make crossings` runs each block's shortest bench once at the crossings of the specification's ranges,
with tests/cases/crossings.toml, which adds four corners to the sign-off configuration: ss at -20 C and
1.98 V (ss_cold_high_supply), ff at 85 C and 1.62 V (ff_hot_low_supply), ss at 27 C and 1.8 V with low
resistors and capacitors (ss_low_passives), and ff at 27 C and 1.8 V with high ones (ff_high_passives).
Every bench runs on the four extractions, except the comparator bench (the comparator's schematic) and
amp_loop's first-stage CM figures (a schematic copy of the core). Every row held at every crossing in
`make crossings` at commit a864c25:

| bench, figure | ss_cold_high_supply | ff_hot_low_supply | ss_low_passives | ff_high_passives | limit |
|---|---|---|---|---|---|
| amp_loop, lowest gain stage 1 / stage 2 (dB) | 81.5 / 81.7 | 62.97 / 63.02 | 77.0 / 77.2 | 70.9 / 71.1 | at least 60 |
| amp_loop, phase margin stage 1 / stage 2 (deg) | 78.4 / 81.2 | 72.0 / 76.9 | 72.0 / 77.6 | 77.4 / 80.1 | at least 55 |
| amp_loop, CM phase margin stage 1 / stage 2 (deg) | 104.0 / 104.1 | 102.2 / 102.0 | 97.3 / 94.2 | 102.6 / 103.1 | at least 45 |
| amp_loop, first-stage CM margin stage 1 / stage 2 (deg), schematic copy | 86.7 / 85.4 | 79.0 / 77.9 | 75.7 / 71.9 | 85.4 / 84.4 | at least 45 |
| settle, stage 1 settling error (mV) | 0.0043 | 0.0013 | 0.0694 | 0.0029 | at most 1 |
| memory, stage 1 / stage 2, +-0.45 V (mV) | 0.017 / 0.037 | 0.038 / 0.049 | 0.133 / 0.117 | 0.006 / 0.024 | at most 0.5 |
| memory, stage 1 / stage 2, +-0.6 V (mV) | 0.024 / 0.030 | 0.062 / 0.061 | 0.201 / 0.144 | 0.006 / 0.018 | at most 0.5 |
| memory, output CM at the sub-ADC 2 decision (V) | 0.901 | 0.903 | 0.914 | 0.897 | 0.885 to 0.915 |
| comparator, 1 mV decision delay (ns), wrong decisions, schematic | 0.60, 0 | 0.59, 0 | 0.69, 0 | 0.51, 0 | at most 1.5, 0 |
| subadc, sub-ADC 1 upper / lower threshold (mV) | 145.5 / -148.5 | 148.5 / -154.5 | 148.5 / -148.5 | 148.5 / -151.5 | within 30 of +-150 |
| subadc, sub-ADC 2 upper / lower threshold (mV) | 142.5 / -142.5 | 145.5 / -157.5 | 157.5 / -154.5 | 154.5 / -157.5 | within 30 of +-150 |
| subadc, wrong or double selects, ramp / 1 mV decisions | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | 0 |
| subadc_timing, decision delay / select delay at 1 mV (ns) | 1.66 / 0.78 | 1.38 / 0.53 | 1.81 / 1.08 | 1.26 / 0.29 | at most 2.5 / 3 |
| clkgen, gaps 12 / 21 (ns) | 1.60 / 1.64 | 1.64 / 1.68 | 1.88 / 1.92 | 1.42 / 1.45 | 1 to 3 |
| clkgen, leads 1 / 2 (ns) | 0.620 / 0.619 | 0.875 / 0.879 | 0.533 / 0.528 | 0.952 / 0.958 | 0.5 to 1 |
| bias_startup, current (uA), start (us) | 18.4, 0 | 23.3, 0 | 26.4, 0 | 16.6, 0 | at least 5, at most 10 |

The early-phase leads at ss_low_passives (0.528 ns) and ff_high_passives (0.958 ns) are the closest to
their window, because each early phase comes from an RC difference, which low capacitors with slow
switches shorten and high ones with fast switches lengthen. The output common mode at ss_low_passives
(0.914 V) is 1 mV inside its band.

## Calibration against a known capacitor error

`make calcase` applies tests/cases/stage1_cs_large.patch to a copy, which draws stage 1's Cs 3% larger than
its Cf on both sides, and runs the adc bench at tt on the schematic. Calibration must move W1 to within one
back-end LSB of 256 x 1.03 = 263.68, and the ramp must stay within 2 LSB.

| figure | nominal capacitors (adc, tt, schematic) | Cs 3% large (make calcase) | expected |
|---|---|---|---|
| W1 (back-end LSB) | 256 | 263 | 263.68, within 1 |
| W2 (back-end LSB) | 128 | 128 | 128 |
| ramp slope (codes per volt) | 3417.9 | 3460.5 | 1.5% above 3413 |
| ramp error (LSB) | 0.54 | 0.80 | at most 2 |

W1 moved by 7 back-end LSB, 0.68 LSB short of the ratio's prediction, which is within the resolution of
a four-conversion average of a noiseless back end. Both columns were recorded at commit 6cd5bf2, the
nominal one from the adc bench at tt on the schematic and the other from `make calcase`.

## Behavioural model

model/ is the behavioural model of the front end, in Python with numpy. Each stage's settled residue is

    r = ((1 + Cs/Cf) vin - (Cs/Cf) d Vref) / (1 + 1/(A(r) beta)) + offset / beta,   beta = Cf / (Cs + Cf + Cp)

with Vref = 0.6 V and A(r) the amplifier's large-signal gain at the output swing r, solved by four fixed-point
steps (model/pipeline.py). Each stage adds its sampled kT/C and the output noise of its held phase, the
sub-ADC decides at its own two thresholds, the back end is an ideal 8-bit quantizer over +-0.6 V, and the
calibration and correction are model/logic.py, which gives the same words and weights as the RTL bit for
bit. The SNDR is taken from a coherent record of 4096 conversions with 409 cycles (0.9985 MHz) at -0.5
dBFS, calibrated (with the weights that the logic's start-up sequence measures on the model) and
uncalibrated (nominal weights 256 and 128).

Every parameter comes from block simulations at the run's corner and seed (model/blocks.py), through
$SIGNOFF_HEADER and $SIGNOFF_NETLIST, so the core and the bias generator are their extractions:

| parameter | simulation |
|---|---|
| A(v) and the summing-node offset of each stage | DC sweep of the held phase, output held at -0.6 to +0.6 V in 0.3 V steps by a servo on the summing nodes, with the next stage's load |
| Cs, Cf and Cp of each stage, per side | AC at 1 MHz in the same run: Cs from the references and Cf from the output into the held summing nodes, Cp the rest of the summing node's capacitance |
| output noise of each held phase | .noise in the same run, 10 kHz to 10 GHz, the servo open |
| sub-ADC thresholds, both stages | a bisection of six runs of three cycles (3 mV final bracket) on two extracted sub-ADCs, one a stage, latched at 10 MHz, sub-ADC 1 at 0.9 V input CM and sub-ADC 2 at the output CM of the same sample's held stage 1 |

The output common mode is held by a servo on the current-source gates in these runs, because the
switched-capacitor CMFB has no DC path in a held phase. The model has no element that depends on the
input frequency (no tracking bandwidth, sub-ADC timing skew or clock jitter) and no incomplete settling,
and its offset is the amplifier's DC offset, without the charge injection that gives the extracted core
about 12 mV at the stage 1 output in the memory bench.

`python3 -m model.bench model` prints sndr_cal_ok, sndr_cal_db and sndr_uncal_db with every parameter, for
the bench model; `python3 -m model.bench model_gain` prints gain_error_pct, the model's stage 1 gain
against the slope of the settled stage 1 residue of the transistors (bias, clock generator, both sub-ADCs
at forced code 0, extracted core and the back end's input, with three 300 ns amplifying phases at -0.14,
0 and +0.14 V), for the bench model_gain. tests/test_model.py and tests/test_model_blocks.py check the
model's own measurement code: an ideal converter gives 61.5 dB within 0.2 dB, a known stage gain error
gives its known uncalibrated loss and calibration recovers it, swapped comparator decisions and a stage
gain of one half are caught, and missing, garbled, unfinished or failing block runs stop the bench.

| figure | result | run |
|---|---|---|
| calibrated SNDR, 40 samples at ss_cold / ss_hot | 57.89 to 58.79 dB / 57.08 to 57.96 dB, all 80 at least 56 dB | run of .ci/run at 8b68279 |
| uncalibrated SNDR, 40 samples at ss_cold / ss_hot | 57.12 to 58.65 dB / 56.96 to 57.77 dB | run of .ci/run at 8b68279 |
| calibrated / uncalibrated SNDR, nominal sample at tt | 57.11 / 57.74 dB, weights 257.25 / 128.5 back-end LSB | run of .ci/run at 8b68279 |
| calibrated SNDR from 0.1 to 4.9 MHz, nominal sample at tt | 56.85 to 57.11 dB (doc/model_sweep.csv), with the thresholds of the bare schematic comparators | make model-sweep at 80e3126 |
| model stage 1 gain against the extracted transistors (at most 0.3%), tt / ss_cold / ss_hot / ff_cold / ff_hot | 0.048 / 0.088 / 0.048 / 0.062 / 0.077 % (tt: 1.9990 against 1.9980) | run of .ci/run at 8b68279 |
| CPU time of one model sample | 93 s at tt, nominal sample, with four other simulations on the machine | `signoff sim signoff/sinpa.toml model --corner tt --samples 0` at 69f0529 |
| CPU time of model_gain | 168 s at tt, with four other simulations on the machine | `signoff sim signoff/sinpa.toml model_gain --corner tt` at 69f0529 |

`make model-histogram` runs the model bench on 40 samples at ss_cold and ss_hot (the locked rows'
samples) and draws doc/model_histogram.png and doc/model_histogram.csv (the committed ones were drawn by
`python3 -m model.results histogram` from the model runs of the run of .ci/run at 8b68279); `make model-sweep` runs the nominal
sample at CORNER (tt) and writes doc/model_sweep.csv and the calibrated spectrum doc/model_spectrum.png.
The sweep is flat within 0.3 dB because the model holds nothing that depends on frequency. On the nominal
samples at tt and ss_cold calibration loses 0.6 to 1 dB against the nominal weights: the start-up sequence averages four
conversions of a noiseless back end at two fixed levels, which leaves W1 about one back-end LSB from the
stage's true weight, while the nominal stage's own error is smaller than that. The adc bench's weights at
tt on the extracted core are 255 / 127; the model's 257.25 / 128.5 take the DAC step as (Cs/Cf) x 0.6 V
with the measured capacitors, and that difference of about 1% has not been traced.

## Logic

The logic (rtl/) runs on clkq, 25 ns behind clk. Each rising edge reads the stage 1 code of the sample
that stage 1 took as clk rose, and the stage 2 and back-end codes of the sample before it, so the stage 1
code is delayed by one sample before the correction adder. After reset release and two synchronising
edges, the calibration runs 8 settings of 6 samples, of which the first 2 are flushed. Stage 2's force
changes on the rising edge for the sample that stage 2 then takes, and stage 1's on the falling edge for the
next sample.

### Testbench against the model

model/sequence.py models the logic cycle by cycle around the calibration and correction arithmetic of
model/logic.py. `make vectors` runs model/vectors.py, which drives that model with behavioural stages or
with codes given directly and writes tests/cases/logic_vectors.txt: for every clkq cycle the inputs
(rst_n, hi1, lo1, hi2, lo2, dbe), every output after the rising edge and the force1 group after the falling
edge. tests/logic/tb_logic_vectors.sv reads the file in Icarus, drives sinpa_logic, compares every output
word after both edges and prints `failures = N`, the number of mismatching words. A missing file, an
unparsed line or a file without its closing count is a failure. tests/test_vectors.py checks that the
committed file matches its generator and that the cases below hold what they claim.

| case | what it holds | weights (W1, W2) |
|---|---|---|
| normal | stage gain, DAC and offset errors, 0.25 LSB of back-end noise, 2 mV comparator noise, 40 random conversions | 1965, 1014 |
| threshold | stage 1 offset puts the calibration residue on a stage 2 threshold | 2025, 1028 |
| restart | rst_n asserted again in the middle of calibration | 2050, 1025 |
| tie_positive | W2 x codes = 1028 x 15, 4 mod 8, rounded half up | 2058, 1028 |
| tie_negative | W2 x codes = 1020 x -3, 4 mod 8 | 1118, 1020 |
| w1_high | W1 clipped at 4095, dout clipped at 0 and at 4095 | 4095, 2040 |
| w1_low | W1 clipped at 0 | 0, 2040 |
| w2_low | W2 clipped at 0 | 1000, 0 |

Forced stages and flushed conversions get random comparator outputs and back-end codes in the last five
cases, which the logic must ignore. Run the bench alone with
`signoff sim signoff/sinpa.toml logic --corner tt` (row logic_bench). `make test` runs it too, beside the
closed-loop bench tests/logic/tb_sinpa_logic.sv and the reset test.

The planted fault tests/faults/logic_w1_round_half_down.patch rounds W2 x codes half down. On a copy of
commit e6d8df2 with the patch applied, `signoff sim signoff/sinpa.toml logic --corner tt` gave
failures = 220 (112 words in tie_positive, 108 in tie_negative), while tb_sinpa_logic passed all its 33
checks there, because none of its cases lands on a tie. Without the patch the bench gives failures = 0.

### OpenROAD flow

`make flow` runs flow/run.sh, which takes the logic through the stock OpenROAD-flow-scripts in $FLOW_HOME
on sky130hd, with its work and results in build/flow. It repairs the slow (ss, -40 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) corners of the standard cells together, and reads the constraints of
flow/constraint.sdc again after the clock tree before repairing setup and hold with a 0.1 ns hold margin.
The SDC derates every cell and net delay by 5%, early and late. flow/figures.py then prints the figures of
the logic_flow bench from the flow's own reports: `violations` (detailed-routing DRC, antenna, slew,
capacitance and fanout violations and the setup and hold violation counts), `setup_slack_ns` at the slow
corner and `hold_slack_ns` at the fast corner. A missing or unparsed report fails the bench.

clk is a virtual clock of 100 ns, because the logic has no clk port, and clkq is a clock on its port with
its edges at 25 and 75 ns.

| port | timed against | delay (ns) |
|---|---|---|
| hi1, lo1 | clk rising (stage 1 latches as ph2e falls) | 0 to 10 |
| hi2, lo2 | clk falling (stage 2 latches as ph1e falls) | 0 to 10 |
| dbe | clk rising (the back-end code changes early in ph1) | 0 to 15 |
| force1, f1p, f1m | clk rising (stage 1 encoder latch) | 1 setup, 10 hold |
| force2, f2p, f2m | clk falling (stage 2 encoder latch) | 1 setup, 10 hold |
| cal_level | clk rising (the bench input settles before stage 1 samples) | 10 setup |
| cal_done, dout, w1, w2 | clkq rising | 10 setup |
| rst_n | asynchronous, synchronised inside | at most 10, no hold check |

These figures are from `signoff sim signoff/sinpa.toml logic_flow --corner tt` at commit 828d5ce, which
ran the flow on 2 threads while the machine carried three other simulations. The run of .ci/run that the Results
name gave the same violations and slacks, with the flow taking 285 s of wall time and 410 s of CPU time.

| figure | result | specification |
|---|---|---|
| violations | 0 | 0 |
| worst setup slack, slow corner, 5% derate | 0.502 ns (dbe[0] to a dout register) | at least 0 |
| worst hold slack, fast corner, 5% derate | 0.149 ns (reset removal at a dout register) | at least 0 |
| instances, die | 1287 cells before filling, 158 x 158 um, 43% of the core | |
| flow time | 380 s wall, 605 s CPU (detailed routing 185 s, global routing 102 s) | |

The setup slack is set by the 15 ns bound on dbe, which leaves 10 ns to the rising edge of clkq for the
correction adder, and the flow repairs that path until it meets. The kit has no ss library at -20 C, and at
1.60 V its cells are slower cold than hot, so the slow corner is the colder -40 C one. The hot libraries,
read in OpenSTA on the final database of that run, gave 1.684 ns of setup slack (ss, 100 C, 1.60 V) and
0.169 ns of hold slack (ff, 100 C, 1.95 V). An earlier run repaired at ss, 100 C, met there with 0.662 ns
but missed by 0.425 ns at ss, -40 C, which is why the cold library is used. Two runs with those earlier flow
files gave the same database at every step.

## Release

No release of the front end is cut yet. The specification allows no release while a binding row stands in
signoff/pending. The amplifier's gain at ff, 85 C, 1.62 V now holds (62.97 dB in stage 1 and 63.02 dB in
stage 2 by make crossings at commit a864c25), but the clock generator's lead under the extracted core's
own phase loads still stands there. Until it is met, or shown out of reach after three recorded attempts,
the runs below are a trial of the release bars, not a release.

`signoff run --release` was run once on each configuration, each in a fresh clone of commit 581baa4 with
the drawn blocks built by `make all`:

| configuration | verdict | what it lists |
|---|---|---|
| signoff/sinpa.toml | SIGNOFF PASS in 2356 s | spec: 35 of 35 items passed; faults: 5 of 5 planted faults caught (logic_w1_round_half_down by logic_bench, 220 mismatches at tt; mdac1_feedback_unit_on_sampling_side by sndr_uncalibrated_typical, 24.09 dB at tt; comparator_reference_uncrossed by subadc_threshold_high; compensation_crossed by amp_pm_stage1; layout_out_over_sum1 by memory_stage1); stretch rows sndr_uncalibrated (56.32 dB lowest of 80 samples) and input_noise (0.314 LSB rms worst, at ff_hot) met; not applicable: lock (no ../shared/lock beside the clone), logic, liberty, arcs, reference, rebuilt, goals |
| signoff/sinpa_core.toml | SIGNOFF PASS in 279 s | pex, lvs and drc: 4 of 4 items passed each (sinpa_core, sinpa_bias, sinpa_clkgen, sinpa_subadc); spec: 2 of 2 items passed (core_stage1_settling on the four extractions, and its corners); not applicable: lock (no ../shared/lock beside the clone), lef, rebuilt, goals, faults |

Both verdicts cover only what the sign-off judges, and the sign-off prints the project's own rows in
signoff/pending without judging them. At commit 581baa4 those rows were the extracted clock generator's and
sub-ADC's timing (drawn_blocks_timing), the gain at the ff, 85 C, 1.62 V crossing, the time of continuous
integration and three benches' CPU budgets. Today signoff/pending holds the clock generator's lead under
the extracted core's own phase loads (1.021 ns at ss_hot in the settle bench, against at most 1 ns), the
time of continuous integration, the benches' CPU budgets, and the Nyquist-mode sampler, which is not built
yet.

## Using the front end

The datasheet (doc/datasheet.md) gives the ports of sinpa_frontend and of the logic, the clocks, the
power-up rule and the calibration sequence, with the figures of every block at each corner. In short:
feed clk at 10 MHz and the logic's clkq 25 ns behind it, hold rst_n low for at least 10 us after the supply
reaches 90%, and let the input source follow cal_level until cal_done rises.

## Running it

You need the tools of this machine: ngspice 45 with d_cosim and the Icarus shim (ivlng), Icarus Verilog,
Yosys, Magic, netgen and KLayout, the sky130A PDK under $PDK_ROOT, and the sign-off command `signoff`, which the project needs and
does not contain. The Python packages are in requirements.txt.

Run the whole converter at the typical corner (this builds the gm/ID tables and the logic first):

    make adc

Run the tests:

    make test

`make bench BENCH=amp_loop CORNER=ss_cold` runs one bench at one corner, and `make signoff` runs the whole
sign-off, `signoff run signoff/sinpa.toml`. `make layout` draws the core and the three blocks, and
`signoff run signoff/sinpa_core.toml` checks their DRC, LVS and extraction. `make -j3 plots` runs the amp_loop, settle and adc benches side by side at
CORNER and redraws the datasheet's plots in doc/. `make mismatch`, `make crossings` and `make
calcase` run the recorded cases above, which are too long for continuous integration. Its last line is the verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which lists every figure not
yet met and every part not yet built. `make vectors` writes the logic's test vectors from the model, and `make flow` takes the logic through the OpenROAD flow (see Logic). `make model-histogram` and `make model-sweep` run the behavioural model's recorded cases (see Behavioural model).

## Continuous integration

.ci/run installs make, time and the Python packages (gdstk among them), checks that the machine's tools,
OpenROAD-flow-scripts in $FLOW_HOME and the PDK are there, builds the gm/ID tables, the logic and the drawn
core and blocks, runs `make test`, then `signoff run` on both configurations in signoff/ at the same time,
each with its wall time, and last prints signoff/pending. It needs nothing beside the clone. The
sign-off of signoff/sinpa.toml includes the model's 80 samples, model_gain at every corner, the logic
bench against the model's vectors and the logic's OpenROAD flow.

The planted faults each turn a passing row into a failing one:

| fault | patch | row it fails |
|---|---|---|
| compensation capacitors taken to the other side's cascode node, core redrawn | tests/faults/amp_compensation_crossed.patch | amp_pm_stage1 (-79.9 to -91.9 degrees) |
| comparator reference pair wired uncrossed, sub-ADC redrawn | tests/faults/comparator_reference_uncrossed.patch | subadc_threshold_high (-145.5 to -148.5 mV on a patched copy, see below) |
| minus select of the sub-ADC left without its decision-valid gate, sub-ADC redrawn | tests/faults/subadc_minus_without_valid.patch | subadc_select_errors (14 at ss_cold and 21 at ss_hot, 0 at the other corners, where the comparators decide before amp rises) |
| outn trunk run beside the sum1n trunk in the layout | tests/faults/layout_out_over_sum1.patch | memory_stage1 (4.51 to 5.57 mV) |
| W2 x codes rounded half down in the calibration | tests/faults/logic_w1_round_half_down.patch | logic_bench (failures = 220 at tt) |
| one feedback unit of MDAC1's positive side on its sampling node, core redrawn | tests/faults/mdac1_feedback_unit_on_sampling_side.patch | sndr_uncalibrated_typical, a project row of the model at tt (24.20 dB against at least 50) |

The figures in brackets are the ranges over the five corners, or the one corner of the row, in earlier
runs of the faults check (the uncrossed reference on a patched, redrawn copy at commit e189c3b). In the run
of .ci/run at commit 2d14c2d, with the amplifier of G1 and G2, all six planted faults were caught (faults
check PASS, 6 of 6). That run does not print each fault's figure.

These are benchmarks, not timed tests. User CPU time of one run on one thread, measured while the machine
carried four to eight other simulations, which lengthens a run by up to about twice:

| bench | CPU time | budget | run |
|---|---|---|---|
| amp_loop | 66 s | 1 min, missed | tt, at 74a5740 |
| settle, four extractions (signoff/sinpa_core.toml) | 315 s | 3 min, missed | tt, at cbacf7a |
| memory, four extractions | 215 s | | tt, at abc7d21 |
| noise (schematic copies) | 38 s | | tt, at cbacf7a |
| subadc, one sample | 62 s | | tt, at 74a5740 |
| subadc_timing | 66 s | | tt, at 74a5740 |
| clkgen, with both sub-ADCs as load | 190 s | | tt, at 74a5740 |
| model, one sample | 93 s | | tt, at 69f0529 |
| model_gain | 168 s | | tt, at 69f0529 |
| adc, four extractions | 1975 s of analysis time | 10 min, missed | tt, in the run of .ci/run at 8b68279 (1756 to 2054 s over the corners) |

The adc bench runs at reltol 1e-3 with xtrtol=2, and prints ngspice's own statistics. With the code
frozen once a period, xtrtol=2 left the calibration cycles, weights, slope and ramp error of a whole run at
tt unchanged to six digits and cut its analysis time by 15%. KLU made the extracted adc deck slower. The
merged extraction (see Drawn core) took a run at tt from 2555 to 1342 CPU seconds with the clock
generator and sub-ADCs still schematics, and in the run of .ci/run, with their extractions and the new
encoders, the same run took 1975 s. Both machines were loaded, so the two figures compare only roughly.

The run of .ci/run in a fresh clone of commit 2d14c2d with an empty HOME took 5752 s of wall time on
8 cores. `signoff run signoff/sinpa.toml` took 5587 s (4212 s of spec rows, 45 of 46 passed, then 1374 s
of planted faults, 6 of 6 caught) and ended SIGNOFF FAIL, because model_gain gave no figure at ff_cold:
its settled deck's operating point did not converge (see the design notes), which the next commit mends
with nodesets. model_gain then met its row at all five corners in `signoff sim`. `signoff run
signoff/sinpa_core.toml` took 697 s and ended SIGNOFF PASS. The whole of .ci/run was not repeated after
the mend. The time is above the limit of 45 minutes and the aim of 30, and stands in signoff/pending. It
grew from 4364 s at commit 8b68279, because the memory bench now runs both residue sets (1160 ns instead
of 660 ns, also in the layout fault's five runs) and the subadc bench searches stage 2's thresholds in
each of its 65 runs, while the model's threshold bisection cut a model sample from about 90 to 58 s.
Design review
=============

The plan of the front end was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through it by reading and arithmetic, and reported only faults that they could show. The
table keeps each fault with its fix and the run that covers it. A second reading of the plan added the
cases S1 to S4. A review of the first cut, by reading every netlist and deck and by short reruns in copies,
added the cases D1 to D8. A review of the built front end, by reading every netlist and the timing benches
and by reruns of the extracted sub-ADC and clock generator in copies, added the cases E1 to E5. The same
review, with reruns of amp_loop at ff, 85 C, 1.62 V and of the memory bench at larger residues, added G1
and G2.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - An SC CMFB that drives the first-stage PMOS loads closes a positive loop through the inverting
       second stage, and the output runs to a rail at power-up.
     - high
     - The CMFB drives the gates of the second-stage NMOS current sources (cmo joined to cmg at the top).
       The first stage has its own common-mode control on its PMOS loads.
     - amp_loop prints the sign of the CM loop gain at low frequency (cm_loop_sign1, cm_loop_sign2) and
       the CM phase margins. adc prints the output common mode after power-up (vout_cm_v).
   * - R2
     - The CM loop cannot be opened at out/fb, and in a held phase the summing nodes and the CMFB node see
       only capacitors, so the operating point falls back to a transient one.
     - high
     - sinpa_core brings out cmo and cmg as a second break. Held-phase AC and noise decks give every
       capacitor-only node a 1 Tohm bench resistor to its DC level.
     - amp_loop, with Tian probes at out/fb and at cmo/cmg. It prints the summing-node and output
       common-mode operating points.
   * - R3
     - Rounding the corrected word to 10 bits adds a fixed offset in each code segment and fails the SNDR
       yield.
     - high
     - dout is a 12-bit word with two fractional bits. Every LSB figure is taken from dout / 4.
     - The correction adder in the logic, and the adc bench's ramp figure in 10-bit LSB. The model rows
       are not built yet and stand in the pending list.
   * - R4
     - A pfet_01v8 second stage leaves no headroom at ss, -20 C, 1.62 V.
     - high
     - pfet_01v8_lvt second stage and a separate summing-node bias vcmi near 0.95 V.
     - amp_loop gain rows at ss_cold and ss_hot, and its printed smallest VDS - VDSAT margin of the
       first-stage stack (stack_margin_mv).
   * - R5
     - The phase-1 load was under-budgeted (about 400 fF a side, 440 fF at the high capacitor corner).
     - medium
     - The amplifier is sized for 400 fF (440 fF) in ph1 and 250 fF in ph2.
     - amp_loop row amp_pm_stage1 with the real MDAC2, comparator and junction loads.
   * - R6
     - force2 changed in the middle of ph2 switches stage 2's DAC while it amplifies.
     - medium
     - The encoder samples its force inputs on its latch clock. The logic changes force1 on the falling
       edge of its clock (middle of ph2) and force2 on the rising edge (middle of ph1).
     - The logic testbench prints and checks when each force output changes. adc prints the largest
       residue during calibration (cal_residue_max_v).
   * - R7
     - CI time was undercounted.
     - medium
     - Model samples use only short simulations, the settled-residue transient runs once a corner, and
       planted faults aim at short benches.
     - .ci/run prints the wall time of each sign-off run. The README records it.
   * - R8
     - A model gain check against the settled residue that it was built from is circular.
     - medium
     - The model builds its gain from A(v), beta and the measured capacitances, and the settled residue of
       the transistors is only the reference.
     - model_gain, not built yet (pending).
   * - S1
     - A dead converter passes both ramp rows, because a flat line fits perfectly. A ramp at half the gain
       passes as well.
     - high
     - The adc measurement gives no ramp figure, and fails the bench, unless the fitted slope is within 2%
       of 3413 codes per volt and both weights are within 5% of nominal (W1 256, W2 128).
     - tests/test_adc_measure.py (dead, half-gain and inverted converters), and every adc run.
   * - S2
     - The extracted core would be held only to a settling figure that cancels its own parasitic errors.
     - high
     - Once the core is drawn, amp_loop, model_gain, adc and the model's block simulations must run on the
       extracted sinpa_core.
     - amp_loop, settle, memory and adc in signoff/sinpa.toml simulate the extracted core. noise, and the
       first-stage CM figures and stack margins of amp_loop, come from schematic copies of the core inside
       the decks. model_gain and the model are not built yet.
   * - S3
     - Calibration can finish before the bias generator has started.
     - medium
     - Reset must be held, with clk and clkq running, for at least 10 us after the supply reaches 90%, the
       start-up time that the bias_startup rows guarantee. The README states the rule.
     - adc bench, which releases reset only 0.5 us after the end of a 0.5 us supply ramp (a harder case
       than the rule, and enough for the measured start), and the bias_startup rows.
   * - S4
     - The logic needs mid-phase clock edges that no clock of the plan provides.
     - medium
     - The logic has its own clock input clkq, 25 ns behind clk. Its rising edge (middle of ph1) reads the
       codes and the back end and changes force2. Its falling edge (middle of ph2) changes force1.
     - adc bench (clkq from the bench) and the logic testbench. The flow constraints are not built yet.
   * - D1
     - The amplifier rows were measured on an ideal 20 uA bias and settle on bench phases, while the bias
       generator gives 14.8 uA at ss_cold (input pair 18 mV above VDSAT, gain 65.0 dB) and 29.1 uA at
       ff_hot (amplifier current 1.57 mA instead of 1.09 mA).
     - high
     - amp_loop, noise, settle and memory take ibias from sinpa_bias; settle and memory take their phases
       from sinpa_clkgen fed by the clock through 50 ohm and their DAC selects from forced sub-ADCs.
       bias_startup loads the generator with the amplifier's own bias diode. The NMOS cascode-bias diode
       is L 2.5 um (input pair 71 mV above VDSAT at ss_cold).
     - amp_loop, settle, noise and bias_startup at every corner.
   * - D2
     - The first-stage CM loop had no stability figure, and a probe at the load gates read a loop gain of
       31 to 40 dB with a phase near 180 degrees.
     - high
     - The output CM moved the summing-node CM through Cf, and the tail current followed the tail's VDS,
       which closed a positive CM loop of about 35 dB. A tail cascode removes it.
     - amp_loop rows amp_first_cm_pm_stage1 and amp_first_cm_pm_stage2 (at least 45 degrees), with the
       loop's sign at 10 kHz (first_cm_sign1, first_cm_sign2) and a transient kick into cmf. These are
       taken in a schematic copy of the core inside the deck, because the loop can only be broken there.
   * - D3
     - The gain rows were read at zero output only, so a gain that falls at the residue's extremes went
       unseen.
     - medium
     - A bench DC servo holds the output at -0.6, 0 and +0.6 V differential. gain1_db and gain2_db are the
       lowest of the three, and the smallest VDS - VDSAT of every signal-path device is printed at both ends.
     - amp_loop rows amp_gain_stage1 and amp_gain_stage2.
   * - D4
     - Nothing measured how much of one stage's residue the shared amplifier carries into the other.
     - medium
     - A memory bench amplifies one input after residues of +0.45 V and -0.45 V of the other stage.
     - memory rows memory_stage1 and memory_stage2 (at most 0.5 mV), on the extracted core. The planted
       layout fault (an output route beside a summing node) fails memory_stage1.
   * - D5
     - The comparator, sub-ADC and clock-generator benches never ran in CI, so a drifting threshold, gap or
       lead would show only as ramp error.
     - medium
     - Project rows on both thresholds (within 30 mV, also over 30 mismatch samples at tt and ss_cold), the
       non-overlap gaps (1 to 3 ns), the early-phase leads (0.5 to 1 ns), and the comparator's decisions
       and delay at 1 mV overdrive (at most 1.5 ns, the shortest latch window that the clock windows allow).
     - comparator, subadc and clkgen at every corner.
   * - D6
     - W1 and W2 read exactly 256 and 128 at every corner, which a calibration that always returned nominal
       weights would also give.
     - medium
     - A recorded case with stage 1's Cs 3% larger than Cf on both sides, on the schematic of a copy.
     - make calcase. The README records its figures.
   * - D7
     - The adc bench was over its CPU budget, and its 8-bit code was latched while the back end's input
       still moved, so the time grid moved the ramp error by about 0.4 LSB.
     - medium
     - A bench track-and-hold takes the back end's input as clk rises, a buffered second hold freezes the
       code once a period, and the code is latched as ph1 rises. With the code frozen, xtrtol=2 left every
       converter figure but the power unchanged to six digits (power 0.03% apart) and is adopted. The
       power-up is shorter. The README records the CPU time and what was tried.
     - adc at every corner.
   * - D8
     - The noise estimate's amplifier term was 3.6 times a hand estimate.
     - medium
     - The noise bench integrates what the next stage samples and leaves out the sampling switches that the
       kT/C terms count. The design notes explain the rest of the difference.
     - noise row input_noise (stretch), with the five largest contributors printed.
   * - E1
     - The extracted sub-ADC drove its DAC with the last cycle's code for up to 2.1 ns of the amplifying
       phase at ss_cold, and in six cycles two selects of a stage were on together for 0.42 to 0.48 ns
       (once dp with dm, which shorts refp to refn). The selects were enabled by amp alone while a minimum
       lat inverter, loaded by twelve transmission gates and their wiring, still held the flip-flops on the
       old code. The bench looked at the code 1.6 ns after amp rose, so it could not see this.
     - high
     - The force inputs are held by latches that are transparent while amp is low. Each select is the AND
       of amp, the decision-valid signal of its two StrongARM stages and the code, and a forced code
       ignores the comparators. The lat buffer is sized for its extracted load.
     - subadc row subadc_select_errors (every wrong select and every instant with two selects on while amp
       is high, over the ramp and the forced codes) and subadc_timing rows subadc_select_errors_overdrive
       and subadc_select_late (amp to valid select at 1 mV of overdrive), at every corner on the
       extraction. The planted fault subadc_minus_without_valid, the minus select without its valid gate,
       fails subadc_select_errors.
   * - E2
     - The drawn comparator decided in up to 3.64 ns at 3 mV of overdrive or less on the extraction at
       ss_cold, against 1.35 ns on the schematic, because the wiring adds 5 to 9 fF to each latch and tail
       node. Its delay row was judged on the schematic only.
     - high
     - A local lat buffer in the sub-ADC, LVT latch NMOS and then LVT input and reference pairs (still W 2
       um, L 1 um), which discharge the drawn pair drains and latch nodes sooner.
     - subadc_timing row subadc_decision_delay (lat to decision at 1 mV, at most 2.5 ns) on the extraction
       at every corner. comparator_delay stays on the schematic comparator.
   * - E3
     - The clock generator's windows were centred on its schematic. On the extraction the gaps ran from 1.90
       to 4.14 ns and the leads from 0.75 to 1.39 ns, because the routes add 10 to 30 fF to every node
       against tap capacitors of 82 and 112 fF.
     - high
     - The RC taps are re-centred on the extraction with tap capacitors large against their wiring. The
       lead stays the difference of two matched taps acting on falling edges, and the gates inside the loop
       are sized for their wiring. The clkgen bench loads the latch clocks and phases with both sub-ADCs.
     - clkgen rows on the extraction at every corner, and make crossings.
   * - E4
     - The route estimates between the blocks held the phases, selects, latch clocks and DAC selects only.
       The adc bench drove the back end's switches from ideal sources, and the next-stage load stood for the
       stage 2 comparators with an ideal 25 fF.
     - medium
     - sinpa_routes adds the residue, input, reference and bias routes, each with its coupling to the clock
       line beside it. The back end's switches take their gates from the clock generator's phases, and the
       next-stage load uses the comparators' own input devices.
     - adc, settle, memory and amp_loop at every corner.
   * - E5
     - The README recorded a release while a binding figure (the gain at ff, 85 C, 1.62 V) stood in the
       pending list, and several figures in the documents were stale or contradicted each other.
     - medium
     - The README says that the release bars were run as a trial and that no release is cut until that row
       is met. The stale figures are mended.
     - README, sections Release and Crossings.
   * - G1
     - The amplifier's lowest gain at ff, 85 C, 1.62 V, inside the acceptance range, was 59.50 dB (stage 1)
       and 59.44 dB (stage 2). The output PMOS (gm/ID 5) was 31 mV into triode at -0.6 V output, because
       the SC CMFB reference, a 1/16 diode at another VDS, let the output common mode drift from 0.834 to
       0.924 V over the corners (0.878 V there). A lower output common mode would part the two summing
       nodes, which share one vcmi, and would move sub-ADC 2's thresholds by about 50 mV per 100 mV.
     - high
     - PMOS cascodes of L 1 um (W 200 um) add about 5 dB of first-stage gain. vbk comes from a replica of
       the output branch (two 1/40 output PMOS on the first-stage outputs into a sink diode), which holds
       the output common mode at vcm within 10 mV at every corner. amp_loop holds each summing node at its
       amplifying-phase level and prints every stack device's margin. Stage 2's sub-ADC thresholds are
       found at its real input common mode.
     - amp_loop rows at every corner on the extraction and at ff_hot_low_supply by make crossings (62.97
       and 63.02 dB); memory row amp_output_cm (within 15 mV of vcm); subadc rows subadc2_threshold_high
       and subadc2_threshold_low, with their 30-sample rows at tt and ss_cold.
   * - G2
     - The memory rows held only at the bench's residues of +-0.45 V. With +-0.6 V, which a stage makes
       near full scale, stage 1's memory read 0.628 mV at ss_hot on the extraction. The idle input pair's
       gate charge follows the shared drains, which still hold the other stage's residue (about 30 fF per
       volt), and at ss_cold the summing-node switch had not reset the node from the flip's kick when it
       opened.
     - high
     - Crossed 31 fF MIM capacitors from each stage 1 summing node to the cascode source of the other side
       cancel the drain charge, and stage 1's summing-node switches have a W 4 um PMOS.
     - memory rows memory_stage1_full and memory_stage2_full (at most 0.5 mV at +-0.6 V) at every corner
       on the extraction, beside the unchanged +-0.45 V rows.
   * - H1
     - No document said the back end's sample must end by ph2e's fall; one ending as ph2 falls reads the
       residues too large.
     - medium
     - The datasheet states it, in Ports and Clocks.
     - adc bench, whose back end freezes before ph2e falls.

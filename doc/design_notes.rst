Design notes
============

Each entry is a failure met while designing the front end, with its cause and its fix.

Amplifier and core
------------------

Phase margin passed an unstable loop
   With the compensation capacitors crossed to the wrong sides, the loop phase at crossover was +98
   degrees, so the margin read 278 degrees and passed. The phase was not wrapped. amp_loop now wraps the
   phase into (-360, 0] before it takes the margin.

CMFB node not held by a 1 Tohm bench resistor
   The open refresh switch leaks about as much as a 0.1 Tohm resistor, so cmo sat at 0.1 V in the held-phase
   operating point and the output went to the rail. The held-phase decks use 1 Gohm, and the level of cmo was
   first set by a bisection that made cmo match the output common mode. A servo source on the cmo level has
   since replaced the bisection in amp_loop.

Summing nodes pulled down at ss_hot
   Junction leakage of the summing-node switches pulled the summing nodes to 0.72 V through 1 Tohm, which
   starved the tail and broke the common-mode measurement. The held-phase decks use 1 Gohm there, and the
   gain is taken from the summing node itself.

CMFB stuck after the operating point
   The CMFB capacitors start uncharged and cmo near 0 V, so the output sat at the rail for many cycles of
   the settle transient. The refresh capacitors were enlarged from 20 fF to 50 fF.

PMOS loads in triode
   The stack margin was 42 mV. Widening the cascode-bias diode made it worse (-14 mV), because its VSG sets
   the load's VSD. A narrower diode (W 1.4 um) gave 77 mV at tt. The diode (xmbpc) is W 1.8 um today, for
   the reason in "Gain down to 63.8 dB at ss after the first headroom fix".

Second-stage polarity
   sum1p was first wired to the non-inverting side for outp. It was swapped before the first simulation.

ngspice control language
   There is no sgn() function, destroy deletes vectors computed in that plot, and a vector made after an
   analysis belongs to that analysis's plot, so holder vectors are made in the const plot first.

No ideal bias in the amplifier benches
   The amplifier benches fed ibias from an ideal 20 uA source, so the 14.8 uA that the bias generator gives
   at ss_cold and the 29.1 uA at ff_hot were never simulated. With the generator in every bench, the input
   pair kept only about 20 mV of VDS - VDSAT at ss_cold, because the NMOS cascode bias tracks the current.
   Lengthening the NMOS cascode-bias diode to L 2.5 um gave 71 mV and 68.0 dB there. It was later
   shortened to L 2.2 um, for the reason in "Stage 1 memory of 0.60 mV at ss_hot".

Positive common-mode path through the tail
   A Tian probe at the first-stage load gates read a loop gain of -38 (31 dB, sign -1) from 1 kHz to 100 kHz
   at every corner. With that loop open, the output CM moves the summing-node CM through Cf, the tail node
   follows, and the tail current follows the tail's VDS. The change reaches the unregulated first-stage
   output and returns through the second stage as a positive loop of about 35 dB, which the SC CMFB (11 to
   14 dB of loop gain) cannot hold. A tail cascode removes the path. The loop now has a positive sign at
   every corner, 38 to 51 dB at 10 kHz, 81 to 88 degrees of margin, and a kick that settles without ringing.

Gain read at zero output only
   A DC servo now holds the output at -0.6, 0 and +0.6 V differential, and the gain rows take the lowest of
   the three. The margins of every signal-path device, printed at both ends, showed the output PMOS 1.9 mV
   into triode at +-0.6 V at ss_hot. The gain there is still 65.2 dB, so it is left as it is.

Noise integrated past the sampling network
   The noise bench integrated the amplifier output up to 10 GHz, including stage 2's sampling switches,
   which the kT/C term already counts. It now integrates the voltage that the next stage samples (across
   stage 2's capacitors in ph1, across the back end's in ph2) without those switches. The stage 1 amplifier
   term at tt is 162 uV against about 90 uV from the closed form. The input pair alone gives 103 uV, which is
   the closed form raised by the kit's excess channel noise and by the two-pole loop, whose noise bandwidth
   is wider than a single pole's at 80 degrees of margin. The NMOS cascodes add 81 uV, because with Cc
   returned to the cascode source their noise is not suppressed inside the loop bandwidth. The second-stage
   sinks, PMOS loads, CMFB and bias add about 97 uV in quadrature.

Stage 1 memory of 0.60 mV at ss_hot
   The stage 1 residues after stage 2 residues of +0.45 V and -0.45 V differed by 0.597 mV at ss_hot.
   When stage 1's summing node freezes, the idle input pair's gate charge follows the shared drains'
   difference, which still holds stage 2's residue, by about 27 fF per volt a side, although the pair sits
   0.23 V below threshold. A charge probe predicted 0.556 mV. The drain difference had grown because the
   NMOS cascode ran short of VDS at ss_hot (73 mV at zero output), since the long cascode-bias diode's
   voltage rises about 0.2 V from cold to hot. Lengthening that diode from L 2 to 2.5 um for the input
   pair's headroom at ss_cold had doubled the memory. The diode is L 2.2 um: the input pair keeps 42 mV at
   ss_cold (65.9 dB), the cascode 108 mV at ss_hot, and the memory reads 0.36 mV at ss_hot on the schematic
   and 0.40 mV on the extracted core. A wider output stage (0.33 mV) would have taken the PMOS loads' last
   42 mV at ff_hot, and longer cascodes raised the drains without helping.

Gain of 59.5 dB at ff, 85 C, 1.62 V
   This crossing of the specification's ranges lies outside the sign-off corners. With the output common
   mode at 0.878 V, the output PMOS (gm/ID 5, VDSAT about 0.45 V) was 31 mV into triode at -0.6 V output,
   and the lowest gains were 59.50 dB (stage 1) and 59.44 dB (stage 2) on the schematic. A lower output
   common mode alone was not enough: at 0.844 V the output PMOS kept 4 mV above VDSAT, but stage 2 still
   read 59.8 dB, because the device's output conductance rises well before VDS reaches VDSAT. A lower
   output common mode also moves sub-ADC 2's thresholds (see "Stage 2's thresholds taken at stage 1's
   input common mode"). The PMOS cascodes are now L 1 um instead of 0.5 um, which adds about 5 dB of
   first-stage gain, and the output common mode stays at vcm. With a first cut of the replica reference
   that held the output
   at 0.86 V the lowest gains at the crossing were 64.55 and 64.01 dB on the extracted core. With the
   output common mode back at vcm they are 62.97 and 63.02 dB, although the output PMOS then enters
   triode at +-0.6 V output.

Loads in triode with the longer PMOS cascodes
   At L 1 um and W 100 um the PMOS cascodes left the loads 40 mV into triode at the crossing. A narrower
   cascode needs more VSG, which raises its source and takes VSD from the load below
   it. At W 200 um the loads keep 18 mV or more at the crossing and 43 mV or more at ss_cold, and the
   cascodes keep more than 100 mV.

Stack margins read with the summing nodes at vcmi
   amp_loop held both summing nodes at vcmi, so its margins left out the common-mode shift of
   bottom-plate sampling. In the amplifying phase each summing node moves by its feedback factor times the
   output common mode's distance from vcm, stage 1's by 0.43 (vocm - vcm) and stage 2's by 0.38
   (vcm - vocm). The servo now holds each summing node at that level. With the output common mode 40 mV
   below vcm, stage 1's tail cascode at ff_hot (3 mV above VDSAT) and stage 2's input pair at ss_cold
   (33 mV) were the devices that it squeezed. With the output common mode at vcm both summing nodes sit
   near vcmi again.

Stage 2 memory read through stage 1
   Stage 2 samples the stage 1 residue, so the residue just before stage 2 amplifies is its own input. The
   memory bench takes the +-0.45 V stage 1 residues one conversion earlier and removes twice the input
   difference, which stage 1's own memory leaves. The raw difference of 0.52 mV at ss_cold would have failed
   the row, although stage 2 adds only 1.4 uV of its own.

Stage 1 memory of 0.63 mV at full residue
   With stage 2 residues of +0.6 V and -0.6 V, the stage 1 residues of the next zero input differed by
   0.628 mV at ss_hot and 0.192 mV at tt on the extracted core. The shared drains still hold stage 2's
   residue when stage 1's summing node freezes: at ss_hot they lie 4.1 mV apart between the two cases,
   because the second stage's gain at that swing is only about 10 and the cascode's about 30. The idle
   pair's source floats at the drains' level, so the pair sits in weak inversion and its gate charge
   follows each drain by about 30 fF per volt (29 fF at tt, 31 fF at ss_hot, from the memory and the
   drain difference). Ideal 31 fF capacitors from each stage 1 summing node to the opposite side's
   cascode source, added to a copy of the extraction, brought the figure to 0.154 mV at ss_hot and
   0.002 mV at tt, and 40 fF brought ss_hot to 0.017 mV. The part that is left was already on the
   summing node when it froze (see "Stage 1 memory of 0.46 mV at ss_cold"). The amplifier now holds
   two crossed MIM capacitors of 3.8 um (31 fF).

Neutralization capacitors beside the compensation capacitors
   Drawn in the row of the compensation capacitors, the summing-node routes to the new capacitors
   picked up 0.32 fF from outp and 0.15 fF from outn. The stage 1 memory at full residue rose to
   0.477 mV at tt instead of falling. The capacitors now sit in the tail row beside the input pairs,
   where no output net runs, and the extraction shows no coupling from any output net to a summing node.

Stage 1 memory of 0.46 mV at ss_cold
   With the neutralization capacitors in place, the full-residue figure still read 0.455 mV at ss_cold.
   As ph2 begins, Cf's bottom plate leaves the output for the input and kicks stage 1's summing node by
   up to 0.1 V, with the sign of stage 1's previous residue. At ss_cold the NMOS of the summing-node
   switch is barely on at vcmi, and the PMOS of W 2 um reset the node with a time constant of 6.5 ns,
   so 0.16 mV of the kick was still on the node when it froze. The PMOS is now W 4 um, which adds
   about 13 fF of gate load to ph2eb. The figure now reads 0.037 mV at ss_cold and 0.024 mV at ss_hot.

Ten-point leading-residue check always failed
   compose signs values 1 -1 1 -1 is read by ngspice as the expressions 1-1 and 1-1. Each deviation is now
   its own vector.

Settle over budget with the real bias, clocks and sub-ADCs
   With the bias generator, the clock generator and two forced sub-ADCs in each channel, the settle deck
   took 7.7 CPU minutes at tt, against 1.4 minutes with an ideal bias and bench phases. The sub-ADCs are half
   of a channel's 608 transistors. KLU and reltol 3e-4 bring the deck to about 3 minutes. reltol 1e-3 moved
   the error figure by 28 uV and was not taken.

Bias generator
--------------

Start-up stayed on
   The kick node sat at 0.82 V and the output was 30 uA instead of 20 uA, with 81 uA of supply current.
   The first pull-up (pfet_01v8_lvt, W 0.42 um, L 8 um) gave several uA, more than the sense device could
   sink. A pfet_01v8 pull-up of W 0.42 um and L 15 um (about 0.5 uA) and a sense device of W 2 um and
   L 0.5 um leave the kick node at 5 to 16 mV once the core runs.

Negative Pclm bin
   pfet_01v8 with W 0.42 um and L 20 um stops ngspice at ss when model checks are on ("Pclm is not
   positive"). The pull-up uses L 15 um.

Logic
-----

d_cosim hang on a wide port
   A 44-bit output port hung ngspice at its initial transient point. A 32-bit port works and a 33-bit one
   hangs, because the Icarus shim of d_cosim holds each port in one 32-bit word. The wrapper splits its
   output into out_high (43:32) and out_low (31:0). The instance's bit list is unchanged.

Comparator and sub-ADC
----------------------

Comparator missed decisions of 1 mV
   The threshold moved by 1 to 2 mV at tt. Kickback through the 100 ohm sources turns differential when the
   input sits at a threshold, because the two input devices are then biased 0.15 V apart. Smaller input
   devices (W 2 um, L 0.5 um) and a shorter tail (L 1 um) bring the shift below 1 mV.

Sub-ADC thresholds at 130 mV
   The reference pairs kicked the ladder taps, which had only 130 fF each. 1.5 pF of MIM on each tap gives
   thresholds of 149 mV.

Slow sub-ADC bench
   A 100 ps transient step also caps the time step, and the bench took 4 CPU minutes. A 2 ns step and a ramp
   that is slow only near the thresholds take about 30 s.

Output redirection in the control language
   A '>' in a let line is taken as output redirection. The decks use gt and lt.

Sub-ADC thresholds outside 30 mV in mismatch samples
   In 30 mismatch samples at tt, three of each threshold fell outside 30 mV of +-0.15 V. A single comparator
   had an offset sigma of about 10 mV, of which the latch NMOS (W 1 um, L 0.15 um) gave about 7 mV and the
   input and reference pairs (L 0.5 um) about 6.5 mV. The pairs are now L 1 um and the latch NMOS W 3 um
   (sigma about 6 mV at ss, -20 C). Longer latch devices (L 0.5 um) took the 1 mV decision to 7 ns at ss,
   -20 C, and wider input pairs gave more than 1 mV of kickback offset, so neither was kept. A wider tail
   (W 3.5 um) holds the 1 mV decision within 1.5 ns.

Sub-ADC threshold found among the coarse steps
   One sample read -117 mV because its threshold lay outside the fine part of the ramp, where the input
   steps 26 mV a cycle. The fine steps now cover 36 mV on each side of both thresholds, at 3 mV a cycle.

Stale DAC code at the start of the amplifying phase
   On the extraction at ss_cold the sub-ADC drove a wrong select for up to 2.1 ns in 9 of 77 cycles, and
   twice two selects of the stage at once for about 0.45 ns. The selects were enabled by amp alone, while
   the flip-flops behind a minimum lat buffer (about 27 fF of load) and five gate levels still held the
   last code. Each select is now the AND of amp, the decision-valid signal of both comparators and the
   code, all taken from the comparators' precharged rails, which are low until this cycle's decision.
   A code bit that turns a select off comes straight from a rail, one gate ahead of the valid that turns
   it on. The force inputs are held by latches that close as amp rises. The bench now reads every time
   point while amp is high, and found no wrong or double select at ss_cold.

Sub-ADC encoder slow on the extraction
   Each gate of the new encoder took 0.3 to 0.6 ns at ss_cold, and a select came 2.7 ns after its rail,
   because the logic rows put 20 to 60 fF of wire on every net. Two gate levels fewer, wider first gates
   and code stacks, select gates with 2 um devices and 2 / 5 um drivers bring the rail to select time to
   about 0.9 ns.

Comparator memory without the precharge of the pair drains
   Without xpxa and xpxb the decision at 1 mV came 0.6 ns sooner, but each threshold moved by 9 to 16 mV
   towards the last decision. The drains then charge only through the latch NMOS, whose gate on the side
   that decided last rises later. The drains keep their own precharge, now with 0.42 um devices.

Drawn comparator slower than its schematic
   At 1 mV the drawn comparator took 3.2 to 3.6 ns from lat to its output at ss_cold against 1.35 ns on
   the schematic. The input and reference pairs (L 1 um) pass about 40 uA in all at ss, -20 C, and the
   drawing about doubles the capacitance that they discharge on xa, xb, oa and ob (15 to 18 fF of wire
   each). The set and reset inverters also drove about 70 fF of rail to the encoder, so the SR latch set
   late. LVT latch NMOS, 0.42 um precharge devices, a 2 um latch PMOS, a local clock buffer, and two
   inverters that carry each rail to the encoder bring the extracted delay to about 3.0 ns at ss_cold,
   against 1.1 ns on the schematic, so the 2.5 ns budget is not met yet. Spacing the latch tracks from the
   supplies in the routing channels saved under 1 fF a node. The remaining step needs a denser drawing
   of the latch, with shorter tracks on xa, xb, oa and ob.

Drawn comparator over its 2.5 ns budget at ss_cold
   The drawn 1 mV decision still took 2.96 ns at ss_cold and 2.57 ns at ss_hot. On the extraction at
   ss_cold the clock arrived 0.18 ns after lat, but oa and ob fell together to half the supply only
   1.7 ns after lat, so most of the time went into the common discharge of xa, xb, oa and ob by the
   standard-threshold pairs. With LVT input and reference pairs (still W 2 um, L 1 um) the falling latch
   node reaches half the supply 1.05 ns after lat. On the extraction the decision now takes 1.49 ns at
   tt, 2.16 ns at ss_cold, 1.99 ns at ss_hot, 1.18 ns at ff_cold and 1.29 ns at ff_hot. The schematic
   comparator reads 1.10 ns at ss_cold (1.13 ns before) with unchanged kickback (12.1 mV). The xa tracks
   that balance the thresholds were retuned to 12.9 and 4.2 um, which puts both within 0.4 mV of
   +-150 mV at tt by bisection. In four mismatch samples at ss_cold the thresholds read 136.5 to
   160.5 mV and -163.5 to -145.5 mV, against 133.5 to 157.5 mV and -148.5 to -142.5 mV with the
   standard-threshold pairs in the same samples. The spread of the lower threshold is wider in these
   four samples, and only the 30 samples of the mismatch rows can tell whether that holds.

Bisection of the thresholds lost its brackets
   The 1 mV levels came out empty after the first search run, because a vector made with let belongs to
   the plot of its run, and each tran starts a new plot. The brackets and the search levels are kept in
   shell variables (set), which every plot sees.

Sub-ADC threshold moved by the 1 mV sequence
   The threshold found by the ramp lay just outside its 3 mV step in the five-cycle sequence that the
   delay rows use, so a bisection inside that step ended on its edge. The bracket is widened by 1.5 mV a
   side, and a search that ends on an edge fails the delay rows.

Sub-ADC bench too long for its mismatch samples
   With the 1 mV decisions and their bisection added, one run of the sub-ADC bench on the extraction took
   about 3 CPU minutes, and the 60 mismatch samples of the threshold rows rerun the whole deck. The 1 mV
   decisions moved to their own deck (subadc_timing), which runs at the five corners only and searches each
   threshold over the 60 mV window of the threshold rows in eight halvings. The ramp deck runs at reltol
   1e-3, a third of its 3 mV step, which halved its run at tt (128 to 62 CPU seconds) and left its
   thresholds, code errors and select errors unchanged at tt, ss_cold and ff_hot. A threshold that lies
   on a ramp step can still read one step apart: with the LVT pairs the upper threshold at tt lies within
   0.4 mV of 150 mV, and it reads 148.5 mV at reltol 1e-3 against 151.5 mV at 1e-4.

Planted reference fault missed once the sub-ADC was extracted
   The fault that wires the comparator's reference pair uncrossed patched the comparator's schematic and
   had no build step. Once every bench simulated the sub-ADC's extraction, the patched schematic never
   reached a simulation, and the run of .ci/run at commit 8b68279 failed its faults check with thresholds
   of +148.5 / -148.5 mV under the fault. The sub-ADC is drawn from its netlist, so the fault now redraws
   the layout (build = "make layout"), and on a patched copy the upper threshold read -145.5 to -148.5 mV
   at the five corners (`signoff sim signoff/sinpa.toml subadc --corner C --samples 0`).

Stage 2's thresholds taken at stage 1's input common mode
   The sub-ADC bench and the model drove both sub-ADCs at 0.9 V, but stage 2's sub-ADC takes the
   amplifier output, whose common mode moved from 0.834 to 0.924 V over the corners, while its ladder taps
   stay at vcm. The input and reference pairs share one tail, so an input pair below the reference pair
   takes less of the current, and both threshold magnitudes grow. A bisection to 0.9 mV on the nominal
   extraction gave these thresholds (lower / upper, mV):

   ==========  ==============  ==============  ==============  ==============  ==============  ==============
   corner      0.80 V          0.83 V          0.85 V          0.87 V          0.90 V          0.93 V
   ==========  ==============  ==============  ==============  ==============  ==============  ==============
   tt          -195.5 / 193.6  -178.6 / 182.3  -169.2 / 165.5  -160.8 / 162.7  -149.5 / 149.5  -143.9 / 141.1
   ss_cold     -208.6 / 211.4  -185.2 / 188.0  -173.0 / 175.8  -162.7 / 165.5  -149.5 / 151.4  -138.3 / 140.2
   ==========  ==============  ==============  ==============  ==============  ==============  ==============

   The magnitudes fall by about 45 mV (tt) and 60 mV (ss_cold) per 100 mV of input common mode between
   0.80 and 0.90 V, and by about 25 and 40 mV above 0.90 V. The subadc bench now searches stage 2's
   thresholds at both ends of the output common-mode band (the stage2_cm and stage2_cm_spread parameters,
   first 0.80 and 0.93 V), on the same sub-ADC after the ramp, and prints the worse end of each threshold
   as thr2_hi_mv and thr2_lo_mv. Those rows failed at the low end of that band.

   With the band set to 0.87 to 0.93 V, 30 mismatch samples on a copy of the bench that runs the search
   alone gave these thresholds (lower / upper, mV, sigma 9 to 10 mV):

   ==========  ==================================  ==================================
   corner      0.87 V                              0.93 V
   ==========  ==================================  ==================================
   tt          -184.5 to -142.5 / 142.5 to 181.5   -163.5 to -124.5 / 124.5 to 160.5
   ss_cold     -187.5 to -145.5 / 148.5 to 184.5   -160.5 to -121.5 / 124.5 to 157.5
   ==========  ==================================  ==================================

   Two samples at tt and four at ss_cold fall outside the window at 0.87 V, while 0.93 V keeps
   1.5 mV at ss_cold. Stage 2's input common mode must therefore stay within about 0.885 to 0.93 V,
   unless stage 2's ladder is made to follow the amplifier's output common mode. The amplifier now holds
   its output common mode at vcm, the amp_output_cm row keeps it within 15 mV of vcm at the sub-ADC 2
   decision, and the subadc bench searches stage 2's thresholds at 0.885 and 0.915 V.

Clock generator
---------------

Early-phase lead out of its window at the corners
   A serial RC chain gave a lead of 0.52 ns at ff_hot to 1.17 ns at ss_cold, because gate delays sat inside
   it and the receivers added a slope-dependent delay when slow. Two RC taps that differ only in
   capacitance, LVT receivers, and a ratioed receiver that switches near vdd - |Vtp| bring it to 0.52 to
   0.96 ns at all five corners.

Windows centred on the schematic instead of the extraction
   On its first extraction the generator gave gaps of 1.90 to 4.14 ns and leads of 0.75 to 1.39 ns over the
   corners. The routes add 10 to 30 fF to every node, which the 82 and 112 fF taps did not swamp, and the
   late tap's rising edge, whose receiver trips near the supply, put a widely spread RC share into every
   gap. Each tap's driver now discharges its RC node directly, so the taps delay falling edges only and
   the gap is made of gate delays. The taps are 100 and 155 fF on 10 kohm, each phase is drawn as two equal
   halves, and the gates inside the loop are sized for their wiring. On the extraction the gaps are 1.15
   to 2.49 ns and the leads 0.518 to 0.973 ns over the corners and the crossings. The early-phase lead cannot keep a
   wider margin, because R times C alone spreads 1.82 to 1 over those conditions against a 2 to 1 window.

Gap under 1 ns once the taps delayed falling edges only
   Without the RC share the gap fell to 0.84 ns at ff_hot. The non-overlap NORs now have narrow series
   PMOS (1.2 um), whose slow rise into the taps' drivers restores the gap without any RC in it.

Slow phase edges at ss_cold
   The 10 to 90% rise of the loaded phase lines took 0.295 to 0.306 ns against 0.3 ns, from the 10 um
   PMOS of the last driver stage. The last stage is now 4.5/13 um and the one before it 1.5/4 um, which
   gives at most 0.245 ns.

Complement trailing its phase at ss_cold
   As the phase fell, its complement rose 97 ps later (193 ps on the first drawing), against 100 ps. A
   rising tap gate output reaches the complement's driver through two PMOS in series, the NAND's pull-up
   and the pass gate. The pass gate's PMOS is now 4 um, which gives 66 ps.

Lead of phase 2 shorter than that of phase 1
   With both phases drawn alike, lead 2 still read up to 5% under lead 1, because the routes left 2.9 fF between
   phase 1's two RC nodes against 2.0 fF in phase 2, and loaded phase 2's early driver more. Phase 2's late
   tap is 1 fF larger, trimmed on the extraction, and the two leads now agree within 1%. The trim must be
   redone after any change to the plan.

Early-phase lead under mismatch
   The rows judge the early-phase lead without mismatch. With mismatch on, four samples of the extraction at each
   crossing gave leads of 0.483 to 0.585 ns at ss_low_passives and 0.913 to 1.070 ns at ff_high_passives,
   so several fall outside the window. Each receiver trips near vdd - |Vtp|, on the flat tail of its RC
   rise, where a few millivolts of threshold mismatch move the edge by tens of picoseconds, and the tap pair
   on its schematic spreads by about 36 ps rms at tt. A receiver NMOS of 0.84/1 um cut that to about 27 ps,
   but on the extraction it widened the spread over the crossings to 0.518 to 0.992 ns, so it was not kept.
   This is not mended.

Lead over its window with the sub-ADCs on the phases
   The clkgen bench loaded each latch clock with two bare comparators and each phase with switch gates
   alone, while in the front end each latch clock drives its sub-ADC's clock buffer and each amplifying
   phase also drives that sub-ADC's encoder. With both sub-ADCs' extractions in the bench, the early-phase lead rose
   by about 4% and read 1.013 ns at ss_hot. The late taps are 2.5 fF smaller (sides 8.56 and 8.60 um),
   which gives leads of 0.535 ns at ff_cold to 0.968 ns at ss_hot.

Lead over its window under the core's own load
   The settle bench, whose phases carry the extracted core, its routes and both sub-ADCs, prints ph1e
   falling 1.021 ns before ph1 at ss_hot, while the clkgen bench, whose phases carry 150 fF of gate load
   that estimates the core's switches, gives 0.968 ns there. The core loads ph1 more than ph1e, so the
   phase's own edge adds to the early-phase lead. The clkgen bench should take the core's extracted phase loads and
   the taps be re-centred on them. With both sub-ADCs on its lines, the clkgen bench's slowest phase edge
   also reads 0.335 ns at ss_cold against the 0.3 ns that its error count allows, so the last driver
   stages need sizing for the same loads. Not mended yet, and the pending list holds both.

Amplifier start-up and corners
------------------------------

Settle transient held a wrong common-mode state at ss_cold
   The output common mode read 1.29 V in ph1 and 0.26 V in ph2, and the settle figure came from that state.
   The CMFB refresh took its reference from the first-stage sense node, which collapses whenever the active
   input pair is starved, so the refresh capacitors were charged to a wrong level that kept the state. The
   refresh reference is now its own node (vbk, a 20 uA copy of the load bias into one sink unit), the
   reference switches are transmission gates, the settle deck starts from its operating point with no
   initial condition, and it prints error_mv only when the output common mode is within 0.1 V of vcm.

Gain of 52 dB at ff_hot
   The output PMOS at gm/ID 8 needs only 0.39 V of VSG at ff_hot, which left the PMOS cascode 168 mV into
   triode. The output PMOS now runs at gm/ID 5.

Gain down to 63.8 dB at ss after the first headroom fix
   Widening the cascode-bias diode to W 2.1 um squeezed the loads into triode, while the second-stage current
   still varied by 25%. The loads are now one fixed unit and four units on the common-mode control, and the
   diode is W 1.8 um.

Output common mode 107 mV low at ff_hot on the extraction
   The memory bench printed no figure at ff_hot, because the output common mode sat at 0.793 V. On the
   schematic at ff_hot the reference diode carried 39.3 uA for 29.1 uA of bias, because its two mirrors run
   at 1.45 V and 1.23 V of drain voltage against about 0.53 V in their diodes, while the tail ran 11% low at
   0.14 V. The sinks at vbk would have carried 1.65 times the output current. Taking the reference from the
   first-stage sense node held the output common mode within 6 mV of vcm at tt, ss_cold and ff_hot from an
   operating point, but after a 0.5 us supply ramp at ff_cold and ff_hot it stayed at 1.3 to 1.4 V, and a
   2 uA floor on sense cured ff_cold only. The reference diode is now 1/16 of the sinks (W 2.6 um), which
   splits the remaining error between the slow and fast corners. On the extracted core the memory bench reads
   an output common mode of 0.916 V at ss_cold, 0.878 V at tt and 0.835 V at ff_hot.
   The replica reference of "Output common mode drifting 90 mV over the corners" has since replaced it.

Output common mode drifting 90 mV over the corners
   With the 1/16 diode as its reference, the SC CMFB set the output common mode only through the mismatch
   of that diode's mirrors against the output branch, and it drifted from 0.834 to 0.924 V over the
   corners. vbk now comes from a replica of the output branch. Two copies of the output PMOS at 1/40, on
   the first-stage outputs, feed a diode of one sink finger, so the diode carries the sinks' own current
   with every error of the first-stage CM loop. A diode of W 2.1 um, one finger, held the output at 0.890
   to 0.896 V in amp_loop, and W 1.6 um held it 40 mV below vcm. The diode is W 2.6 um (see "Output
   common mode lower in the transient than in the held phases"). Two other
   forms were tried first. An NMOS follower that was to hold the replica's drain at the output common mode
   put it at 1.27 V, because of its VGS with body effect, and the output common mode read 0.91 to 0.93 V.
   A 10 uA floor from vbp beside the replica spread the output common mode over 48 mV (0.810 V at ff_hot,
   0.858 V at ss_cold), because the floor brings back the mirror errors that the replica removes.

Power-up with the replica reference
   The replica takes its current from the first-stage outputs, as the sense node did when a reference
   taken from it held the output common mode at 1.3 to 1.4 V after a supply ramp (see "Output common mode
   107 mV low at ff_hot on the extraction"). A copy of the settle testbench with a 0.5 us supply ramp and
   15 clock periods, on the extracted blocks, came up at ff_cold and ff_hot. At ff_hot the output common
   mode fell from 1.18 V at the end of the ramp to its steady cycle within 0.5 us, as the 1/16 diode
   reference did in the same deck.

Output common mode lower in the transient than in the held phases
   amp_loop reads the output common mode at 0.856 to 0.864 V over the corners and crossings, but the
   memory bench reads it at the end of ph1 at 0.826 V at ff_hot, 0.838 V at tt and 0.849 V at ss_cold.
   The replica holds the spread over the corners to about 25 mV in the transient (84 mV with the 1/16
   diode), while the level sits 10 to 30 mV lower than in the held phases. The cause of the offset has
   not been traced. The replica diode was widened to W 2.6 um, which centres the transient level on vcm.
   The memory bench, which prints it as amp_output_cm, reads 0.891 V (ff_cold) to 0.910 V (ss_hot).

Drawn core
----------

Core wider with the long PMOS cascodes
   Drawn in one row, the PMOS cascodes of W 200 um and L 1 um made the core 295.7 um wide instead of
   234.3 um. Each is now drawn in two parts on two rows, and the core is 239.0 x 253.1 um.

Off-grid finger widths
   The first finger rule gave widths such as 3.333 um, off Magic's 5 nm grid. Finger widths are rounded to
   5 nm, and every drawn total is within 0.1% of the schematic.

Output common mode low on the extraction
   At ff_hot the settle bench printed no figure, because the output common mode sat at 0.778 V. The first
   finger rule split devices into fingers of about 4.5 um, which broke the ratios that the schematic sets by
   finger width (output PMOS to its replica, sinks to their references, tail to the bias diode). The script
   now keeps the schematic's nf, draws single devices up to 7.5 um as one finger, and splits only wider
   devices and short switches. The common mode is 0.863 V at tt and 0.815 V at ff_hot.

Ports shorted in the first LVS
   vinp, vinn, vcm, vcmi, ibias and cmg came out shorted, and so did outp and outn, because tracks extended to
   trunks chosen after the channels were packed ran into their neighbours' slots. Trunks are chosen first,
   and each track is packed with its trunk.

DRC faults of the first full layout
   Met3 came closer than 1.2 um to a MIM bottom plate (capm.2b_a, capm.11), via1 at strap ends lacked
   enclosure (m2.5), and single-stub tracks were under the minimum met3 area (m3.6). The top-plate landing
   pad is 1.4 um above the MIM, straps are 0.32 um tall, and every track is at least 0.8 um long.

Coupling between the two sides
   The first extraction had 30 fF between sum1p and sum1n and 15.9 fF between outp and outn, from adjacent
   tracks and trunks. vss now runs between the summing tracks, an empty slot separates the output tracks,
   and those trunks are 4 um apart, which gives 3.2 fF and 4.2 fF.

Gate contacts at L 0.15 um
   With nf above 1, Magic's generator places gate contacts alternately at the top and bottom even with
   botc 0, so L 0.15 um devices are drawn as parallel single-finger parts.

Amplifier operating point lost on the extraction
   At ss_cold the zero-output operating point of the extracted core fell into a second state (stage 2 output
   common mode 0.44 V, 70 uA), and amp_loop printed no gain. Every operating point of the deck now starts
   from the intended common modes (.nodeset on the outputs and summing nodes).

Offset of the extracted core
   The extracted summing nodes carry 60 to 77 fF of wiring, unequal between the sides (sum1p 65.6 fF, sum1n
   76.6 fF), and the memory bench found a stage 1 residue of 12 mV for a zero input at tt. Its check of the
   leading residues required each within 20 mV of +-0.45 V and printed no figure. It now checks their
   difference and allows an untrimmed offset under 0.1 V, which the specification leaves to the redundancy.

Wire estimates in the drawn blocks
   LVS of the drawn clock generator and sub-ADC failed, because their schematics held wire estimates of 2 to
   10 fF, which cannot be drawn. The estimates inside the blocks are gone, as the extraction now carries that
   wiring. Those on the phases, tail selects, latch clocks and DAC selects, which run between blocks, are
   route estimates in sinpa_frontend.

Clock generator resistor read 6% high
   Magic extracts any 0.69 um poly resistor as res_high_po_0p69, whose model gives 20.55 kohm for the delay
   resistor where res_high_po at W 0.69 um gave 19.38 kohm. The schematic now names res_high_po_0p69, the
   device that is drawn.

Sub-ADC thresholds moved inwards on the extraction
   On its first extraction at tt the sub-ADC's thresholds read +139.5 / -133.5 mV, against +-148.5 mV on the
   schematic. The cause was unequal wiring on each comparator's own latch nodes, not kickback into the
   ladder: xa carried up to 1.35 fF more than xb, and oa and ob had different neighbours. At about 12 mV per
   femtofarad, that moves a threshold by 15 mV. The comparators are now drawn with each side's pair halves
   side by side, matched track lengths and the same neighbours for both sides, and a short extra length on
   each xa track, sized on the extraction, balances the coupling that remains. It must be sized again after
   any change to the comparator's layout (0.1 fF is about 1.2 mV). The extracted thresholds are within 3 mV
   of the schematic at every corner.

Sub-ADC code errors on the extraction at ss
   The extracted sub-ADC's bench counts 11 code errors at ss_cold and 8 at ss_hot, with a code delay of about
   0.9 ns against 0.21 ns on the schematic, which counts none. The earlier drawing gave the same count, so
   the wiring of the encoder and the DAC drivers is the likely cause. It is not mended yet, and
   signoff/sinpa.toml simulates the sub-ADC from its schematic.

Extraction simulated finger by finger
   Magic extracts every finger as its own device, so the extracted core held 482 devices against 160 in its
   schematic, each with its own body network. At tt amp_loop took 289 CPU seconds and the converter bench
   2555 (`signoff sim signoff/sinpa.toml BENCH --corner tt`). make layout now reduces the extractions of
   the drawn blocks with tools/reduce_extraction.py, which merges parallel fingers (same model, nets, W and
   L) into one call with m and mult and keeps every capacitor and net, and both configurations simulate the
   reduced core and bias generator. The core drops to 128 transistors and its 68 capacitor units. m keeps
   the finger width, because the kit's corner shift of the threshold depends on the instance width, and as
   one W 46 um device the output stage's 1.15 um fingers would shift 10 mV less at ff. mult draws the
   mismatch for the whole area. At tt every amp_loop figure was unchanged to six digits in 99 CPU seconds,
   the settle error moved from 0.0001 to 0.0004 mV, and the converter bench gave the same calibration
   cycles, weights, slope, ramp error and power in 1342 CPU seconds.

Reduced extraction read back its own output
   make layout first extracted through signoff/sinpa_core.toml, which names the reduced netlist as the
   core's extraction, so `signoff extract` wrote that netlist back in place of Magic's, and the reduction
   read its own output. A redrawn core, such as the layout fault's, would never have reached the benches.
   The build now extracts through layout/extract.toml, which names no netlist of its own.

Clock generator out of its windows on its extraction
   Once drawn, the clock generator missed its windows: gaps of 4.14 and 4.08 ns at ss_cold (1 to 3 ns
   allowed) and leads of 1.26 and 1.39 ns at ss_hot (0.5 to 1 ns allowed). The channel router put 10 to 30
   fF on every internal node, and more on the late tap's RC node (19 fF) and on pn (31 fF) than on their
   early counterparts. That load fell on minimum-size gates and on the late tap's rising RC, whose receiver
   switches near the supply and spreads widely over the corners. A redraw with each phase as two identical
   taps in signal order, gates sized for the wiring and smaller delay capacitors (43 and 70 fF) met both
   windows on the extraction at every corner (gaps 1.36 to 2.87 ns, leads 0.504 to 0.972 ns), but the
   schematic then fell under 1 ns of gap at ff. In the memory bench at tt on that extraction, one channel's
   stage 2 also took its comparator's code instead of the forced zero for one cycle, which the schematic of
   the same netlist and the earlier drawing did not do. The redraw was reverted, and signoff/sinpa.toml
   simulates the clock generator from its schematic until the wiring's share of the gap and the sub-ADC's
   force timing are mended.

Converter bench
---------------

Back end read 2.2% high
   The first bench back end held the output on its capacitors through a transmission gate, and the
   quantizer read the held top plates. The gate's channel charge depends on the signal and landed on the
   hold capacitors. The back end now samples bottom plate first, and the quantizer's code of the tracked
   output is latched as the bottom plates open. The kit switches still load the amplifier as the back
   end's first stage would. Most of the error had another cause, in the next entry but one.

Back end dead at ss_cold
   The back end's switches were regular-threshold devices, which barely turn on at ss, -20 C, 1.62 V, so
   the back end never tracked and the weights came out near half their value. They are now LVT
   transmission gates sized as the stage 2 sampling switches.

Converter run too long
   A transient step of 0.1 ns also capped the time step, and reltol 1e-4 doubled the number of points. The
   deck uses a 1 ns step with a 2 ns ceiling and reltol 1e-3, a quarter of a back-end LSB. A run on the
   schematic core then took about 25 CPU minutes at tt, against a budget of 10. The README's benchmark
   table gives the CPU time of the current deck.

Back-end code read from a moving input
   The quantizer's code was latched as ph2e fell, while the bottom-plate switches were turning off and the
   top plates still moved by millivolts, so a change of the time grid moved the ramp error by about 0.4
   LSB. Reading the voltage across the back-end capacitors as ph1 rose read both weights 1.6% high, because
   the top-plate switches' charge lands on the floating capacitor pair. A bench track-and-hold that closed as
   ph2e crossed 95% of the supply still read 256 / 128 with one time grid and 257 / 128.6 with another,
   because the switch opens at the first time point after its threshold. The hold now closes as clk rises, a
   breakpoint of the bench source 3 to 4 ns before the bottom plates open, and the weights read 256 / 128
   with both time grids at tt on the schematic.

Cheaper time grids for the converter bench
   xtrtol=2 saved 14% of the CPU time at tt, but moved the ramp error from 0.544 to 0.497 LSB and the slope
   from 3417.9 to 3418.5 codes per volt, so it was not adopted then. The moving back-end code was the cause
   (see "Back-end code read from a moving input" and "Second bench hold shared its charge"). Once the code
   was frozen, xtrtol=2 left every figure of a run at tt unchanged to six digits, and the deck now uses it.
   KLU saved nothing on this deck. A shorter power-up (0.5 us ramp, reset released 0.5 us later) saved 7%.


Second bench hold shared its charge
   A second hold that copies the held value while clk is high, so that the code changes once a period, cut
   a 2 us run at tt on the schematic from 337 to 280 CPU seconds. Connected straight to the first hold, it
   shared charge with it, and the code took the mean of two samples: W1 236.75, W2 118 and a slope of 3063
   codes per volt on the extracted core. The copy now goes through a buffer.

Stage 2 gain 2.05 at ff_hot
   At ff_hot the stage 2 residue was 2.048 times its input and its DAC step 0.63 V, while stage 1 was exact
   (gain 1.999), and the ramp error alternated with the sign of stage 2's residue at every corner. The bench
   back end was switched by fixed pulses that closed 52 ns into the period, which at the fast corners is
   before ph1e falls. Its 100 fF a side, still holding the previous residue, was dumped onto the output
   while stage 2 was still sampling it, so stage 2 sampled r1 + 0.024 (r2 previous - r1). Calibration
   cannot see such an error, because its conversions repeat. A run with the pulses moved past the start of
   ph2 gave a stage 2 gain of 1.998 at ff_hot. The back end now takes its gate drive from the front end's
   own ph2, ph2b, ph2e and ph2eb, as its first stage would.

Route estimates missing from two benches
   When the route estimates between the blocks moved out of the clock generator's and sub-ADC's
   schematics into the top level, settle and memory, which instantiate those blocks directly, were left
   with no wiring on the phases, selects and latch clocks. The estimates now sit in their own cell,
   sinpa_routes, which the top level and both benches instantiate. With it, memory gave 0.431 mV (stage 1)
   and 0.013 mV (stage 2) at ss_hot and settle 0.0008 mV at ss_cold (`signoff sim` at commit 479ec13).

Route estimates missing between the blocks
   The top level estimated only the phases, selects, latch clocks and DAC selects. The routes of the input
   to sub-ADC 1, of the residue to sub-ADC 2 and the back end, of the references, vcm and ibias, and their
   coupling to the clock lines beside them were missing. sinpa_routes now holds them, sized as met3 tracks
   at minimum pitch on a top plan written in the cell, with both sides of each pair coupled alike. They add
   17.6 fF between resp and resn, and 6 fF to ph2 and 3.6 fF to lat2 on each of them. At tt the converter's
   ramp error, weights and calibration cycles were unchanged, and its power rose from 2.10659 to 2.10904 mW
   with these routes and the back end's gates on the phases (next entry). In memory, stage 1 rose from
   0.1379 to 0.1458 mV and stage 2 from 0.0255 to 0.0259 mV (0.5 mV allowed), and the settle error stayed
   at 0.0001 mV.

Back-end switches driven by ideal copies of the phases
   The converter bench drove its back-end switches from ideal voltage-controlled copies of the front end's
   ph2, ph2b, ph2e and ph2eb, so the clock generator never carried their gates. The switches now take
   their gates from the front end's phase nets by node name (xfrontend.ph2). In a 0.9 us run at tt, ph2's
   rise from 10% to 90% of the supply took 308 ps against 300 ps with the copies, and its fall 235 ps
   against 230 ps, which shows that the load reaches the phase.

Next-stage load stood in by an ideal capacitor
   The next-stage load of amp_loop, noise and the model stood for the stage 2 comparators with an ideal 25
   fF a side. It now holds one input device of each comparator a side (W 2 um, L 1 um, LVT as in the
   comparator), with
   its drain at the supply and its source at ground as in a deciding comparator, so the load is the real
   gate capacitance, 11.1 fF a device at 0.9 V (14.3 fF once its drain has fallen). The amplifier's phase
   margins at tt moved by under 0.01 degrees.

Model's held-output servo missed its target
   The model's core deck holds the amplifier output at each level of its DC sweep with a servo of gain 10
   on the summing nodes, so the output settles one tenth of the amplifier's input offset away from its
   target. At ss_cold, mismatch sample 35 has a stage 2 offset of -9.96 mV, the output sat 1.0 mV from
   its target, and the bench stopped on its own 1 mV check (`make model-histogram` on a working copy of
   commit cd816a3, 39 of 40 samples measured). The servo gain is now 100; on that sample's deck the output
   sat 0.1 mV from its target and the summing-node offset was unchanged to 0.1 uV. A gain of 1000 took
   three times the CPU time to converge.

Model's sampling capacitor read from the wrong current
   The model took Cs from the AC current into the reference pins while both summing nodes were driven in
   common mode. The driven summing nodes move the amplifier's inner nodes, and their wiring couples
   current into the reference pins, which the operating point of each sample changes. At ss_cold, mismatch
   sample 33 read Cs1 2.3% below Cf1 on one side, while its capacitor units, printed from a rerun of its
   deck, differ by 0.03%; the model gave it 48.05 dB uncalibrated, and two of 40 samples fell under 50 dB
   (`make model-histogram` on a working copy of commit cd816a3 with the servo gain of 100). Cs and Cf are
   now each taken with the summing nodes held, driving the references and the output in turn, and the same
   sample reads Cs1 / Cf1 = 0.9996 and 57.60 dB uncalibrated. The nominal sample at ss_cold reads the same
   capacitors to 0.01 fF both ways.

Noise bench named the bias generator's schematic devices
   The noise bench ranks the largest contributors by device name, and its list still held the bias
   generator's schematic names after the bias became its extraction, whose devices carry the extractor's
   numbers. ngspice reported each missing name as an error, so the sign-off voided all five runs and the
   input_noise row went unmeasured in the run of .ci/run at commit 21d5e39, though each run had printed its
   total. The ranking now leaves the bias generators out, and their noise stays in the total:
   `signoff sim signoff/sinpa.toml noise --corner tt` gave 0.252 LSB rms with no error.

Model's thresholds taken from bare schematic comparators
   The model's threshold ramp drove four schematic comparators with bench ladder taps, so its thresholds
   never saw the drawn sub-ADC's ladder, wiring or encoder load. The ramp now drives two extracted
   sub-ADCs, one a stage, each with its own mismatch draw and its DAC switch gates as load. That took a
   model sample at tt from about 24 to 156 CPU seconds. reltol 1e-3 in the ramp deck, a sixth of its 6 mV
   step, brought it to 93 s with the same thresholds within 0.01 mV and the same SNDR figures to 0.001 dB
   (`signoff sim signoff/sinpa.toml model --corner tt --samples 0`, both ways). model_gain's settled deck
   included the sub-ADC's schematic itself, and now takes its extraction from the sign-off.

Model's stage 2 thresholds taken at stage 1's input common mode
   The model's threshold ramp drove both extracted sub-ADCs at 0.9 V, although stage 2's sub-ADC sees the
   amplifier's output common mode (see "Stage 2's thresholds taken at stage 1's input common mode"). The
   search deck now drives sub-ADC 1 at vcm and sub-ADC 2 at the output common mode that the same sample's
   stage 1 sweep gives at zero output, printed as subadc2_cm_v. That deck holds the output common mode with
   its own servo on v(vcm), so the figure reads 0.9013 to 0.9028 V in the nominal and first two mismatch
   samples at tt and ss_cold, and it follows the amplifier's target only once that servo does.

Model sample dominated by the threshold ramp
   One model sample took 90 CPU seconds at tt, of which the ramp deck took 56 s for 29 cycles with two
   extracted sub-ADCs, against 7 s for the core deck. The cost is in the latch and encoder edges of each
   cycle: a 10 ns step ceiling cut the ramp by only 10%, and moved a threshold by a whole 6 mV step. A
   bisection of each threshold magnitude between 102 and 294 mV replaced the ramp. Six runs of three
   cycles (-0.3 V, the lower and the upper test level) leave a 3 mV bracket, half the ramp's step, with
   both sub-ADCs searched in the same runs, so the deck takes 25 s. With the same seeds the nominal and
   first two mismatch samples took 90 to 58 s a sample at tt and 77 to 51 s at ss_cold
   (`signoff sim signoff/sinpa.toml model --corner C --samples 2 -j 1`, both ways on the same machine).
   The thresholds moved by at most 5.1 mV, within the old ramp's 6 mV step, the weights were unchanged
   and both SNDR figures moved by at most 0.03 dB.

Settled-residue deck without an operating point at ff_cold
   In the run of .ci/run at commit 2d14c2d, model_gain gave no figure at ff_cold. The settled deck's
   initial operating point failed in dynamic gmin, true gmin and source stepping, and ngspice fell back
   to a transient operating point, which the model refuses, because latches can be left metastable. The
   SC CMFB gives the output common mode no DC path, so the default guess can land far from vcm (a plain
   operating point in a copy put outp at 0.04 V). The deck now sets nodesets of 0.9 V on outp and outn,
   as the core deck does. `signoff sim signoff/sinpa.toml model_gain --corner C --samples 0` then gave
   0.048% (tt), 0.034% (ss_cold), 0.011% (ss_hot), 0.068% (ff_cold) and 0.068% (ff_hot), each from a
   converged operating point.

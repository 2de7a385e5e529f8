* Sinpa sub-ADC thresholds and encoder

.include ../ip/sinpa_comparator.spice
.include ../ip/sinpa_subadc.spice

* supply and references
vsup vdd 0 {vdd}
vrefp refps 0 1.2
rrefp refps refp 10
crefp refp 0 100p
vrefn refns 0 0.6
rrefn refns refn 10
crefn refn 0 100p
vcms cms 0 0.9
rcm cms cm 10
ccm cm 0 100p

* latch clock and amplifying phase, 10 MHz, with the clock generator's shortest lead
* lat rises 1.5 ns before amp and falls 2.5 ns after it
vlat lats 0 pulse(0 {vdd} 10n 200p 200p 51n 100n)
rlat lats lat 50
vamp amps 0 pulse(0 {vdd} 11.5n 200p 200p 47n 100n)
rphase amps amp 50

* differential input
* Ramp from -0.3 V to +0.3 V, 3 mV a cycle within 36 mV of each threshold and about 25 mV a cycle elsewhere,
* then held levels for the forced codes. The fine steps cover the whole 30 mV window of a threshold with mismatch,
* because a threshold found among the coarse steps is only known within 13 mV.
vinp inps 0 pwl(
+ 0n 0.7500 10n 0.7500 510n 0.8070 2910n 0.8430 3810n 0.9570 6210n 0.9930
+ 6710n 1.0500 6800n 1.0500 6800.2n 1.0250 7000n 1.0250 7000.2n 0.7750 7300n 0.7750
+ 7300.2n 1.0250 7400n 1.0250 7400.2n 0.9000 7700n 0.9000)
vinn inns 0 pwl(
+ 0n 1.0500 10n 1.0500 510n 0.9930 2910n 0.9570 3810n 0.8430 6210n 0.8070
+ 6710n 0.7500 6800n 0.7500 6800.2n 0.7750 7000n 0.7750 7000.2n 1.0250 7300n 1.0250
+ 7300.2n 0.7750 7400n 0.7750 7400.2n 0.9000 7700n 0.9000)
rinp inps inp 100
rinn inns inn 100

* Stage 2's sub-ADC takes the amplifier output, so its inputs sit at the amplifier's output common mode
* while its ladder stays at vcm. Its thresholds are searched at both ends of the band that the memory
* bench's amp_output_cm row holds the output common mode in.
.param stage2_cm=0.9 stage2_cm_spread=0.015
.csparam stage2_cm_low={stage2_cm - stage2_cm_spread}
.csparam stage2_cm_high={stage2_cm + stage2_cm_spread}

* force inputs, changed in the middle of amp so that the latches must hold the old code
* forced -1, 0, +1, free, +1 (fp and fm both set), free, free, forced -1
vforce forces 0 pwl(0n 0 6735n 0 6735.2n {vdd} 7035n {vdd} 7035.2n 0 7135n 0
+ 7135.2n {vdd} 7235n {vdd} 7235.2n 0 7435n 0 7435.2n {vdd})
vfp fps 0 pwl(0n 0 6935n 0 6935.2n {vdd} 7035n {vdd} 7035.2n 0 7135n 0
+ 7135.2n {vdd} 7235n {vdd} 7235.2n 0)
vfm fms 0 pwl(0n 0 6735n 0 6735.2n {vdd} 6835n {vdd} 6835.2n 0 7135n 0
+ 7135.2n {vdd} 7235n {vdd} 7235.2n 0 7435n 0 7435.2n {vdd})
rforce forces force 100
rfp fps fp 100
rfm fms fm 100

xdut vdd 0 inp inn refp refn lat amp force fp fm dp dm dz hi lo sinpa_subadc

* stage 1 DAC switch gates, about 30 fF each
xldp cm dp cm 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.2 as=10.2 pd=70.6 ps=70.6
xldm cm dm cm 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.2 as=10.2 pd=70.6 ps=70.6
xldz cm dz cm 0 sky130_fd_pr__nfet_01v8 w=35 l=0.15 ad=10.2 as=10.2 pd=70.6 ps=70.6

* logic inputs on hi and lo
xlhin hil hi 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xlhip hil hi vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xllon lol lo 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xllop lol lo vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Relax reltol to 1e-3, a third of the ramp's 3 mV step at the comparator input.
.option reltol=1e-3

.save v(inps) v(inns) v(forces) v(fps) v(fms) v(lat) v(amp) v(dp) v(dm) v(dz) v(hi) v(lo) i(vsup) v(vdd) i(vrefp)

.control
set num_threads=1
* The 2 ns step limit keeps the run short. The solver's steps on every select edge, tens of
* picoseconds, still put several points inside any overlap of 0.4 ns.
tran 2n 7700n
echo "simulated 76 cycles"
let vh = 0.5 * vecmax(v(vdd))

* thresholds from the first decisions of each comparator on the ramp
let vdiff = v(inps) - v(inns)
meas tran hi_up when v(hi)=0.9 rise=1 td=20n
meas tran lo_up when v(lo)=0.9 rise=1 td=20n
let hi_edge = 100n * floor((hi_up - 10n) / 100n) + 10n
let lo_edge = 100n * floor((lo_up - 10n) / 100n) + 10n
let hi_before = hi_edge - 100n
let lo_before = lo_edge - 100n
meas tran hi_at find vdiff at=$&hi_edge
meas tran hi_below find vdiff at=$&hi_before
meas tran lo_at find vdiff at=$&lo_edge
meas tran lo_below find vdiff at=$&lo_before
let thr_hi_mv = 500 * (hi_at + hi_below)
let thr_lo_mv = 500 * (lo_at + lo_below)
print thr_hi_mv thr_lo_mv

* read the selects while amp is high, at every time point
let amp_on = v(amp) gt vh
let p_on = v(dp) gt vh
let m_on = v(dm) gt vh
let z_on = v(dz) gt vh
let two_on = amp_on * (p_on * m_on + p_on * z_on + m_on * z_on)

* check every cycle: the wanted code 3 ns after amp rises and in its middle, no select after
* amp falls, no wrong select and never two selects while amp is high
let errors = 0
let select_errors = 0
let c = 1
while c lt 76
  let tedge = 100n * c + 10n
  let tsample = tedge - 2n
  let tvalid = tedge + 4.5n
  let tmid = tedge + 35n
  let toff = tedge + 75n
  let tend = tedge + 100n
  meas tran f find v(forces) at=$&tsample
  meas tran fp find v(fps) at=$&tsample
  meas tran fm find v(fms) at=$&tsample
  meas tran h find v(hi) at=$&tmid
  meas tran l find v(lo) at=$&tmid
  let forced = f gt 0.9
  let want_p = forced * (fp gt 0.9) + (1 - forced) * (h gt vh)
  let want_m = (1 - want_p) * (forced * (fm gt 0.9) + (1 - forced) * (l lt vh))
  let want_z = (1 - want_p) * (1 - want_m)
  let errors = errors + (h gt vh) * (l lt vh)
  foreach when tvalid tmid
    let tat = $when
    meas tran p find v(dp) at=$&tat
    meas tran m find v(dm) at=$&tat
    meas tran z find v(dz) at=$&tat
    let errors = errors + abs((p gt vh) - want_p) + abs((m gt vh) - want_m) + abs((z gt vh) - want_z)
  end
  meas tran p find v(dp) at=$&toff
  meas tran m find v(dm) at=$&toff
  meas tran z find v(dz) at=$&toff
  let errors = errors + (p gt vh) + (m gt vh) + (z gt vh)
  let wrong = amp_on * (p_on * (1 - want_p) + m_on * (1 - want_m) + z_on * (1 - want_z))
  meas tran wrong_time integ wrong from=$&tedge to=$&tend
  meas tran two_time integ two_on from=$&tedge to=$&tend
  let select_errors = select_errors + (wrong_time gt 0) + (two_time gt 0)
  let c = c + 1
end
let subadc_errors = errors
print subadc_errors select_errors

* delay from amp to each code output (-1 in cycle 1, 0 in cycle 69, +1 in cycle 70)
meas tran delay_m trig v(amp) val=0.9 rise=1 td=100n targ v(dm) val=0.9 rise=1 td=100n
meas tran delay_z trig v(amp) val=0.9 rise=1 td=6900n targ v(dz) val=0.9 rise=1 td=6900n
meas tran delay_p trig v(amp) val=0.9 rise=1 td=7000n targ v(dp) val=0.9 rise=1 td=7000n
compose delays values $&delay_m $&delay_z $&delay_p
let code_delay_ns = 1e9 * vecmax(delays)
print code_delay_ns

* ladder current and supply power over the run
meas tran iladder avg i(vrefp) from=100n to=7700n
let ladder_ua = -1e6 * iladder
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=100n to=7700n
let subadc_power_uw = 1e6 * pavg
print ladder_ua subadc_power_uw

* search stage 2's thresholds at each end of the common-mode band, on the same sub-ADC
* Each run holds -0.3 V, the lower and then the upper test level for a cycle each, first at the low
* common mode and then at the high one, so every comparator decides from a cycle that it decided low.
* The brackets reach further out than in, because a low input common mode raises both magnitudes. Six
* halvings of 192 mV leave 3 mV, the ramp's own step. A search that never moves one end of its bracket
* prints a value within 3 mV of that end, outside the window of the threshold rows.
let cm_low = stage2_cm_low
let cm_high = stage2_cm_high
set cm0 = "$&cm_low"
set cm1 = "$&cm_high"
set low0 = -0.294
set high0 = -0.102
set low1 = 0.102
set high1 = 0.294
set low2 = -0.294
set high2 = -0.102
set low3 = 0.102
set high3 = 0.294
set step = 1
repeat 6
  let middle = ($low0 + $high0) / 2
  set mid0 = "$&middle"
  let middle = ($low1 + $high1) / 2
  set mid1 = "$&middle"
  let middle = ($low2 + $high2) / 2
  set mid2 = "$&middle"
  let middle = ($low3 + $high3) / 2
  set mid3 = "$&middle"
  let level = $cm0 - 0.15
  set p0 = "$&level"
  let level = $cm0 + 0.15
  set n0 = "$&level"
  let level = $cm0 + $mid0 / 2
  set p1 = "$&level"
  let level = $cm0 - $mid0 / 2
  set n1 = "$&level"
  let level = $cm0 + $mid1 / 2
  set p2 = "$&level"
  let level = $cm0 - $mid1 / 2
  set n2 = "$&level"
  let level = $cm1 - 0.15
  set p3 = "$&level"
  let level = $cm1 + 0.15
  set n3 = "$&level"
  let level = $cm1 + $mid2 / 2
  set p4 = "$&level"
  let level = $cm1 - $mid2 / 2
  set n4 = "$&level"
  let level = $cm1 + $mid3 / 2
  set p5 = "$&level"
  let level = $cm1 - $mid3 / 2
  set n5 = "$&level"
  alter @vinp[pwl] = [ 0 $p0 100n $p0 100.2n $p1 200n $p1 200.2n $p2 300n $p2 300.2n $p3 400n $p3 400.2n $p4 500n $p4 500.2n $p5 ]
  alter @vinn[pwl] = [ 0 $n0 100n $n0 100.2n $n1 200n $n1 200.2n $n2 300n $n2 300.2n $n3 400n $n3 400.2n $n4 500n $n4 500.2n $n5 ]
  tran 2n 600n
  let vh = 0.5 * vecmax(v(vdd))
  meas tran r0 find v(lo) at=190n
  meas tran r1 find v(hi) at=290n
  meas tran r2 find v(lo) at=490n
  meas tran r3 find v(hi) at=590n
  if r0 gt vh
    set high0 = $mid0
  else
    set low0 = $mid0
  end
  if r1 gt vh
    set high1 = $mid1
  else
    set low1 = $mid1
  end
  if r2 gt vh
    set high2 = $mid2
  else
    set low2 = $mid2
  end
  if r3 gt vh
    set high3 = $mid3
  else
    set low3 = $mid3
  end
  echo "stage 2 search step $step of 6 at $cm0 and $cm1 V: lo $low0 $high0, hi $low1 $high1, lo $low2 $high2, hi $low3 $high3"
  let next = $step + 1
  set step = "$&next"
end

* thresholds at each end, and the one furthest from its nominal value
let thr2_lo_low_cm_mv = 500 * ($low0 + $high0)
let thr2_hi_low_cm_mv = 500 * ($low1 + $high1)
let thr2_lo_high_cm_mv = 500 * ($low2 + $high2)
let thr2_hi_high_cm_mv = 500 * ($low3 + $high3)
print thr2_lo_low_cm_mv thr2_hi_low_cm_mv thr2_lo_high_cm_mv thr2_hi_high_cm_mv
let thr2_lo_mv = thr2_lo_low_cm_mv
if abs(thr2_lo_high_cm_mv + 150) gt abs(thr2_lo_low_cm_mv + 150)
  let thr2_lo_mv = thr2_lo_high_cm_mv
end
let thr2_hi_mv = thr2_hi_low_cm_mv
if abs(thr2_hi_high_cm_mv - 150) gt abs(thr2_hi_low_cm_mv - 150)
  let thr2_hi_mv = thr2_hi_high_cm_mv
end
print thr2_hi_mv thr2_lo_mv
.endc

.end

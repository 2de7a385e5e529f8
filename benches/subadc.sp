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
+ 0n {0.9-0.1500*ramp} 10n {0.9-0.1500*ramp} 510n {0.9-0.0930*ramp} 2910n {0.9-0.0570*ramp} 3810n {0.9+0.0570*ramp} 6210n {0.9+0.0930*ramp}
+ 6710n {0.9+0.1500*ramp} 6800n {0.9+0.1500*ramp} 6800.2n {0.9+0.1250*ramp} 7000n {0.9+0.1250*ramp} 7000.2n {0.9-0.1250*ramp} 7300n {0.9-0.1250*ramp}
+ 7300.2n {0.9+0.1250*ramp} 7400n {0.9+0.1250*ramp} 7400.2n 0.9 7700n 0.9)
vinn inns 0 pwl(
+ 0n {0.9+0.1500*ramp} 10n {0.9+0.1500*ramp} 510n {0.9+0.0930*ramp} 2910n {0.9+0.0570*ramp} 3810n {0.9-0.0570*ramp} 6210n {0.9-0.0930*ramp}
+ 6710n {0.9-0.1500*ramp} 6800n {0.9-0.1500*ramp} 6800.2n {0.9-0.1250*ramp} 7000n {0.9-0.1250*ramp} 7000.2n {0.9+0.1250*ramp} 7300n {0.9+0.1250*ramp}
+ 7300.2n {0.9-0.1250*ramp} 7400n {0.9-0.1250*ramp} 7400.2n 0.9 7700n 0.9)

* levels at 1 mV beyond each comparator's own threshold, zero during the ramp
* A threshold is the input difference at which the comparator flips in its cycle, found by bisection,
* so it holds the ladder taps, the kickback and the comparator's own offset. 1 mV of overdrive is 1 mV
* of input difference beyond it.
* The five cycles are -0.3 V, lo rising, hi rising, hi falling and lo falling, so that each
* decision flips its SR latch.
.param ramp=1 trial=0 lo_up=-0.15 hi_up=0.15 hi_down=0.15 lo_down=-0.15
vtrialp inpt inps pwl(0n {-0.15*trial} 100n {-0.15*trial} 100.2n {lo_up*trial/2} 200n {lo_up*trial/2}
+ 200.2n {hi_up*trial/2} 300n {hi_up*trial/2} 300.2n {hi_down*trial/2} 400n {hi_down*trial/2}
+ 400.2n {lo_down*trial/2})
vtrialn innt inns pwl(0n {0.15*trial} 100n {0.15*trial} 100.2n {-lo_up*trial/2} 200n {-lo_up*trial/2}
+ 200.2n {-hi_up*trial/2} 300n {-hi_up*trial/2} 300.2n {-hi_down*trial/2} 400n {-hi_down*trial/2}
+ 400.2n {-lo_down*trial/2})
rinp inpt inp 100
rinn innt inn 100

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

.save v(inps) v(inns) v(forces) v(fps) v(fms) v(lat) v(amp) v(dp) v(dm) v(dz) v(hi) v(lo) i(vsup) v(vdd) i(vrefp)
.save v(xdut.hi_above) v(xdut.lo_above)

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
print subadc_errors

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

* find the threshold of each comparator in the five-cycle sequence by bisection
* The ramp brackets each threshold within 3 mV, but the sequence can move a threshold just out of the
* step where the ramp found it, so the bracket is widened by 1.5 mV a side and four halvings leave
* 0.375 mV. A threshold that stays outside the widened bracket fails the delay rows.
* Shell variables carry the brackets from one run to the next, because each run has its own plot.
let bound = lo_below - 1.5m
set low0 = "$&bound"
set low3 = "$&bound"
set start_low0 = "$&bound"
let bound = lo_at + 1.5m
set high0 = "$&bound"
set high3 = "$&bound"
set start_high0 = "$&bound"
let bound = hi_below - 1.5m
set low1 = "$&bound"
set low2 = "$&bound"
set start_low1 = "$&bound"
let bound = hi_at + 1.5m
set high1 = "$&bound"
set high2 = "$&bound"
set start_high1 = "$&bound"
set select_so_far = "$&select_errors"
alterparam ramp=0
alterparam trial=1
set step = 1
repeat 4
  let middle = ($low0 + $high0) / 2
  set mid0 = "$&middle"
  let middle = ($low1 + $high1) / 2
  set mid1 = "$&middle"
  let middle = ($low2 + $high2) / 2
  set mid2 = "$&middle"
  let middle = ($low3 + $high3) / 2
  set mid3 = "$&middle"
  alterparam lo_up=$mid0
  alterparam hi_up=$mid1
  alterparam hi_down=$mid2
  alterparam lo_down=$mid3
  reset
  tran 2n 460n
  let vh = 0.5 * vecmax(v(vdd))
  meas tran r0 find v(xdut.lo_above) at=150n
  meas tran r1 find v(xdut.hi_above) at=250n
  meas tran r2 find v(xdut.hi_above) at=350n
  meas tran r3 find v(xdut.lo_above) at=450n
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
  echo "bisection step $step of 4: lo $low0 $high0, hi $low1 $high1, hi $low2 $high2, lo $low3 $high3"
  let next = $step + 1
  set step = "$&next"
end

* set 1 mV of overdrive from the middle of each final bracket: lo rising, hi rising, hi falling, lo falling
let level0 = ($low0 + $high0) / 2 + 1m
let level1 = ($low1 + $high1) / 2 + 1m
let level2 = ($low2 + $high2) / 2 - 1m
let level3 = ($low3 + $high3) / 2 - 1m
alterparam lo_up=$&level0
alterparam hi_up=$&level1
alterparam hi_down=$&level2
alterparam lo_down=$&level3
reset
tran 2n 500n
echo "simulated the 1 mV decisions"
let vh = 0.5 * vecmax(v(vdd))

* time lat to the SR latch output, and amp to the select, in each 1 mV cycle
* A decision or select that never comes counts as 1 us.
let worst_decision = 0
let worst_late = 0
let select_failures = 0
let k = 0
while k lt 4
  let tedge = 100n * k + 105n
  let tend = tedge + 50n
  let decision = 1u
  let late = 1u
  meas tran lat_at when v(lat)=$&vh rise=1 from=$&tedge
  meas tran amp_at when v(amp)=$&vh rise=1 from=$&tedge
  if (k eq 0) or (k eq 3)
    meas tran out_start find v(lo) at=$&tedge
    meas tran out_end find v(lo) at=$&tend
    let flipped = ((out_end gt vh) eq (k eq 0)) and ((out_start gt vh) ne (k eq 0))
    if flipped
      meas tran out_at when v(lo)=$&vh cross=1 from=$&tedge to=$&tend
      let decision = out_at - lat_at
    end
  else
    meas tran out_start find v(hi) at=$&tedge
    meas tran out_end find v(hi) at=$&tend
    let flipped = ((out_end gt vh) eq (k eq 1)) and ((out_start gt vh) ne (k eq 1))
    if flipped
      meas tran out_at when v(hi)=$&vh cross=1 from=$&tedge to=$&tend
      let decision = out_at - lat_at
    end
  end
  if k eq 1
    meas tran sel_end find v(dp) at=$&tend
    if sel_end gt vh
      meas tran sel_at when v(dp)=$&vh rise=1 from=$&tedge to=$&tend
      let late = sel_at - amp_at
    end
  end
  if k eq 3
    meas tran sel_end find v(dm) at=$&tend
    if sel_end gt vh
      meas tran sel_at when v(dm)=$&vh rise=1 from=$&tedge to=$&tend
      let late = sel_at - amp_at
    end
  end
  if (k eq 0) or (k eq 2)
    meas tran sel_end find v(dz) at=$&tend
    if sel_end gt vh
      meas tran sel_at when v(dz)=$&vh rise=1 from=$&tedge to=$&tend
      let late = sel_at - amp_at
    end
  end
  let select_failures = select_failures + (late gt 0.5u)
  let worst_decision = (decision gt worst_decision) * decision + (decision le worst_decision) * worst_decision
  let worst_late = (late gt worst_late) * late + (late le worst_late) * worst_late
  let k = k + 1
end
let stuck = ($low0 eq $start_low0) + ($high0 eq $start_high0) + ($low3 eq $start_low0)
let stuck = stuck + ($high3 eq $start_high0) + ($low1 eq $start_low1) + ($high1 eq $start_high1)
let stuck = stuck + ($low2 eq $start_low1) + ($high2 eq $start_high1)
if stuck gt 0
  echo "a threshold lies outside its bisection bracket"
  let worst_decision = 1u
  let worst_late = 1u
end
let decision_delay_ns = 1e9 * worst_decision
let select_late_ns = 1e9 * worst_late
print decision_delay_ns select_late_ns

* count wrong or double selects in the 1 mV cycles, whose codes are -1, 0, +1, 0, -1
let amp_on = v(amp) gt vh
let p_on = v(dp) gt vh
let m_on = v(dm) gt vh
let z_on = v(dz) gt vh
let two_on = amp_on * (p_on * m_on + p_on * z_on + m_on * z_on)
let in_first = time lt 100n
let in_plus = (time gt 200n) * (time lt 300n)
let in_last = time gt 400n
let wrong = amp_on * (p_on * (1 - in_plus) + m_on * (1 - in_first - in_last) + z_on * (in_first + in_plus + in_last))
meas tran wrong_time integ wrong from=0n to=500n
meas tran two_time integ two_on from=0n to=500n
let select_errors = $select_so_far + select_failures + (wrong_time gt 0) + (two_time gt 0)
print select_errors
.endc

.end

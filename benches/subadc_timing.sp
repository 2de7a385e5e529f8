* Sinpa sub-ADC decision and select timing at 1 mV of overdrive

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

* five cycles: -0.3 V, lo rising, hi rising, hi falling and lo falling
* Each decision flips its SR latch. A threshold is the input difference at which the comparator flips in its
* cycle, found by bisection, so it holds the ladder taps, the kickback and the comparator's own offset.
* 1 mV of overdrive is 1 mV of input difference beyond it.
.param lo_up=-0.15 hi_up=0.15 hi_down=0.15 lo_down=-0.15
vinp inps 0 pwl(0n 0.75 100n 0.75 100.2n {0.9+lo_up/2} 200n {0.9+lo_up/2}
+ 200.2n {0.9+hi_up/2} 300n {0.9+hi_up/2} 300.2n {0.9+hi_down/2} 400n {0.9+hi_down/2}
+ 400.2n {0.9+lo_down/2})
vinn inns 0 pwl(0n 1.05 100n 1.05 100.2n {0.9-lo_up/2} 200n {0.9-lo_up/2}
+ 200.2n {0.9-hi_up/2} 300n {0.9-hi_up/2} 300.2n {0.9-hi_down/2} 400n {0.9-hi_down/2}
+ 400.2n {0.9-lo_down/2})
rinp inps inp 100
rinn inns inn 100

* free codes
vforce forces 0 0
rforce forces force 100
rfp forces fp 100
rfm forces fm 100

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

.save v(inps) v(inns) v(lat) v(amp) v(dp) v(dm) v(dz) v(hi) v(lo) v(vdd)
.save v(xdut.hi_above) v(xdut.lo_above)

.control
set num_threads=1

* search each threshold within 30 mV of its nominal value, lo rising, hi rising, hi falling, lo falling
* The bracket is the window of the threshold rows, and eight halvings leave 0.23 mV. A search that ends
* on an edge of its bracket fails both delay rows.
* Shell variables carry the brackets from one run to the next, because each run has its own plot.
set low0 = -0.18
set high0 = -0.12
set low1 = 0.12
set high1 = 0.18
set low2 = 0.12
set high2 = 0.18
set low3 = -0.18
set high3 = -0.12
set step = 1
repeat 8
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
  echo "bisection step $step of 8: lo $low0 $high0, hi $low1 $high1, hi $low2 $high2, lo $low3 $high3"
  let next = $step + 1
  set step = "$&next"
end

* set 1 mV of overdrive from the middle of each final bracket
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

* reject a search that ended on an edge of its bracket
let stuck = ($low0 eq -0.18) + ($high0 eq -0.12) + ($low3 eq -0.18) + ($high3 eq -0.12)
let stuck = stuck + ($low1 eq 0.12) + ($high1 eq 0.18) + ($low2 eq 0.12) + ($high2 eq 0.18)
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
let overdrive_select_errors = select_failures + (wrong_time gt 0) + (two_time gt 0)
print overdrive_select_errors
.endc

.end

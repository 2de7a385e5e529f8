* Sinpa bias start-up on a fast and a slow supply ramp

.include ../ip/sinpa_bias.spice

.csparam vdd_nominal = {vdd}

* supplies, 1 us and 100 us ramps through 10 ohm
vfast sfast 0 pwl(0 0 1u {vdd})
rfast sfast vddfast 10
vslow sslow 0 pwl(0 0 100u {vdd})
rslow sslow vddslow 10

* generators under test
xfast vddfast 0 ofast sinpa_bias
xslow vddslow 0 oslow sinpa_bias

* loads: the amplifier's bias diode (xmbias), through ammeters
vmfast ofast lfast 0
xlfast lfast lfast 0 0 sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
vmslow oslow lslow 0
xlslow lslow lslow 0 0 sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

.control
set num_threads=1
save time v(sfast) v(sslow) i(vmfast) i(vmslow) i(vfast) i(vslow) v(xfast.kick) v(xslow.kick)
tran 20n 140u

* final values over the last 10 us
meas tran ifast_end avg i(vmfast) from=130u to=140u
meas tran islow_end avg i(vmslow) from=130u to=140u
meas tran idd_fast avg i(vfast) from=130u to=140u
meas tran kick_fast avg v(xfast.kick) from=130u to=140u
meas tran kick_slow avg v(xslow.kick) from=130u to=140u

* supply at 90%, first sample at or above the threshold
let threshold = 0.9 * vdd_nominal
let t90_fast = vecmin(time + 1 * (v(sfast) lt threshold))
let t90_slow = vecmin(time + 1 * (v(sslow) lt threshold))

* last sample outside the 5% band around the final current
let tout_fast = vecmax(time * (abs(i(vmfast) - ifast_end) gt 0.05 * abs(ifast_end)))
let tout_slow = vecmax(time * (abs(i(vmslow) - islow_end) gt 0.05 * abs(islow_end)))

* report only what was measured
* A copy whose supply never reached 90% or whose current stayed below 0.1 uA
* prints no start time, so the start_us figure is missing and fails.
let ok_fast = (t90_fast lt 1) and (abs(ifast_end) gt 1e-7)
let ok_slow = (t90_slow lt 1) and (abs(islow_end) gt 1e-7)
let iref_fast_ua = 1e6 * ifast_end
let iref_slow_ua = 1e6 * islow_end
let iref_ua = (iref_fast_ua lt iref_slow_ua) * iref_fast_ua + (iref_fast_ua ge iref_slow_ua) * iref_slow_ua
let idd_ua = -1e6 * idd_fast
print iref_fast_ua iref_slow_ua iref_ua idd_ua kick_fast kick_slow
let t90_fast_us = 1e6 * t90_fast
let t90_slow_us = 1e6 * t90_slow
let settled_fast_us = 1e6 * tout_fast
let settled_slow_us = 1e6 * tout_slow
print t90_fast_us t90_slow_us settled_fast_us settled_slow_us
if ok_fast
  let start_fast_us = 1e6 * (abs(tout_fast - t90_fast) + tout_fast - t90_fast) / 2
  print start_fast_us
end
if ok_slow
  let start_slow_us = 1e6 * (abs(tout_slow - t90_slow) + tout_slow - t90_slow) / 2
  print start_slow_us
end
if ok_fast and ok_slow
  let start_us = (start_fast_us gt start_slow_us) * start_fast_us + (start_fast_us le start_slow_us) * start_slow_us
  print start_us
end
.endc

.end

* Sinpa comparator decision and delay

.include ../ip/sinpa_comparator.spice

* supply and reference pair at +0.15 V
vsup vdd 0 {vdd}
vrp rps 0 0.975
rrp rps refp 10
crp refp 0 100p
vrn rns 0 0.825
rrn rns refn 10
crn refn 0 100p

* latch clock, 10 MHz, high in the second half of each cycle
vclk clks 0 pulse(0 {vdd} 49.9n 200p 200p 49.8n 100n)
rclk clks clk 50

* differential input, 0.15 V plus the overdrive of each cycle
* overdrives -100, +1, -1, +1, -1, +10, -10, +100, -100, +450, -750 mV
vinp inps 0 pwl(0 0.8750
+ 109.9n 0.8750 110.1n 0.9755 209.9n 0.9755 210.1n 0.9745 309.9n 0.9745 310.1n 0.9755
+ 409.9n 0.9755 410.1n 0.9745 509.9n 0.9745 510.1n 0.9800 609.9n 0.9800 610.1n 0.9700
+ 709.9n 0.9700 710.1n 1.0250 809.9n 1.0250 810.1n 0.9250 909.9n 0.9250 910.1n 1.2000
+ 1009.9n 1.2000 1010.1n 0.6000)
vinn inns 0 pwl(0 0.9250
+ 109.9n 0.9250 110.1n 0.8245 209.9n 0.8245 210.1n 0.8255 309.9n 0.8255 310.1n 0.8245
+ 409.9n 0.8245 410.1n 0.8255 509.9n 0.8255 510.1n 0.8200 609.9n 0.8200 610.1n 0.8300
+ 709.9n 0.8300 710.1n 0.7750 809.9n 0.7750 810.1n 0.8750 909.9n 0.8750 910.1n 0.6000
+ 1009.9n 0.6000 1010.1n 1.2000)
rinp inps inp 100
rinn inns inn 100

xdut vdd 0 inp inn refp refn clk outp outn above below sinpa_comparator

* next stage, one encoder gate on each output
xlpn lp outp 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlpp lp outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlnn ln outn 0 0 sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xlnp ln outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.save v(clk) v(outp) v(outn) i(vsup) v(vdd) v(inp) v(inn) v(inps) v(inns)

.control
set num_threads=1
tran 20p 1200n

* measure the decision delay at 1 mV overdrive, both signs
meas tran delay1 trig v(clk) val=0.9 rise=2 targ v(outp) val=0.9 td=150n rise=1
meas tran delay2 trig v(clk) val=0.9 rise=3 targ v(outn) val=0.9 td=250n rise=1
meas tran delay3 trig v(clk) val=0.9 rise=4 targ v(outp) val=0.9 td=350n rise=1
meas tran delay4 trig v(clk) val=0.9 rise=5 targ v(outn) val=0.9 td=450n rise=1
compose delays values $&delay1 $&delay2 $&delay3 $&delay4
let comp_delay_ns = 1e9 * vecmax(delays)
print comp_delay_ns

* check each decision while evaluating and while held
compose expected values 0 1 0 1 0 1 0 1 0 1 0
let errors = 0
let k = 0
while k lt 11
  let tlate = 100n * k + 95n
  let thold = 100n * k + 145n
  meas tran late find v(outp) at=$&tlate
  meas tran held find v(outp) at=$&thold
  let want = expected[k]
  if abs((late gt 0.9) - want) gt 0.5
    let errors = errors + 1
  end
  if abs((held gt 0.9) - want) gt 0.5
    let errors = errors + 1
  end
  let k = k + 1
end
let comp_errors = errors
print comp_errors

* differential kickback at the inputs, behind the 100 ohm sources
let kick = abs(v(inp) - v(inn) - v(inps) + v(inns))
meas tran kick_peak max kick from=100n to=1200n
let comp_kickback_mv = 1e3 * kick_peak
print comp_kickback_mv

* average supply power
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=100n to=1100n
let comp_power_uw = 1e6 * pavg
print comp_power_uw
.endc

.end

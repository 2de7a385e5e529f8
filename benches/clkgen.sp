* Sinpa clock generator phases under load

.include ../ip/sinpa_comparator.spice
.include ../ip/sinpa_subadc.spice
.include ../ip/sinpa_clkgen.spice

* supply, common mode and 10 MHz clock
vsup vdd 0 {vdd}
vcms cms 0 0.9
rcm cms cm 10
ccm cm 0 100p
vclk clks 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
rclk clks clk 50

xdut vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 lat1 lat2 sinpa_clkgen

* switch gate loads, about 150 fF a line (0.86 fF/um NMOS, 0.62 fF/um PMOS gate)
xlph1 cm ph1 cm 0 sky130_fd_pr__nfet_01v8 w=170 l=0.15 ad=49.3 as=49.3 pd=340.6 ps=340.6
xlph1e cm ph1e cm 0 sky130_fd_pr__nfet_01v8 w=170 l=0.15 ad=49.3 as=49.3 pd=340.6 ps=340.6
xlph2 cm ph2 cm 0 sky130_fd_pr__nfet_01v8 w=170 l=0.15 ad=49.3 as=49.3 pd=340.6 ps=340.6
xlph2e cm ph2e cm 0 sky130_fd_pr__nfet_01v8 w=170 l=0.15 ad=49.3 as=49.3 pd=340.6 ps=340.6
xlph1b cm ph1b cm vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6
xlph1eb cm ph1eb cm vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6
xlph2b cm ph2b cm vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6
xlph2eb cm ph2eb cm vdd sky130_fd_pr__pfet_01v8 w=240 l=0.15 ad=69.6 as=69.6 pd=480.6 ps=480.6

* tail select loads, about 50 fF
xlsel1 cm sel1 cm 0 sky130_fd_pr__nfet_01v8 w=58 l=0.15 ad=16.8 as=16.8 pd=116.6 ps=116.6
xlsel2 cm sel2 cm 0 sky130_fd_pr__nfet_01v8 w=58 l=0.15 ad=16.8 as=16.8 pd=116.6 ps=116.6

* each latch clock drives its sub-ADC, whose encoder also takes the amplifying phase
* The sub-ADCs have their own supply, so the power figure stays the clock generator's.
vsubs vdds 0 {vdd}
vrefp refps 0 1.2
rrefp refps refp 10
crefp refp 0 100p
vrefn refns 0 0.6
rrefn refns refn 10
crefn refn 0 100p
xsub1 vdds 0 cm cm refp refn lat1 ph1 0 0 0 d1p d1m d1z hi1 lo1 sinpa_subadc
xsub2 vdds 0 cm cm refp refn lat2 ph2 0 0 0 d2p d2m d2z hi2 lo2 sinpa_subadc

.save v(clk) v(ph1) v(ph1b) v(ph1e) v(ph1eb) v(ph2) v(ph2b) v(ph2e) v(ph2eb) v(sel1) v(sel2) v(lat1) v(lat2) i(vsup) v(vdd)

.control
set num_threads=1
tran 50p 300n

* phase edges in the second cycle, at half the supply
let half = 0.5 * v(vdd)[0]
meas tran ph1_up when v(ph1)=half rise=1 td=100n
meas tran ph1_down when v(ph1)=half fall=1 td=100n
meas tran ph2_up when v(ph2)=half rise=1 td=150n
meas tran ph2_end when v(ph2)=half fall=1 td=100n
meas tran ph2_down when v(ph2)=half fall=1 td=200n
meas tran ph1e_up when v(ph1e)=half rise=1 td=100n
meas tran ph1e_down when v(ph1e)=half fall=1 td=100n
meas tran ph2e_up when v(ph2e)=half rise=1 td=150n
meas tran ph2e_down when v(ph2e)=half fall=1 td=100n
meas tran ph1b_down when v(ph1b)=half fall=1 td=100n
meas tran ph1b_up when v(ph1b)=half rise=1 td=100n
meas tran ph2b_down when v(ph2b)=half fall=1 td=150n
meas tran ph2b_up when v(ph2b)=half rise=1 td=100n
meas tran sel1_down when v(sel1)=half fall=1 td=150n
meas tran sel1_up when v(sel1)=half rise=1 td=100n
meas tran sel2_down when v(sel2)=half fall=1 td=100n
meas tran sel2_up when v(sel2)=half rise=1 td=100n
meas tran lat1_up when v(lat1)=half rise=1 td=100n
meas tran lat1_down when v(lat1)=half fall=1 td=150n
meas tran lat2_up when v(lat2)=half rise=1 td=150n
meas tran lat2_down when v(lat2)=half fall=1 td=100n

* widths, gaps and leads
let ph1_ns = 1e9 * (ph1_down - ph1_up)
let ph2_ns = 1e9 * (ph2_down - ph2_up)
let gap12_ns = 1e9 * (ph2_up - ph1_down)
let gap21_ns = 1e9 * (ph1_up - ph2_end)
let lead1_ns = 1e9 * (ph1_down - ph1e_down)
let lead2_ns = 1e9 * (ph2_end - ph2e_down)
print ph1_ns ph2_ns gap12_ns gap21_ns lead1_ns lead2_ns

* early phases rise with their phases, complements align
let skew_e1 = abs(ph1e_up - ph1_up)
let skew_e2 = abs(ph2e_up - ph2_up)
let skew_b1 = abs(ph1b_down - ph1_up)
let skew_b2 = abs(ph1b_up - ph1_down)
let skew_b3 = abs(ph2b_down - ph2_up)
let skew_b4 = abs(ph2b_up - ph2_end)
compose skews values $&skew_e1 $&skew_e2 $&skew_b1 $&skew_b2 $&skew_b3 $&skew_b4
let skew_ps = 1e12 * vecmax(skews)
print skew_ps

* tail selects overlap by the gaps
let sel_overlap12_ns = 1e9 * (sel1_down - sel2_up)
let sel_overlap21_ns = 1e9 * (sel2_down - sel1_up)
print sel_overlap12_ns sel_overlap21_ns

* latch clocks follow the early phases
let lat1_after_ns = 1e9 * (lat1_up - ph2e_down)
let lat2_after_ns = 1e9 * (lat2_up - ph1e_down)
let lat1_end_ns = 1e9 * (lat1_down - ph2e_up)
let lat2_end_ns = 1e9 * (lat2_down - ph1e_up)
print lat1_after_ns lat2_after_ns lat1_end_ns lat2_end_ns

* 10 to 90 percent edges of every loaded line
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
let edge_max = 0
foreach line ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2
  meas tran rise_t trig v($line) val=low rise=1 td=100n targ v($line) val=high rise=1 td=100n
  meas tran fall_t trig v($line) val=high fall=1 td=100n targ v($line) val=low fall=1 td=100n
  compose edges values $&edge_max $&rise_t $&fall_t
  let edge_max = vecmax(edges)
end
let edge_ns = 1e9 * edge_max
print edge_ns

* count figures outside their windows
let clkgen_errors = (gap12_ns lt 1) + (gap12_ns gt 3) + (gap21_ns lt 1) + (gap21_ns gt 3)
let clkgen_errors = clkgen_errors + (lead1_ns lt 0.5) + (lead1_ns gt 1) + (lead2_ns lt 0.5) + (lead2_ns gt 1)
let clkgen_errors = clkgen_errors + (edge_ns gt 0.3) + (skew_ps gt 100)
let clkgen_errors = clkgen_errors + (lat1_after_ns lt 0) + (lat2_after_ns lt 0) + (lat1_end_ns lt 0) + (lat2_end_ns lt 0)
print clkgen_errors

* average supply power over two cycles
let psup = -v(vdd) * i(vsup)
meas tran pavg avg psup from=100n to=300n
let clkgen_power_uw = 1e6 * pavg
print clkgen_power_uw
.endc

.end

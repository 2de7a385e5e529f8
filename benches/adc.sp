* Sinpa converter from power-up: calibration, then a ramp

.include ../ip/sinpa_frontend.spice
.include ../ip/sinpa_routes.spice
.include ../ip/sinpa_core.spice
.include ../ip/sinpa_subadc.spice

* reset release 0.5 us after the supply ramp; the run ends 7.2 us after it, past calibration and the ramp
.param tramp=0.5u trst=1u vcmi=0.95

* supply ramp and decoupling
vsupply vdd_source 0 pwl(0 0 {tramp} {vdd})
rsupply vdd_source vdd 0.5
csupply vdd 0 1n

* references, 10 ohm and 100 pF each
vrefp refp_source 0 1.2
rrefp refp_source refp 10
crefp refp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source refn 10
crefn refn 0 100p
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10
cvcm vcm 0 100p
vvcmi vcmi_source 0 {vcmi}
rvcmi vcmi_source vcmi 10
cvcmi vcmi 0 100p

* converter clock through 50 ohm, and the logic clock 25 ns behind it
vclk clk_source 0 pulse(0 {vdd} 0 200p 200p 49.8n 100n)
rclk clk_source clk 50
vclkq clkq 0 pulse(0 1 25n 200p 200p 49.8n 100n)
vrst rstn 0 pwl(0 0 {trst} 0 {trst + 200p} 1)

* input: the calibration level, then a 1 V ramp over 16 conversions, 100 ohm a side
bind vind 0 v = v(done) > 0.5 ? -0.5 + v(ramp) : (v(level) > 0.5 ? 0.1 : -0.1)
bramp 0 ramp i = v(done) > 0.5 ? 0.625e6 : 0
cramp ramp 0 1
rramp ramp 0 1e12
binp vinp_source 0 v = 0.9 + v(vind) / 2
binn vinn_source 0 v = 0.9 - v(vind) / 2
rinp vinp_source vinp 100
rinn vinn_source vinn 100

* front end
xfrontend vdd 0 vinp vinn refp refn vcm vcmi clk force1 f1p f1m force2 f2p f2m hi1 lo1 hi2 lo2 resp resn sinpa_frontend

* back end: two 50 fF units a side sample the output in ph2 through kit switches, bottom plate first;
* LVT transmission gates as in the stage 2 MDAC, because regular-threshold ones barely turn on at ss, 1.62 V.
* Their gates sit on the front end's own phase nets, as the back end's first stage would, so the clock
* generator drives their load. Fixed bench pulses started sampling before stage 2 had frozen its sample at
* the fast corners.
xbacknp resp xfrontend.ph2 backp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbackpp resp xfrontend.ph2b backp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbackp1 backp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbackp2 backp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbottomnp bottomp xfrontend.ph2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottompp bottomp xfrontend.ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbacknn resn xfrontend.ph2 backn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbackpn resn xfrontend.ph2b backn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbackn1 backn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbackn2 backn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbottomnn bottomn xfrontend.ph2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottompn bottomn xfrontend.ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ideal 8-bit quantizer of the held value
* A bench track-and-hold follows the differential top-plate voltage while clk is low and holds it as clk rises,
* 3 to 4 ns before the bottom plates open, when the output has settled. Its code is latched as ph1 rises. A
* hold on the falling ph2e itself closed at the first time point after its threshold, after the switches had
* started to turn off, and read both weights 0.5% to 1.6% high depending on the time grid.
etrack track 0 backp backn 1
bhold_control hold_control 0 v = 0.5 * v(vdd) - v(clk_source)
shold track held hold_control 0 hold_switch
.model hold_switch sw(vt=0 vh=0.01 ron=100 roff=1e15)
chold held 0 10f

* Copy the held value through a buffer into a second hold while clk is high, so the code changes once a
* period. A code that followed the tracking value switched many times a period, and those steps cost about
* 15% of the run in extra Newton iterations. Without the buffer the two holds shared their charge, and the
* weights read 7.5% low.
ebuffer buffered 0 held 0 1
bcopy_control copy_control 0 v = v(clk_source) - 0.5 * v(vdd)
scopy buffered frozen copy_control 0 hold_switch
cfrozen frozen 0 10f
bcode code 0 v = max(0, min(255, floor((v(frozen) + 0.6) * 256 / 1.2)))
bbit0 bit0 0 v = floor(v(code) / 1) - 2 * floor(v(code) / 2)
bbit1 bit1 0 v = floor(v(code) / 2) - 2 * floor(v(code) / 4)
bbit2 bit2 0 v = floor(v(code) / 4) - 2 * floor(v(code) / 8)
bbit3 bit3 0 v = floor(v(code) / 8) - 2 * floor(v(code) / 16)
bbit4 bit4 0 v = floor(v(code) / 16) - 2 * floor(v(code) / 32)
bbit5 bit5 0 v = floor(v(code) / 32) - 2 * floor(v(code) / 64)
bbit6 bit6 0 v = floor(v(code) / 64) - 2 * floor(v(code) / 128)
bbit7 bit7 0 v = floor(v(code) / 128) - 2 * floor(v(code) / 256)

* bridges into the logic
.model analog_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model supply_in adc_bridge(in_low=0.9 in_high=0.9 rise_delay=10p fall_delay=10p)
aclock [clkq rstn] [clkq_d rstn_d] analog_in
adecide [hi1 lo1 hi2 lo2] [hi1_d lo1_d hi2_d lo2_d] supply_in
abits [bit7 bit6 bit5 bit4 bit3 bit2 bit1 bit0] [bit7_t bit6_t bit5_t bit4_t bit3_t bit2_t bit1_t bit0_t] analog_in
ehold holdclock 0 xfrontend.ph1 0 1
ahold [holdclock] [hold_d] supply_in
.model latch d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=10p fall_delay=10p)
alatch0 bit0_t hold_d null null bit0_d null latch
alatch1 bit1_t hold_d null null bit1_d null latch
alatch2 bit2_t hold_d null null bit2_d null latch
alatch3 bit3_t hold_d null null bit3_d null latch
alatch4 bit4_t hold_d null null bit4_d null latch
alatch5 bit5_t hold_d null null bit5_d null latch
alatch6 bit6_t hold_d null null bit6_d null latch
alatch7 bit7_t hold_d null null bit7_d null latch

* logic in Icarus
alogic [clkq_d rstn_d hi1_d lo1_d hi2_d lo2_d bit7_d bit6_d bit5_d bit4_d bit3_d bit2_d bit1_d bit0_d]
+ [w1_11 w1_10 w1_9 w1_8 w1_7 w1_6 w1_5 w1_4 w1_3 w1_2 w1_1 w1_0
+ w2_11 w2_10 w2_9 w2_8 w2_7 w2_6 w2_5 w2_4 w2_3 w2_2 w2_1 w2_0
+ dout_11 dout_10 dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0
+ done_d level_d force1_d f1p_d f1m_d force2_d f2p_d f2m_d] sinpa_logic
.model sinpa_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sinpa_logic.vvp"] delay=100p

* logic outputs: forces drive the sub-ADCs with real edges, the rest are read by the bench
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.model bench_out dac_bridge(out_low=0 out_high=1 t_rise=100p t_fall=100p)
aforce [force1_d f1p_d f1m_d force2_d f2p_d f2m_d] [force1 f1p f1m force2 f2p f2m] logic_out
aflags [done_d level_d] [done level] bench_out
aw1 [w1_11 w1_10 w1_9 w1_8 w1_7 w1_6 w1_5 w1_4 w1_3 w1_2 w1_1 w1_0] [w1_a11 w1_a10 w1_a9 w1_a8 w1_a7 w1_a6 w1_a5 w1_a4 w1_a3 w1_a2 w1_a1 w1_a0] bench_out
bw1 w1 0 v = 1 * v(w1_a0) + 2 * v(w1_a1) + 4 * v(w1_a2) + 8 * v(w1_a3) + 16 * v(w1_a4) + 32 * v(w1_a5) + 64 * v(w1_a6) + 128 * v(w1_a7) + 256 * v(w1_a8) + 512 * v(w1_a9) + 1024 * v(w1_a10) + 2048 * v(w1_a11)
aw2 [w2_11 w2_10 w2_9 w2_8 w2_7 w2_6 w2_5 w2_4 w2_3 w2_2 w2_1 w2_0] [w2_a11 w2_a10 w2_a9 w2_a8 w2_a7 w2_a6 w2_a5 w2_a4 w2_a3 w2_a2 w2_a1 w2_a0] bench_out
bw2 w2 0 v = 1 * v(w2_a0) + 2 * v(w2_a1) + 4 * v(w2_a2) + 8 * v(w2_a3) + 16 * v(w2_a4) + 32 * v(w2_a5) + 64 * v(w2_a6) + 128 * v(w2_a7) + 256 * v(w2_a8) + 512 * v(w2_a9) + 1024 * v(w2_a10) + 2048 * v(w2_a11)
adout [dout_11 dout_10 dout_9 dout_8 dout_7 dout_6 dout_5 dout_4 dout_3 dout_2 dout_1 dout_0] [dout_a11 dout_a10 dout_a9 dout_a8 dout_a7 dout_a6 dout_a5 dout_a4 dout_a3 dout_a2 dout_a1 dout_a0] bench_out
bdout dout 0 v = 1 * v(dout_a0) + 2 * v(dout_a1) + 4 * v(dout_a2) + 8 * v(dout_a3) + 16 * v(dout_a4) + 32 * v(dout_a5) + 64 * v(dout_a6) + 128 * v(dout_a7) + 256 * v(dout_a8) + 512 * v(dout_a9) + 1024 * v(dout_a10) + 2048 * v(dout_a11)

* residue and output common mode
bresd resd 0 v = v(resp) - v(resn)
boutcm outcm 0 v = (v(resp) + v(resn)) / 2

* Relax reltol to the default here: 1e-4 doubles the run, and 1e-3 of the output is a quarter of a back-end LSB.
.option reltol=1e-3

.control
save clk clkq rstn done dout w1 w2 vind resd outcm i(vsupply) i(vrefp) i(vrefn) i(vvcm) i(vvcmi)
* Allow twice the truncation error that XSPICE devices leave (trtol 1). With the frozen code, runs at tt
* with and without it gave the same cycles, weights, slope and ramp error, and powers 0.03% apart.
set xtrtol=2
tran 1n 8.2u 0 2n

* print the run's time points, iterations and equations for the CPU benchmark
rusage all

set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata adc_trace.txt v(clk) v(clkq) v(rstn) v(done) v(dout) v(w1) v(w2) v(vind) v(resd) v(outcm) i(vsupply)

* Take the reference loads over the 15 cycles between the first and the last ramp sample, the window of
* the power figure. A positive figure is current that leaves the bench source into the pin.
meas tran ramp_done when v(done)=0.5 rise=1
meas tran ramp_first when v(clk)=0.5 rise=1 td=$&ramp_done
meas tran ramp_last when v(clk)=0.5 rise=16 td=$&ramp_done
let ramp_cycles = 15
foreach source refp refn vcm vcmi
  meas tran charge_$source integ i(v$source) from=$&ramp_first to=$&ramp_last
  let current_ua = -1e6 * charge_$source / (ramp_last - ramp_first)
  let charge_pc = -1e12 * charge_$source / ramp_cycles
  echo "iref_{$source}_ua = $&current_ua"
  echo "qref_{$source}_pc = $&charge_pc"
end
.endc
.end

* Sinpa stage 1 settling, full-scale step at 10 MS/s

.include ../ip/sinpa_core.spice
.include ../ip/sinpa_amp.spice
.include ../ip/sinpa_mdac1.spice
.include ../ip/sinpa_mdac2.spice
.include ../ip/sinpa_comparator.spice
.include ../ip/sinpa_subadc.spice
.include ../ip/sinpa_bias.spice
.include ../ip/sinpa_clkgen.spice
.include ../ip/sinpa_routes.spice

* one channel as in sinpa_frontend, with its own supply, references, bias, clocks and loads
.subckt channel vinp_source vinn_source clk_source f2p_source f2m_source outp outn

* supply and references, 10 ohm and 100 pF each
vsupply vdd 0 {vdd}
vrefp refp_source 0 1.2
rrefp refp_source refp 10
crefp refp 0 100p
vrefn refn_source 0 0.6
rrefn refn_source refn 10
crefn refn 0 100p
vvcm vcm_source 0 0.9
rvcm vcm_source vcm 10
cvcm vcm 0 100p
vvcmi vcmi_source 0 0.95
rvcmi vcmi_source vcmi 10
cvcmi vcmi 0 100p

* input, clock and force levels through their source impedances
rinp vinp_source vinp 100
rinn vinn_source vinn 100
rclk clk_source clk 50
vforce force_source 0 {vdd}
vzero zero_source 0 0
rforce1 force_source force1 100
rf1p zero_source f1p 100
rf1m zero_source f1m 100
rforce2 force_source force2 100
rf2p f2p_source f2p 100
rf2m f2m_source f2m 100

* bias and clock generator
xbias vdd 0 ibias sinpa_bias
xclock vdd 0 clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 lat1 lat2 sinpa_clkgen

* sub-ADCs, both forced
xsub1 vdd 0 vinp vinn refp refn lat1 ph1 force1 f1p f1m d1p d1m d1z hi1 lo1 sinpa_subadc
xsub2 vdd 0 outp outn refp refn lat2 ph2 force2 f2p f2m d2p d2m d2z hi2 lo2 sinpa_subadc

* core with the output joined to the MDAC side and the CMFB closed
xcore vdd 0 vinp vinn refp refn vcm vcmi ibias outp outn outp outn cmg cmg d1p d1m d1z d2p d2m d2z
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 sinpa_core

* routes between the blocks, as in the top level
xroutes 0 ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 lat1 lat2 d1p d1m d1z d2p d2m d2z
+ vinp vinn outp outn refp refn vcm ibias sinpa_routes

* back end input, two units a side sampled in ph2 with the bottom plates opened first
xbacknp outp ph2 backp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbackpp outp ph2b backp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbackp1 backp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbackp2 backp bottomp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbottomnp bottomp ph2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottompp bottomp ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbacknn outn ph2 backn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbackpn outn ph2b backn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xcbackn1 backn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbackn2 backn bottomn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbottomnn bottomn ph2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbottompn bottomn ph2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends channel

* input: six idle cycles at zero, then -0.29 V and +0.29 V differential, both at code 0
* The edges fall in the middle of ph1, while stage 1's sampling switches are open.
vinp vinp_source 0 pwl(0 0.9 580n 0.9 580.2n 0.755 680n 0.755 680.2n 1.045)
vinn vinn_source 0 pwl(0 0.9 580n 0.9 580.2n 1.045 680n 1.045 680.2n 0.755)

* stage 2 codes: 0, then -1 from the cycle that amplifies the -0.58 V residue
* Changed in the middle of ph1, as the logic does, so that the encoder takes it on the next latch edge.
vf2p f2p_source 0 0
vf2m f2m_source 0 pwl(0 0 680n 0 680.2n {vdd})

* clocks: eight periods, the last high phase of instance b lasting 300 ns
vclka clka 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n 8)
vclkb clkb 0 pwl(0 0 50n 0 50.2n {vdd} 100n {vdd} 100.2n 0 150n 0 150.2n {vdd} 200n {vdd} 200.2n 0
+ 250n 0 250.2n {vdd} 300n {vdd} 300.2n 0 350n 0 350.2n {vdd} 400n {vdd} 400.2n 0
+ 450n 0 450.2n {vdd} 500n {vdd} 500.2n 0 550n 0 550.2n {vdd} 600n {vdd} 600.2n 0
+ 650n 0 650.2n {vdd} 700n {vdd} 700.2n 0 750n 0 750.2n {vdd} 1050n {vdd} 1050.2n 0)

* residue under test and settled reference
xa vinp_source vinn_source clka f2p_source f2m_source outpa outna channel
xb vinp_source vinn_source clkb f2p_source f2m_source outpb outnb channel

* Relax reltol to 3e-4 and use KLU, which cuts the run from 7.7 to under 3 CPU minutes at tt.
* Against reltol=1e-4 the error moved by 0.3 uV; at reltol=1e-3 it moved by 28 uV.
.option reltol=3e-4 klu

.control
set num_threads=1
save v(xa.vdd) v(outpa) v(outna) v(outpb) v(outnb) v(xa.ph1) v(xa.ph1e) v(xa.ph2e) v(xb.ph1) v(xb.ph1e)
echo "settle: transient, 1060 ns"
tran 0.1n 1060n 0 0.5n
let resa = v(outpa) - v(outna)
let resb = v(outpb) - v(outnb)
let outcm = (v(outpa) + v(outna)) / 2
let half = 0.5 * v(xa.vdd)[0]

* write the residues and the phases that time them for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata settle_trace.txt resa resb v(xa.ph1e) v(xa.ph2e) v(xb.ph1e) v(xa.vdd)

* Find the generator's edges. Stage 2 freezes its sample as ph1e falls, so the residue is read
* 0.2 ns before that edge; the step starts where the back end freezes the stage 2 residue.
meas tran ph2e_fall when v(xa.ph2e)=half fall=1 td=730n
meas tran ph1e_fall when v(xa.ph1e)=half fall=1 td=780n
meas tran ph1_fall when v(xa.ph1)=half fall=1 td=780n
meas tran long_rise when v(xb.ph1)=half rise=1 td=730n
meas tran long_fall when v(xb.ph1e)=half fall=1 td=780n
let start_at = ph2e_fall - 0.2n
let end_at = ph1e_fall - 0.2n
let settled_at = long_fall - 0.2n
let lead_ns = 1e9 * (ph1_fall - ph1e_fall)
let long_ns = 1e9 * (long_fall - long_rise)
echo "settle: ph1e falls $&lead_ns ns before ph1, long phase $&long_ns ns"

* residues and output common mode
meas tran res_start find resa at=$&start_at
meas tran res_end find resa at=$&end_at
meas tran res_settled find resb at=$&settled_at
meas tran out_cm find outcm at=$&end_at
let step_v = res_end - res_start
let error_mv = 1000 * abs(res_end - res_settled)
let cm_error = abs(out_cm - 0.9)
let target_error = abs(res_settled - 0.58)
echo "step_v = $&step_v"

* Print the error only when the output CM is near vcm and the settled residue near its ideal
* 0.58 V, because two instances stuck in the same wrong state would agree closely.
if cm_error < 0.1
  if target_error < 0.03
    echo "error_mv = $&error_mv"
  else
    echo "settle: settled residue $&res_settled V is off 0.58 V, no error figure"
  end
else
  echo "settle: output CM $&out_cm V is off vcm, no error figure"
end
.endc

.end

* Sinpa shared amplifier memory, both stages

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

* input of channel a, mirrored in b
* Two idle cycles, then +0.1125 V, 0, +0.225 V and 0. The +0.1125 V input leaves a stage 2 residue
* of +0.45 V just before stage 1 amplifies the zero input. The +0.225 V input leaves a stage 1
* residue of +0.45 V, which stage 2 amplifies at d2 = +1 before it takes the residue of the zero
* input. The edges fall in the middle of ph1, while stage 1's sampling switches are open.
* One idle cycle later the same sequence runs at +0.15 V and +0.3 V, for residues of +-0.6 V.
vinpa vinpa_source 0 pwl(0 0.9 180n 0.9 180.2n 0.95625 280n 0.95625 280.2n 0.9
+ 380n 0.9 380.2n 1.0125 480n 1.0125 480.2n 0.9
+ 680n 0.9 680.2n 0.975 780n 0.975 780.2n 0.9 880n 0.9 880.2n 1.05 980n 1.05 980.2n 0.9)
vinna vinna_source 0 pwl(0 0.9 180n 0.9 180.2n 0.84375 280n 0.84375 280.2n 0.9
+ 380n 0.9 380.2n 0.7875 480n 0.7875 480.2n 0.9
+ 680n 0.9 680.2n 0.825 780n 0.825 780.2n 0.9 880n 0.9 880.2n 0.75 980n 0.75 980.2n 0.9)
vinpb vinpb_source 0 pwl(0 0.9 180n 0.9 180.2n 0.84375 280n 0.84375 280.2n 0.9
+ 380n 0.9 380.2n 0.7875 480n 0.7875 480.2n 0.9
+ 680n 0.9 680.2n 0.825 780n 0.825 780.2n 0.9 880n 0.9 880.2n 0.75 980n 0.75 980.2n 0.9)
vinnb vinnb_source 0 pwl(0 0.9 180n 0.9 180.2n 0.95625 280n 0.95625 280.2n 0.9
+ 380n 0.9 380.2n 1.0125 480n 1.0125 480.2n 0.9
+ 680n 0.9 680.2n 0.975 780n 0.975 780.2n 0.9 880n 0.9 880.2n 1.05 980n 1.05 980.2n 0.9)

* stage 2 codes: 0, except +1 in a and -1 in b for the cycles that amplify the large residues
* Changed in the middle of ph1, as the logic does, so that the encoder takes them on the next latch edge.
vf2on f2on_source 0 pwl(0 0 480n 0 480.2n {vdd} 580n {vdd} 580.2n 0
+ 980n 0 980.2n {vdd} 1080n {vdd} 1080.2n 0)
vf2off f2off_source 0 0

* clock, twelve periods
vclk clk 0 pulse(0 {vdd} 50n 200p 200p 49.8n 100n 12)

* two channels that differ only in the earlier inputs and the stage 2 code that follows them
xa vinpa_source vinna_source clk f2on_source f2off_source outpa outna channel
xb vinpb_source vinnb_source clk f2off_source f2on_source outpb outnb channel

* Relax reltol to 1e-3 and use KLU, which cuts a plain ngspice run at tt from 4.2 to 1.8 CPU
* minutes. Both memory figures moved by less than 3 uV against reltol=1e-4, because the two
* channels are mirror images and share every time step.
.option reltol=1e-3 klu

.control
set num_threads=1
save v(xa.vdd) v(outpa) v(outna) v(outpb) v(outnb) v(xa.ph1e) v(xa.ph2e)
echo "memory: transient, 1160 ns"
tran 0.1n 1160n 0 0.5n
let resa = v(outpa) - v(outna)
let resb = v(outpb) - v(outnb)
let outcm = (v(outpa) + v(outna) + v(outpb) + v(outnb)) / 4
let half = 0.5 * v(xa.vdd)[0]

* Find the generator's edges. Stage 2 freezes its sample as ph1e falls and the back end as ph2e
* falls, so each residue is read 0.2 ns before the edge that ends its phase.
meas tran ph1e_2 when v(xa.ph1e)=half fall=1 td=280n
meas tran ph2e_3 when v(xa.ph2e)=half fall=1 td=330n
meas tran ph1e_3 when v(xa.ph1e)=half fall=1 td=380n
meas tran ph1e_4 when v(xa.ph1e)=half fall=1 td=480n
meas tran ph2e_5 when v(xa.ph2e)=half fall=1 td=530n
meas tran ph1e_5 when v(xa.ph1e)=half fall=1 td=580n
meas tran ph2e_6 when v(xa.ph2e)=half fall=1 td=630n
meas tran ph2e_8 when v(xa.ph2e)=half fall=1 td=830n
meas tran ph1e_8 when v(xa.ph1e)=half fall=1 td=880n
meas tran ph1e_9 when v(xa.ph1e)=half fall=1 td=980n
meas tran ph1e_10 when v(xa.ph1e)=half fall=1 td=1080n
meas tran ph2e_11 when v(xa.ph2e)=half fall=1 td=1130n

* residues of both channels
let at_ph1e_2 = ph1e_2 - 0.2n
let at_ph2e_3 = ph2e_3 - 0.2n
let at_ph1e_3 = ph1e_3 - 0.2n
let at_ph1e_4 = ph1e_4 - 0.2n
let at_ph2e_5 = ph2e_5 - 0.2n
let at_ph1e_5 = ph1e_5 - 0.2n
let at_ph2e_6 = ph2e_6 - 0.2n
let at_ph2e_8 = ph2e_8 - 0.2n
let at_ph1e_8 = ph1e_8 - 0.2n
let at_ph1e_9 = ph1e_9 - 0.2n
let at_ph1e_10 = ph1e_10 - 0.2n
let at_ph2e_11 = ph2e_11 - 0.2n
meas tran first1_a find resa at=$&at_ph1e_2
meas tran first1_b find resb at=$&at_ph1e_2
meas tran lead2_a find resa at=$&at_ph2e_3
meas tran lead2_b find resb at=$&at_ph2e_3
meas tran res1_a find resa at=$&at_ph1e_3
meas tran res1_b find resb at=$&at_ph1e_3
meas tran lead1_a find resa at=$&at_ph1e_4
meas tran lead1_b find resb at=$&at_ph1e_4
meas tran step2_a find resa at=$&at_ph2e_5
meas tran step2_b find resb at=$&at_ph2e_5
meas tran input2_a find resa at=$&at_ph1e_5
meas tran input2_b find resb at=$&at_ph1e_5
meas tran res2_a find resa at=$&at_ph2e_6
meas tran res2_b find resb at=$&at_ph2e_6
meas tran out_cm find outcm at=$&at_ph1e_3
echo "out_cm_v = $&out_cm"
meas tran full_lead2_a find resa at=$&at_ph2e_8
meas tran full_lead2_b find resb at=$&at_ph2e_8
meas tran full_res1_a find resa at=$&at_ph1e_8
meas tran full_res1_b find resb at=$&at_ph1e_8
meas tran full_lead1_a find resa at=$&at_ph1e_9
meas tran full_lead1_b find resb at=$&at_ph1e_9
meas tran full_input2_a find resa at=$&at_ph1e_10
meas tran full_input2_b find resb at=$&at_ph1e_10
meas tran full_res2_a find resa at=$&at_ph2e_11
meas tran full_res2_b find resb at=$&at_ph2e_11

* stage 1 after stage 2 residues of +-0.45 V and of +-0.6 V
let memory1_mv = 1000 * abs(res1_a - res1_b)
let memory1_full_mv = 1000 * abs(full_res1_a - full_res1_b)

* stage 2 after stage 1 residues of +-0.45 V and of +-0.6 V
* Stage 2 samples the stage 1 residue, so the one right before its own amplification is its input.
* The large residues therefore come one conversion earlier, and stage 2 then amplifies the
* residue of the common input. That residue differs between a and b by stage 1's own memory,
* which is taken out at stage 2's nominal gain of 2.
let input2_diff_mv = 1000 * (input2_a - input2_b)
let res2_diff_mv = 1000 * (res2_a - res2_b)
let memory2_mv = abs(res2_diff_mv - 2 * input2_diff_mv)
let full_input2_diff_mv = 1000 * (full_input2_a - full_input2_b)
let full_res2_diff_mv = 1000 * (full_res2_a - full_res2_b)
let memory2_full_mv = abs(full_res2_diff_mv - 2 * full_input2_diff_mv)
echo "input2_diff_mv = $&input2_diff_mv"
echo "res2_diff_mv = $&res2_diff_mv"
echo "full_input2_diff_mv = $&full_input2_diff_mv"
echo "full_res2_diff_mv = $&full_res2_diff_mv"

* Print the figures only when the leading residues of the two channels lie 0.9 V (1.2 V) apart
* within 40 mV, with an untrimmed offset under 0.1 V, and the output CM is near vcm, because
* channels that never left a wrong state would agree closely. The offset is common to both
* channels and cancels.
let miss1 = abs((lead2_a - lead2_b)/2 - 0.45)
let miss2 = abs((lead1_a - lead1_b)/2 - 0.45)
let miss3 = abs((lead2_a + lead2_b)/2)/5
let miss4 = abs((lead1_a + lead1_b)/2)/5
let miss5 = abs((full_lead2_a - full_lead2_b)/2 - 0.6)
let miss6 = abs((full_lead1_a - full_lead1_b)/2 - 0.6)
let miss7 = abs((full_lead2_a + full_lead2_b)/2)/5
let miss8 = abs((full_lead1_a + full_lead1_b)/2)/5
compose misses values $&miss1 $&miss2 $&miss3 $&miss4
compose full_misses values $&miss5 $&miss6 $&miss7 $&miss8
let lead_error = vecmax(misses)
let full_lead_error = vecmax(full_misses)
let cm_error = abs(out_cm - 0.9)
if cm_error < 0.1
  if lead_error < 0.02
    echo "memory1_mv = $&memory1_mv"
    echo "memory2_mv = $&memory2_mv"
  else
    echo "memory: the leading residues are not +-0.45 V apart, no memory figure"
  end
  if full_lead_error < 0.02
    echo "memory1_full_mv = $&memory1_full_mv"
    echo "memory2_full_mv = $&memory2_full_mv"
  else
    echo "memory: the leading residues are not +-0.6 V apart, no full-residue memory figure"
  end
else
  echo "memory: output CM $&out_cm V is off vcm, no memory figure"
end
.endc

.end

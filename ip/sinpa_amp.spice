* Sinpa shared amplifier

.subckt sinpa_amp_body vdd vss sum1p sum1n sum2p sum2n outp outn cmo cmg vcm ibias
+ ph1 ph1b ph2 ph2b sel1 sel2 cmf cmfl

* bias diode, 20 uA: gm/ID 15, L 1
xmbias ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* tail source, 10 x the bias diode (200 uA)
xmtail tailc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=180 l=1 nf=10 ad=27.0 as=31.3 pd=196 ps=232

* tail cascode, gm/ID 18 at 200 uA, L 0.5
* The summing-node CM follows the output CM through Cf and moves the tail node. Without the cascode
* the tail current follows it, and with the first-stage CM loop open that path is a positive CM loop
* of about 35 dB through the first-stage output and the second stage.
xmtc tail vbtc tailc vss sky130_fd_pr__nfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.6 ps=185.2

* tail cascode bias, 10 uA into a diode at five times the cascode current density: the tail
* source and its cascode keep 20 mV or more above VDSAT at every corner
xmbtcp vbtc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=0.5 ad=1.06 as=1.06 pd=7.88 ps=7.88
xmbtc vbtc vbtc vss vss sky130_fd_pr__nfet_01v8_lvt w=1.6 l=0.5 ad=0.46 as=0.46 pd=3.78 ps=3.78

* tail switches, sel1 and sel2 overlap in the gaps
xmsel1 src1 sel1 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmsel2 src2 sel2 tail vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* input pairs: gm/ID 14, L 0.5, 100 uA a side, shared drains
xm1p xn sum1p src1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm1n xp sum1n src1 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2p xn sum2p src2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm2n xp sum2n src2 vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58

* stage 1 neutralization, each summing node to the other side's cascode source
* Stage 1 freezes its sample while the shared drains still hold stage 2's residue, and the idle
* pair, its source floating at the drains' level, takes about 30 fF per volt of gate charge from
* them. The crossed capacitors take the same charge from the other side, so the difference cancels.
xcnp sum1p xp sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8
xcnn sum1n xn sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

* NMOS cascodes: gm/ID 12, L 0.5, gain 58 at VDS 0.4
xmcn firstn vbnc xn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmcp firstp vbnc xp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* PMOS cascodes, L 1
* At ff, 85 C and 1.62 V the output PMOS touches triode at the top of the swing, so the first stage
* carries the gain there: L 1 gave 5 dB more than L 0.5. W 200 keeps their VSG low, which leaves the
* loads in saturation at ss_cold and ff_hot.
xmpcn firstn vbpc loadn vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58
xmpcp firstp vbpc loadp vdd sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* PMOS loads, gm/ID 8, L 0.5: one fixed unit on vbp and four units on the first-stage CM control.
* The second-stage current is 20 x (100 uA - fixed part) / 4, so the fixed part is kept small:
* every uA of error in it moves the second stage by 5 uA a side.
xmlfn loadn vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.3 l=0.5 ad=2.12 as=2.12 pd=15.18 ps=15.18
xmlfp loadp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.3 l=0.5 ad=2.12 as=2.12 pd=15.18 ps=15.18
xmlcn loadn cmfl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=29.2 l=0.5 nf=4 ad=4.23 as=6.35 pd=30.4 ps=46.0
xmlcp loadp cmfl vdd vdd sky130_fd_pr__pfet_01v8_lvt w=29.2 l=0.5 nf=4 ad=4.23 as=6.35 pd=30.4 ps=46.0

* fixed load bias, 20 uA
xmbp vbp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.3 l=0.5 ad=2.12 as=2.12 pd=15.18 ps=15.18
xmbpn vbp ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=18 l=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* SC CMFB reference: a replica of the output branch at 1/20
* Replicas of the output PMOS (1/40 a side) feed a sink replica, so vbk follows the sink VGS at the
* sink's own current over the corners. The diode is W 2.6 um against the sinks' 2.1 um finger, which
* makes up for its lower VDS (its own VGS) and for the SC CMFB's drop in the amplifying phase, so the
* output CM sits within 12 mV of vcm at the sub-ADC 2 decision. The gain at 1.62 V, 85 C comes from
* the L 1 PMOS cascodes, not from a lower output CM, because sub-ADC 2's thresholds move about 50 mV
* per 100 mV of input CM away from its ladder's vcm.
xmrn vbk firstn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.5 ad=0.33 as=0.33 pd=2.88 ps=2.88
xmrp vbk firstp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.5 ad=0.33 as=0.33 pd=2.88 ps=2.88
xmrk vbk vbk vss vss sky130_fd_pr__nfet_01v8_lvt w=2.6 l=0.5 ad=0.754 as=0.754 pd=5.78 ps=5.78

* NMOS cascode bias: a long diode at 10 uA sits about one overdrive of 0.5 V above the cascode VGS,
* so the bias tracks the LVT threshold. L 2.2 leaves the input pair 40 mV above its VDSAT at ss_cold.
* A longer diode starves the cascode of VDS at ss_hot, because its VGS rises about 0.2 V from cold
* to hot. The shared drains then hold more of one stage's residue, and the idle pair's gate charge
* carries that into the other stage's frozen sample.
xmbnc vbnc vbnc vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=2.2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xmbncp vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.65 l=0.5 ad=1.06 as=1.06 pd=7.88 ps=7.88

* PMOS cascode bias, 10 uA: sized so that load and cascode share the 0.58 V that the
* first-stage output leaves at ff_hot
xmbpc vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=1 ad=0.52 as=0.52 pd=4.18 ps=4.18
xmbpcn vbpc ibias vss vss sky130_fd_pr__nfet_01v8_lvt w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58

* first-stage CM control: replicas of the output devices (1/40) sense the second-stage current.
* A rise of the first-stage output CM cuts the replica current, raises cmf and cuts the load current.
xmsn sense firstn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.5 ad=0.33 as=0.33 pd=2.88 ps=2.88
xmsp sense firstp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.15 l=0.5 ad=0.33 as=0.33 pd=2.88 ps=2.88
xmsd sense sense vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.5 ad=0.61 as=0.61 pd=4.78 ps=4.78
xmsm cmf sense vss vss sky130_fd_pr__nfet_01v8_lvt w=2.1 l=0.5 ad=0.61 as=0.61 pd=4.78 ps=4.78
xmcmf cmf cmf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=7.3 l=0.5 ad=2.12 as=2.12 pd=15.18 ps=15.18

* second stage: PMOS common source gm/ID 5, L 0.5, 400 uA; NMOS sink 20 x the sense diode.
* gm/ID 5 keeps VSG above 0.5 V at ff_hot, which leaves room above the first-stage output for
* the PMOS load and cascode.
xmop outp firstp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=46 l=0.5 nf=40 ad=6.67 as=7.0 pd=57.6 ps=60.6
xmon outn firstn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=46 l=0.5 nf=40 ad=6.67 as=7.0 pd=57.6 ps=60.6
xmkp outp cmg vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.5 nf=20 ad=6.09 as=6.7 pd=48.4 ps=53.0
xmkn outn cmg vss vss sky130_fd_pr__nfet_01v8_lvt w=42 l=0.5 nf=20 ad=6.09 as=6.7 pd=48.4 ps=53.0

* cascode compensation, each output into the cascode source of its own side
xccp outp xp sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xccn outn xn sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* SC CMFB sense capacitors
xcsp outp cmo sky130_fd_pr__cap_mim_m3_1 w=3 l=3
xcsn outn cmo sky130_fd_pr__cap_mim_m3_1 w=3 l=3

* refresh set A: charged to vcm and vbk in ph1, across the sense capacitors in ph2
xcap aop aoc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcan aon aoc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsa1n aop ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsa1p aop ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa2n aon ph1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsa2p aon ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa3n aoc ph1 vbk vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsa3p aoc ph1b vbk vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa4n aop ph2 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsa4p aop ph2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa5n aon ph2 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsa5p aon ph2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsa6n aoc ph2 cmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsa6p aoc ph2b cmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* refresh set B: charged to vcm and vbk in ph2, across the sense capacitors in ph1
xcbp bop boc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcbn bon boc sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsb1n bop ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb1p bop ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb2n bon ph2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb2p bon ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb3n boc ph2 vbk vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb3p boc ph2b vbk vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb4n bop ph1 outp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb4p bop ph1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb5n bon ph1 outn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb5p bon ph1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xsb6n boc ph1 cmo vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xsb6p boc ph1b cmo vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

.ends sinpa_amp_body

* The first-stage CM control reaches the load gates through the cmf/cmfl pair of the body, which
* sinpa_amp joins. A testbench can thus break that loop in a schematic copy of the amplifier.
.subckt sinpa_amp vdd vss sum1p sum1n sum2p sum2n outp outn cmo cmg vcm ibias
+ ph1 ph1b ph2 ph2b sel1 sel2
xbody vdd vss sum1p sum1n sum2p sum2n outp outn cmo cmg vcm ibias ph1 ph1b ph2 ph2b sel1 sel2
+ cmf cmf sinpa_amp_body
.ends sinpa_amp

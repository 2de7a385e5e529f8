* Sinpa comparator

.subckt sinpa_comparator vdd vss inp inn refp refn clk outp outn above below

* clocked tail
* W 3.5 keeps the 1 mV decision within 1.5 ns at ss, -20 C with the longer input pairs and the wider latch
xtail tail clk vss vss sky130_fd_pr__nfet_01v8 w=3.5 l=0.15 ad=1.01 as=1.01 pd=7.58 ps=7.58

* input and reference pairs
* L 1 for matching. At L 0.5 the four devices gave about 6.5 mV of the 10 mV offset sigma in 30 samples.
* W 4 gave more than 1 mV of kickback offset through a 100 ohm source at ss, -20 C, so W stays 2.
* The reference pair is crossed (refn beside inp) so that the decision is the sign of (inp - inn) - (refp - refn).
* LVT, because the drawn xa, xb, oa and ob carry 15 to 18 fF of wire each. At ss, -20 C the falling
* latch node then reaches half the supply 1.05 ns after lat instead of 1.7 ns, and the drawn 1 mV
* decision takes 2.2 ns instead of 3.0 ns. The threshold sigma rose from about 6.6 to about 9.5 mV
* (30 samples on the extracted sub-ADC), which still leaves 7.5 mV of the 30 mV window.
xin1 xa inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xin2 xb inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1 xb refp tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2 xa refn tail vss sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cross-coupled latch
* The NMOS set most of the offset. With W 3 instead of 1, and the L 1 pairs, the offset sigma of 30 samples
* at ss, -20 C fell from about 10 mV to about 6 mV.
* L stays 0.15, because at L 0.5 the decision took 7 ns at ss, -20 C.
* LVT NMOS start pulling oa and ob down about 0.2 V sooner after xa and xb fall.
* The PMOS are W 2, so that each latch node carries less of its own load.
xln1 oa ob xa vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xln2 ob oa xb vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xlp1 oa ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlp2 ob oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge
* restores about 40 fF a node of the drawn comparator well inside the 50 ns reset
* xa and xb keep their own precharge. Charged only through the latch NMOS, they started each decision
* unequal, and the thresholds moved 9 to 16 mV towards the last decision.
xpa oa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpb ob clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpxa xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpxb xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* set and reset drivers
* Small equal loads keep the latch nodes balanced. The W 2 PMOS raise sa and sb soon after oa or ob falls.
xsan sa oa vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsap sa oa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbn sb ob vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsbp sb ob vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* rail buffers
* Only the SR latch and these buffers load sa and sb, so the latch sets soon after the decision, and the
* buffers drive the route to the encoder, about 70 fF.
xsa1n sab sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsa1p sab sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa2n above sab vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsa2p above sab vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xsb1n sbb sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsb1p sbb sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb2n below sbb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsb2p below sbb vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* NOR SR latch
* drives the logic's input, about 20 fF with its route
xrn1 outn sa vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn2 outn outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xrp1 rn sa vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp2 outn outp rn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn1 outp sb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsn2 outp outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xsp1 sn sb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp2 outp outn sn vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends sinpa_comparator

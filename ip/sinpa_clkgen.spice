* Sinpa clock generator

* inverter
.subckt sinpa_clkgen_inv a y vdd vss wn=0.42 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sinpa_clkgen_inv

* two-input NAND
.subckt sinpa_clkgen_nand a b y vdd vss wn=0.84 wp=1
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sinpa_clkgen_nand

* two-input NOR
.subckt sinpa_clkgen_nor a b y vdd vss wn=0.84 wp=4
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sinpa_clkgen_nor

* always-on transmission gate, stands in for one inverter delay
.subckt sinpa_clkgen_pass a y vdd vss wn=0.42 wp=1
xn a vdd y vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a vss y vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sinpa_clkgen_pass

* RC delay stage, on falling edges only
.subckt sinpa_clkgen_delay a y vdd vss side=7
* The driver charges r through the resistor and discharges it directly, so only a falling edge of a is
* delayed by RC, and the rising edge, which is part of the gap, takes a few gate delays. The 8 um PMOS (0.37 to
* 0.55 kohm) is small against the 10 kohm resistor, which keeps its own spread out of the early-phase lead.
xdp d a vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdn r a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xr d r vss sky130_fd_pr__res_high_po_0p69 l=20.5
xc r vss sky130_fd_pr__cap_mim_m3_1 w={side} l={side}

* ratioed receiver
* A strong low-threshold PMOS makes a rising input switch near vdd - |Vtp|, which is a larger share of a high supply,
* so the receiver offsets part of the RC spread. A plain inverter here spread the early-phase lead 2.0 to 1 over the corners and
* crossings, against 1.87 to 1.
xrn q r vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xrp q r vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* sharpen the edge
* Minimum inverters here doubled the gate delay of the gap once drawn, so both are sized for
* 10 to 15 fF of wiring on q, qb and y.
xsharp1 q qb vdd vss sinpa_clkgen_inv wn=0.84 wp=2
xsharp2 qb y vdd vss sinpa_clkgen_inv wn=1.5 wp=4
.ends sinpa_clkgen_delay

* phase driver with its complement
* 150 fF and the line's wiring in 250 ps need about 0.7 kohm, so the last stage is 4.5/13 um.
.subckt sinpa_clkgen_driver an y yb vdd vss wn=4.5 wp=13
* The first stage is sized for the wiring on s. The pass gate's PMOS is wider, because a rising an reaches sb
* through two PMOS in series, and the complement then trailed the phase by 97 ps at ss_cold.
xs an s vdd vss sinpa_clkgen_inv wn=1 wp=2.5
xm s m vdd vss sinpa_clkgen_inv wn=1.5 wp=4
xb m y vdd vss sinpa_clkgen_inv wn={wn} wp={wp}
xt an sb vdd vss sinpa_clkgen_pass wn=1 wp=4
xmb sb mb vdd vss sinpa_clkgen_inv wn=1.5 wp=4
xbb mb yb vdd vss sinpa_clkgen_inv wn={wn} wp={wp}
.ends sinpa_clkgen_driver

* one phase: early and late taps and output drivers
* The early phase is x and y, so it rises with y and falls with x.
* Both taps are equal RC stages that differ only in capacitance, so their gate delays cancel in the early-phase lead,
* which then spreads with RC rather than with the gate delay.
.subckt sinpa_clkgen_phase start ph phb phe pheb sel vdd vss late=8.56

* early tap 100 fF, late tap about 152 fF, for a 0.72 ns lead at tt with the sub-ADC on each phase
* Both are large against the 15 to 19 fF of wiring on their r nodes, and only their difference sets the early-phase lead.
* The early-phase lead spreads 1.87 to 1 over the corners and crossings, nearly all of it from R times C (1.82 to 1),
* so it is centred on the extraction and keeps only about 3% from each end of its window.
xearly start x vdd vss sinpa_clkgen_delay side=6.92
xlate start y vdd vss sinpa_clkgen_delay side={late}

* tap gates, sized for about 20 fF of wiring on en and pn
xearlygate x y en vdd vss sinpa_clkgen_nand wn=1.5 wp=2
xlategate y vdd pn vdd vss sinpa_clkgen_nand wn=1.5 wp=2

* balance the loads of x and en against y and pn
xloadx x vdd spare1 vdd vss sinpa_clkgen_nand wn=1.5 wp=2
xloaden en spare2 vdd vss sinpa_clkgen_pass
xloadsel spare2 spare3 vdd vss sinpa_clkgen_inv wn=0.42 wp=1

* phase drivers
xdrve en phe pheb vdd vss sinpa_clkgen_driver
xdrvp pn ph phb vdd vss sinpa_clkgen_driver

* select of the other tail, 50 fF
xsel pn selp vdd vss sinpa_clkgen_pass
xselm selp selm vdd vss sinpa_clkgen_inv wn=0.42 wp=1
xselb selm sel vdd vss sinpa_clkgen_inv wn=1.5 wp=5
.ends sinpa_clkgen_phase

.subckt sinpa_clkgen vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 lat1 lat2

* input buffer
xclkb clk clkb vdd vss sinpa_clkgen_inv wn=0.84 wp=2
xclkd clkb clkd vdd vss sinpa_clkgen_inv wn=0.84 wp=2

* cross-coupled non-overlap gates
* Each gate is held off by the other phase's loaded output, so the gap includes the drivers.
* The series PMOS are narrow on purpose: their slow rise into the taps' drivers is a large share of the gap,
* which the taps no longer lengthen.
xnor1 clkb ph2 n1 vdd vss sinpa_clkgen_nor wp=1.2
xnor2 clkd ph1 n2 vdd vss sinpa_clkgen_nor wp=1.2

* phases
* The late tap of phase 2 is 1 fF larger, which makes up for the routes' unequal share on the r nodes.
* Trim it again on the extraction after any change to the plan.
xphase1 n1 ph1 ph1b ph1e ph1eb sel2 vdd vss sinpa_clkgen_phase
xphase2 n2 ph2 ph2b ph2e ph2eb sel1 vdd vss sinpa_clkgen_phase late=8.60

* comparator clocks, high while the other early phase is low
* two comparators and a flip-flop clock, about 15 fF
* Taken from the loaded early phase, so each latch edge follows the switch that freezes the sample.
xlat1a ph2e l1a vdd vss sinpa_clkgen_inv
xlat1b l1a l1b vdd vss sinpa_clkgen_inv wn=0.42 wp=1
xlat1c l1b lat1 vdd vss sinpa_clkgen_inv wn=1 wp=2.5
xlat2a ph1e l2a vdd vss sinpa_clkgen_inv
xlat2b l2a l2b vdd vss sinpa_clkgen_inv wn=0.42 wp=1
xlat2c l2b lat2 vdd vss sinpa_clkgen_inv wn=1 wp=2.5

.ends sinpa_clkgen

* Sinpa 1.5-bit sub-ADC

* inverter
.subckt sinpa_subadc_inv a y vdd vss wn=0.42 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sinpa_subadc_inv

* two-input NOR
.subckt sinpa_subadc_nor a b y vdd vss wn=0.42 wp=2
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sinpa_subadc_nor

* three-input NOR
* W 6 PMOS stacks raise the code through about 30 fF of wire
.subckt sinpa_subadc_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpc y c m2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends sinpa_subadc_nor3

* four-input NOR
* W 6 PMOS stacks, as in the three-input NOR, raise the code through its wire
.subckt sinpa_subadc_nor4 a b c d y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnc y c vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnd y d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa m1 a vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpb m2 b m1 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpc m3 c m2 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xpd y d m3 vdd sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
.ends sinpa_subadc_nor4

* select gate, y = not (on (force code_forced + free code))
* W 2 devices pull the output down through three in series
.subckt sinpa_subadc_select on force forced free code y vdd vss
xnon y on n1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf1 n1 force n2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnf2 n2 forced vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc1 n1 free n3 vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc2 n3 code vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpon y on vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf1 p1 force vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf2 p1 forced vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc1 y free p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc2 y code p1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sinpa_subadc_select

* transmission gate, on while on is high
.subckt sinpa_subadc_tg a y on onb vdd vss
xn a on y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp a onb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sinpa_subadc_tg

* latch, transparent while hold is low
.subckt sinpa_subadc_latch d q qn hold holdb vdd vss
xtin d m holdb hold vdd vss sinpa_subadc_tg
xiq m qn vdd vss sinpa_subadc_inv
xoq qn q vdd vss sinpa_subadc_inv
xkeep q m hold holdb vdd vss sinpa_subadc_tg
.ends sinpa_subadc_latch

.subckt sinpa_subadc vdd vss inp inn refp refn lat amp force fp fm dp dm dz hi lo

* reference ladder, 3 + 2 + 3 units of about 4 kohm
* taps at 0.975 V and 0.825 V, about 19 uA from the references
xr1 refp r1 vss sky130_fd_pr__res_high_po w=1 l=11
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=1 l=11
xr3 r2 top vss sky130_fd_pr__res_high_po w=1 l=11
xr4 top r4 vss sky130_fd_pr__res_high_po w=1 l=11
xr5 r4 bottom vss sky130_fd_pr__res_high_po w=1 l=11
xr6 bottom r6 vss sky130_fd_pr__res_high_po w=1 l=11
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=1 l=11
xr8 r7 refn vss sky130_fd_pr__res_high_po w=1 l=11

* tap decoupling
* With 130 fF a tap the kickback of the reference pairs moved both thresholds 20 mV inwards.
* 1.5 pF a tap brings them back within 2 mV.
xctop top vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27
xcbottom bottom vss sky130_fd_pr__cap_mim_m3_1 w=27 l=27

* latch clock buffer for both comparators
* About 20 fF of clock gates and 35 fF of wire, reached 0.18 ns after lat at ss, -20 C.
xlatn lat latn vdd vss sinpa_subadc_inv wn=1.5 wp=4
xclock latn clock vdd vss sinpa_subadc_inv wn=3 wp=8

* comparators, hi above +0.15 V and lo above -0.15 V
xhi vdd vss inp inn top bottom clock hi hib hi_above hi_below sinpa_comparator
xlo vdd vss inp inn bottom top clock lo lob lo_above lo_below sinpa_comparator

* decision of this cycle from the precharged rails, low until each comparator decides
* wide NMOS for the falling edges that enable the code gates
xhan hi_above hi_above_n vdd vss sinpa_subadc_inv wn=2 wp=1
xlan lo_above lo_above_n vdd vss sinpa_subadc_inv wn=2 wp=1
xhwait hi_above hi_below hi_waiting vdd vss sinpa_subadc_nor wn=2 wp=2
xlwait lo_above lo_below lo_waiting vdd vss sinpa_subadc_nor wn=2 wp=2

* code gated by the valid of both comparators
* A code bit that turns a select off comes straight from a rail, one gate ahead of the valid that
* turns it on, so a stale or partial code never reaches a select.
xplus hi_waiting lo_waiting hi_above_n plus vdd vss sinpa_subadc_nor3
xminus hi_waiting lo_waiting hi_above lo_above minus vdd vss sinpa_subadc_nor4
xzero hi_waiting lo_waiting hi_above lo_above_n zero vdd vss sinpa_subadc_nor4

* force inputs, held from the rise of amp
xampn amp ampn vdd vss sinpa_subadc_inv
xlforce force force_q force_n amp ampn vdd vss sinpa_subadc_latch
xlfp fp fp_q fp_n amp ampn vdd vss sinpa_subadc_latch
xlfm fm fm_q fm_n amp ampn vdd vss sinpa_subadc_latch

* forced code, +1 when fp and fm are both set
xfminus fp_q fm_n forced_minus vdd vss sinpa_subadc_nor wp=1
xfzero fp_q fm_q forced_zero vdd vss sinpa_subadc_nor wp=1

* select by amp, forced or free, and drive the DAC switches
* 30 fF of switch gates and about 10 fF of route on each select
xsp amp force_q fp_q force_n plus dpn vdd vss sinpa_subadc_select
xsm amp force_q forced_minus force_n minus dmn vdd vss sinpa_subadc_select
xsz amp force_q forced_zero force_n zero dzn vdd vss sinpa_subadc_select
xdp dpn dp vdd vss sinpa_subadc_inv wn=2 wp=5
xdm dmn dm vdd vss sinpa_subadc_inv wn=2 wp=5
xdz dzn dz vdd vss sinpa_subadc_inv wn=2 wp=5

.ends sinpa_subadc

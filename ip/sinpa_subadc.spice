* Sinpa 1.5-bit sub-ADC

* inverter
.subckt sinpa_subadc_inv a y vdd vss wn=0.42 wp=1
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sinpa_subadc_inv

* two-input NAND
.subckt sinpa_subadc_nand a b y vdd vss wn=0.84 wp=1
xna y a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends sinpa_subadc_nand

* two-input NOR
.subckt sinpa_subadc_nor a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xnb y b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sinpa_subadc_nor

* AND-OR-invert, y = not (a1 b1 + a2 b2)
.subckt sinpa_subadc_aoi a1 b1 a2 b2 y vdd vss
xna1 y a1 n1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb1 n1 b1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xna2 y a2 n2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xnb2 n2 b2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xpa1 p a1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb1 p b1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpa2 y a2 p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb2 y b2 p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends sinpa_subadc_aoi

* transmission gate, on while on is high
.subckt sinpa_subadc_tg a y on onb vdd vss
xn a on y vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xp a onb y vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
.ends sinpa_subadc_tg

* master-slave flip-flop, rising edge of clk
.subckt sinpa_subadc_dff d q qn clk clkb vdd vss
xtm d m clkb clk vdd vss sinpa_subadc_tg
xim m mb vdd vss sinpa_subadc_inv
xfm mb mf vdd vss sinpa_subadc_inv
xkm mf m clk clkb vdd vss sinpa_subadc_tg
xts mb s clk clkb vdd vss sinpa_subadc_tg
xis s q vdd vss sinpa_subadc_inv wn=0.84 wp=2
xfs q sf vdd vss sinpa_subadc_inv
xks sf s clkb clk vdd vss sinpa_subadc_tg
xqn q qn vdd vss sinpa_subadc_inv
.ends sinpa_subadc_dff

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

* comparators, hi above +0.15 V and lo above -0.15 V
xhi vdd vss inp inn top bottom lat hi hib sinpa_comparator
xlo vdd vss inp inn bottom top lat lo lob sinpa_comparator

* force inputs, taken on the rising edge of lat with the decision
xlatb lat latb vdd vss sinpa_subadc_inv
xlatd latb latd vdd vss sinpa_subadc_inv wn=0.84 wp=2
xfforce force fq fqn latd latb vdd vss sinpa_subadc_dff
xffp fp pq pqn latd latb vdd vss sinpa_subadc_dff
xffm fm mq mqn latd latb vdd vss sinpa_subadc_dff

* code select, forced or from the comparators
* A forced code with both fp and fm set gives +1.
xselp fq pq fqn hi pn vdd vss sinpa_subadc_aoi
xplus pn plus vdd vss sinpa_subadc_inv wn=0.84 wp=2
xselm fq mq fqn lob mn vdd vss sinpa_subadc_aoi
xminus plus mn minus vdd vss sinpa_subadc_nor
xzero plus minus zero vdd vss sinpa_subadc_nor

* gate by amp and drive the DAC switches
* 30 fF of switch gates and 10 fF of wire in about 150 ps
xgp amp plus dpn vdd vss sinpa_subadc_nand
xgm amp minus dmn vdd vss sinpa_subadc_nand
xgz amp zero dzn vdd vss sinpa_subadc_nand
xdp dpn dp vdd vss sinpa_subadc_inv wn=1 wp=2.5
xdm dmn dm vdd vss sinpa_subadc_inv wn=1 wp=2.5
xdz dzn dz vdd vss sinpa_subadc_inv wn=1 wp=2.5

.ends sinpa_subadc

* pair, extracted by Magic
.subckt pair vdd vss inp outp bias
X0 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5
X1 tail inp outp vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.5
X2 outp inp tail vss sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.5
X3 tail bias vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=1
X4 tail bias vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
X5 vdd outp vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.29 pd=2.58
+ as=0.29 ps=2.58 w=1 l=0.35
X6 outp vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X7 outp vss sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X8 bias vss vss sky130_fd_pr__res_high_po_0p69 l=41.01
C0 outp vss 1.2e-15
C1 inp outp 3.4e-17
.ends pair

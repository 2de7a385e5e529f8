* Sinpa next-stage load of the amplifier output

* Stage 2 comparator inputs, the input device of each comparator a side, and the back end's two units a
* side through a switch that is closed in ph2 (on high, onb low).
.subckt next_stage vdd fbp fbn on onb vcm_dc

* comparator input devices as in a deciding comparator, drain precharged to vdd and the tail switch on
* Their drains and sources sit on DC nets, so the outputs see the gate capacitance alone.
xcompap vdd fbp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcompbp vdd fbp 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcompan vdd fbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcompbn vdd fbn 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* back end units
xbep1 bep 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xbep2 bep 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xben1 ben 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xben2 ben 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xswp_n bep on fbp 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswp_p bep onb fbp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xswn_n ben on fbn 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswn_p ben onb fbn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
rbep bep vcm_dc 1T noisy=0
rben ben vcm_dc 1T noisy=0
.ends next_stage

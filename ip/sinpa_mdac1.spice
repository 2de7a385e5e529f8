* Sinpa stage 1 MDAC

.subckt sinpa_mdac1 vdd vss vinp vinn refp refn vcm vcmi sump sumn fbp fbn dp dm dz
+ ph1 ph1b ph2 ph2b ph2e ph2eb

* sampling capacitors Cs, 4 units a side
xcsp1 sump bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp2 sump bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp3 sump bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsp4 sump bsp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn1 sumn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn2 sumn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn3 sumn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcsn4 sumn bsn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* feedback capacitors Cf, 4 units a side
xcfp1 sump bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp2 sump bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp3 sump bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfp4 sump bfp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn1 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn2 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn3 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcfn4 sumn bfn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* summing-node switches to vcmi, opened early by ph2e; kept small for low charge injection
* The PMOS carries the reset at ss_cold, where the NMOS is barely on at vcmi. Cf's bottom plate
* leaves the output as ph2 begins and kicks the summing node by about 0.1 V, and at W 2 the node
* still held 0.16 mV of that kick when it froze (a time constant of 6.5 ns). At W 4 it settles fully.
xszpn sump ph2e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xszpp sump ph2eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsznn sumn ph2e vcmi vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xsznp sumn ph2eb vcmi vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input sampling switches in ph2; about 1 kohm at mid-rail, 0.2 ns on 200 fF
xsisp_n bsp ph2 vinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsisp_p bsp ph2b vinp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsifp_n bfp ph2 vinp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsifp_p bfp ph2b vinp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsisn_n bsn ph2 vinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsisn_p bsn ph2b vinn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsifn_n bfn ph2 vinn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsifn_p bfn ph2b vinn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* flip switches onto the output in ph1
xsfp_n bfp ph1 fbp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfp_p bfp ph1b fbp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsfn_n bfn ph1 fbn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsfn_p bfn ph1b fbn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* local complements of the DAC selects
xidpn dpb dp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidpp dpb dp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xidmn dmb dm vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidmp dmb dm vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xidzn dzb dz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xidzp dzb dz vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* DAC switches, positive side: refp for d = +1, vcm for 0, refn for -1
xsdpp_n bsp dp refp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpp_p bsp dpb refp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdzp_n bsp dz vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdzp_p bsp dzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdmp_n bsp dm refn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdmp_p bsp dmb refn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DAC switches, negative side
xsdpn_n bsn dp refn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdpn_p bsn dpb refn vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdzn_n bsn dz vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdzn_p bsn dzb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsdmn_n bsn dm refp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsdmn_p bsn dmb refp vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends sinpa_mdac1

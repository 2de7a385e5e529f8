* Sinpa top-level route estimates

* Ideal capacitors stand for the routes between the drawn blocks until the top level is drawn.
*
* Top plan: the core sits in the middle, sub-ADC 1 on its left beside MDAC1, sub-ADC 2 on its right
* beside MDAC2, and the back end beyond sub-ADC 2. The clock generator and the bias generator sit
* below the core, and 10 um channels separate the blocks. lat1 rises in the left channel between vinp,
* vinn and refp, refn, lat2 in the right channel between resp, resn and refp, refn, and ph2 runs to
* the back end beside resp and resn. The references cross above the core, with vcm beside refn, and
* ibias runs beside sel1 under the core.
*
* Every route is a met3 track 0.3 um wide at 0.3 um spacing, 0.05 fF/um to ground and 0.11 fF/um to
* its neighbour (Magic's sidewall rule for met3). Each pair swaps tracks halfway along its clock, so
* both sides take the same coupling, 0.06 fF per um of the shared run (near for half the run, and
* mostly screened for the other half).
.subckt sinpa_routes vss ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 lat1 lat2
+ d1p d1m d1z d2p d2m d2z vinp vinn resp resn refp refn vcm ibias

* phases from the clock generator to the core
cwph1 ph1 vss 10f
cwph1b ph1b vss 10f
cwph1e ph1e vss 10f
cwph1eb ph1eb vss 10f
cwph2 ph2 vss 10f
cwph2b ph2b vss 10f
cwph2e ph2e vss 10f
cwph2eb ph2eb vss 10f

* tail selects and latch clocks
cwsel1 sel1 vss 5f
cwsel2 sel2 vss 5f
cwlat1 lat1 vss 5f
cwlat2 lat2 vss 5f

* DAC selects from the sub-ADCs to the core
cwd1p d1p vss 10f
cwd1m d1m vss 10f
cwd1z d1z vss 10f
cwd2p d2p vss 10f
cwd2m d2m vss 10f
cwd2z d2z vss 10f

* input to sub-ADC 1, 40 um, all of it beside lat1
cwvinp vinp vss 2f
cwvinn vinn vss 2f
cwvind vinp vinn 4.4f
cwvinplat vinp lat1 2.4f
cwvinnlat vinn lat1 2.4f

* residue to sub-ADC 2, 60 um, all of it beside lat2
cwresp2 resp vss 3f
cwresn2 resn vss 3f
cwresd2 resp resn 6.6f
cwresplat resp lat2 3.6f
cwresnlat resn lat2 3.6f

* residue on to the back end, 100 um beside its sampling phase
cwrespb resp vss 5f
cwresnb resn vss 5f
cwresdb resp resn 11f
cwrespph2 resp ph2 6f
cwresnph2 resn ph2 6f

* references to sub-ADC 1, 110 um down the left channel, 40 um of it beside lat1
cwrefp1 refp vss 5.5f
cwrefn1 refn vss 5.5f
cwrefd1 refp refn 12.1f
cwrefplat1 refp lat1 2.4f
cwrefnlat1 refn lat1 2.4f

* references to sub-ADC 2, 360 um above the core and down the right channel, 40 um of it beside lat2
cwrefp2 refp vss 18f
cwrefn2 refn vss 18f
cwrefd2 refp refn 39.6f
cwrefplat2 refp lat2 2.4f
cwrefnlat2 refn lat2 2.4f

* vcm to the back end, 460 um, 360 um of it beside refn and 30 um beside ph2e at the bottom-plate switches
cwvcm vcm vss 23f
cwvcmref vcm refn 39.6f
cwvcmph2e vcm ph2e 3.3f

* bias current, 50 um from the bias generator, 30 um of it beside sel1
cwibias ibias vss 2.5f
cwibiassel ibias sel1 3.3f
.ends sinpa_routes

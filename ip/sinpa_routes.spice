* Sinpa top-level route estimates

* Ideal capacitors stand for the routes between the drawn blocks until the top level is drawn.
.subckt sinpa_routes vss ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 lat1 lat2
+ d1p d1m d1z d2p d2m d2z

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
.ends sinpa_routes

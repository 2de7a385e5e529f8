* Sinpa front end top level

.subckt sinpa_frontend vdd vss vinp vinn refp refn vcm vcmi clk force1 f1p f1m force2 f2p f2m hi1 lo1 hi2 lo2 resp resn

* clocks and bias
xclock vdd vss clk ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 lat1 lat2 sinpa_clkgen
xbias vdd vss ibias sinpa_bias

* sub-ADCs: stage 1 on the input, stage 2 on the amplifier output
xsub1 vdd vss vinp vinn refp refn lat1 ph1 force1 f1p f1m d1p d1m d1z hi1 lo1 sinpa_subadc
xsub2 vdd vss resp resn refp refn lat2 ph2 force2 f2p f2m d2p d2m d2z hi2 lo2 sinpa_subadc

* core: the output joins the MDAC side, and the CMFB output joins the current-source gates
xcore vdd vss vinp vinn refp refn vcm vcmi ibias resp resn resp resn cmg cmg d1p d1m d1z d2p d2m d2z
+ ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 sinpa_core

* routes between the drawn blocks, estimated until the top level is drawn
xroutes vss ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 lat1 lat2 d1p d1m d1z d2p d2m d2z
+ vinp vinn resp resn refp refn vcm ibias sinpa_routes

.ends sinpa_frontend

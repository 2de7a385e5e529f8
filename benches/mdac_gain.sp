* Sinpa MDAC gains from their capacitor ratios

.include ../ip/sinpa_mdac1.spice
.include ../ip/sinpa_mdac2.spice

* Each MDAC is held in its amplifying phase at d = +1, so Cs runs to refp on the positive side
* and to refn on the negative side, and Cf to fbp and fbn. A 1 V AC source on both summing nodes
* then drives each capacitor's current into its own DC source.

* stage 1, amplifying in ph1
vsum1p sum1p 0 dc 0.95 ac 1
vsum1n sum1n 0 dc 0.95 ac 1
vrefp1 refp1 0 1.2
vrefn1 refn1 0 0.6
vfbp1 fbp1 0 0.9
vfbn1 fbn1 0 0.9
vcm1 vcm1 0 0.9
vcmi1 vcmi1 0 0.95
vin1 vin1 0 0.9
vhigh1 high1 0 {vdd}
xmdac1 high1 0 vin1 vin1 refp1 refn1 vcm1 vcmi1 sum1p sum1n fbp1 fbn1 high1 0 0
+ high1 0 0 high1 0 high1 sinpa_mdac1

* stage 2, amplifying in ph2
vsum2p sum2p 0 dc 0.95 ac 1
vsum2n sum2n 0 dc 0.95 ac 1
vrefp2 refp2 0 1.2
vrefn2 refn2 0 0.6
vfbp2 fbp2 0 0.9
vfbn2 fbn2 0 0.9
vcm2 vcm2 0 0.9
vcmi2 vcmi2 0 0.95
vhigh2 high2 0 {vdd}
xmdac2 high2 0 refp2 refn2 vcm2 vcmi2 sum2p sum2n fbp2 fbn2 high2 0 0
+ 0 high2 0 high2 high2 0 sinpa_mdac2

.control
set num_threads=1
echo "mdac_gain: AC at 1 MHz, both MDACs in their amplifying phase"
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6

* capacitances from the currents into the DC sources, and the summing-node share of the switches
foreach stage 1 2
  let cs_p = imag(i(vrefp{$stage})) / omega
  let cs_n = imag(i(vrefn{$stage})) / omega
  let cf_p = imag(i(vfbp{$stage})) / omega
  let cf_n = imag(i(vfbn{$stage})) / omega
  let cp_p = -imag(i(vsum{$stage}p)) / omega - cs_p - cf_p
  let cp_n = -imag(i(vsum{$stage}n)) / omega - cs_n - cf_n
  let mdac{$stage}_cs_p_ff = 1e15 * real(cs_p)
  let mdac{$stage}_cs_n_ff = 1e15 * real(cs_n)
  let mdac{$stage}_cf_p_ff = 1e15 * real(cf_p)
  let mdac{$stage}_cf_n_ff = 1e15 * real(cf_n)
  let mdac{$stage}_cp_p_ff = 1e15 * real(cp_p)
  let mdac{$stage}_cp_n_ff = 1e15 * real(cp_n)
  print mdac{$stage}_cs_p_ff mdac{$stage}_cs_n_ff mdac{$stage}_cf_p_ff mdac{$stage}_cf_n_ff
  print mdac{$stage}_cp_p_ff mdac{$stage}_cp_n_ff

  * Take the differential gain as the mean of the two sides, which is what a fully differential
  * MDAC gives when the summing nodes sit at the same voltage.
  let mdac{$stage}_ratio_p = real(cs_p / cf_p)
  let mdac{$stage}_ratio_n = real(cs_n / cf_n)
  let mdac{$stage}_ratio = (mdac{$stage}_ratio_p + mdac{$stage}_ratio_n) / 2
  let mdac{$stage}_gain_p = 1 + mdac{$stage}_ratio_p
  let mdac{$stage}_gain_n = 1 + mdac{$stage}_ratio_n
  let mdac{$stage}_gain = 1 + mdac{$stage}_ratio

  * Print the gains only when every capacitor reads within a quarter of its drawn value.
  let drawn = 200e-15 / {$stage}
  compose caps values $&cs_p $&cs_n $&cf_p $&cf_n
  let worst = vecmax(abs(caps / drawn - 1))
  if worst < 0.25
    print mdac{$stage}_ratio_p mdac{$stage}_ratio_n mdac{$stage}_ratio
    print mdac{$stage}_gain_p mdac{$stage}_gain_n mdac{$stage}_gain
  else
    echo "mdac_gain: a stage {$stage} capacitor reads off its drawn value, no gain figure"
  end
end
.endc

.end

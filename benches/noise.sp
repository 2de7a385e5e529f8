* Sinpa input-referred noise, both phases held

.include ../ip/sinpa_amp.spice
.include ../ip/sinpa_mdac1.spice
.include ../ip/sinpa_mdac2.spice
.include ../ip/sinpa_bias.spice
.include next_stage.sp

* schematic copy of sinpa_core
* The noise row is judged on the schematic, and the contributors are read by device name, which an
* extraction renumbers. It must follow ip/sinpa_core.spice.
.subckt schematic_core vdd vss vinp vinn refp refn vcm vcmi ibias outp outn fbp fbn cmo cmg
+ d1p d1m d1z d2p d2m d2z ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2
xamp vdd vss sum1p sum1n sum2p sum2n outp outn cmo cmg vcm ibias ph1 ph1b ph2 ph2b sel1 sel2
+ cmf cmf sinpa_amp_body
xmdac1 vdd vss vinp vinn refp refn vcm vcmi sum1p sum1n fbp fbn d1p d1m d1z
+ ph1 ph1b ph2 ph2b ph2e ph2eb sinpa_mdac1
xmdac2 vdd vss refp refn vcm vcmi sum2p sum2n fbp fbn d2p d2m d2z
+ ph1 ph1b ph1e ph1eb ph2 ph2b sinpa_mdac2
.ends schematic_core


* supplies and references
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vlog vlog 0 {vdd}
vrefp refp_s 0 1.2
vrefn refn_s 0 0.6
vvcm vcm_s 0 0.9
vvcmi vcmi_s 0 0.95
rrefp refp_s refp 10
rrefn refn_s refn 10
rvcm vcm_s vcm 10
rvcmi vcmi_s vcmi 10
crefp refp 0 100p
crefn refn 0 100p
cvcm vcm 0 100p
cvcmi vcmi 0 100p
rinp vcm vinp 100
rinn vcm vinn 100
vvcmdc vcm_dc 0 0.9

* bias generators, one a core on its own supply
xbiasa vdda 0 ibiasa sinpa_bias
xbiasb vddb 0 ibiasb sinpa_bias

* held phase levels, high and low
rhi vlog hi 50
rlo 0 lo 50

* ph1 held: stage 1 amplifies at code 0, stage 2 samples
xa vdda 0 vinp vinn refp refn vcm vcmi ibiasa outpa outna outpa outna cmoa cmoa
+ lo lo hi lo lo lo hi lo hi lo lo hi lo hi hi lo schematic_core
xnexta vdda outpa outna lo hi vcm_dc next_stage

* ph2 held: stage 2 amplifies at code 0, stage 1 samples
xb vddb 0 vinp vinn refp refn vcm vcmi ibiasb outpb outnb outpb outnb cmob cmob
+ lo lo lo lo lo hi lo hi lo hi hi lo hi lo lo hi schematic_core
xnextb vddb outpb outnb hi lo vcm_dc next_stage

* held output, differential servo on the summing nodes
* The servo reaches the summing nodes only through the 1 Gohm DC paths and a 1 F filter, so it is
* open over the noise band and holds the output at zero. The summing nodes get 1 Gohm, because
* junction leakage of the open switches pulls them more than 0.2 V through 1 Tohm at 85 C.
bsva sva_raw 0 v = 1000*(v(outpa) - v(outna))
bsvb svb_raw 0 v = 1000*(v(outpb) - v(outnb))
rsva sva_raw sva 1G noisy=0
rsvb svb_raw svb 1G noisy=0
csva sva 0 1
csvb svb 0 1
bsumpa sumpa 0 v = v(vcmi) + v(sva)/2
bsumna sumna 0 v = v(vcmi) - v(sva)/2
bsumpb sumpb 0 v = v(vcmi) + v(svb)/2
bsumnb sumnb 0 v = v(vcmi) - v(svb)/2
rsum1p xa.sum1p sumpa 1G noisy=0
rsum1n xa.sum1n sumna 1G noisy=0
rsum2p xb.sum2p sumpb 1G noisy=0
rsum2n xb.sum2n sumnb 1G noisy=0

* SC CMFB operating point, servo on the cmo level
* In steady state the refresh makes cmo minus vbk equal the output CM minus vcm. The cmo level is
* forced through 1 Gohm rather than 1 Tohm, because the leakage of the open refresh switch (about
* 0.1 Tohm) would otherwise set it.
bcma cma_raw 0 v = 0.65 - 1e4*(v(cmoa) - v(xa.xamp.vbk) - (v(outpa) + v(outna))/2 + v(vcm))
bcmb cmb_raw 0 v = 0.65 - 1e4*(v(cmob) - v(xb.xamp.vbk) - (v(outpb) + v(outnb))/2 + v(vcm))
rcma cma_raw cmrefa 1G noisy=0
rcmb cmb_raw cmrefb 1G noisy=0
ccma cmrefa 0 1
ccmb cmrefb 0 1
rcmoa cmoa cmrefa 1G noisy=0
rcmob cmob cmrefb 1G noisy=0

* sampled voltages
* In ph1 stage 2 samples the output on Cs2 and Cf2 (equal), bottom plates against its held summing
* node. In ph2 the back end samples it on its own capacitors.
bsampa sampa 0 v = (v(xa.xmdac2.bsp) + v(xa.xmdac2.bfp) - v(xa.xmdac2.bsn) - v(xa.xmdac2.bfn))/2
+ - v(xa.sum2p) + v(xa.sum2n)
bsampb sampb 0 v = v(xnextb.bep) - v(xnextb.ben)

* noise analysis input (only the output noise is used)
vnin nin 0 dc 0 ac 1
rnin nin 0 1k noisy=0

* temperature readout
rtemp vcm 0 1meg noisy=0

.control
set num_threads=1
echo "noise: held operating point"
op
let resa = v(cmoa) - v(xa.xamp.vbk) - (v(outpa) + v(outna))/2 + v(vcm)
let resb = v(cmob) - v(xb.xamp.vbk) - (v(outpb) + v(outnb))/2 + v(vcm)
let outa = v(outpa) - v(outna)
let outb = v(outpb) - v(outnb)
echo "noise: CMFB residual $&resa $&resb, outputs $&outa $&outb"
let tk = @rtemp[temp] + 273.15
set tk = "$&tk"
echo "noise: temperature $tk K"
destroy all

* candidate contributors by model
set amp_n = ( xmbias xmtail xmtc xmbtc xmsel1 xmsel2 xm1p xm1n xm2p xm2n xmcn xmcp xmbpn xmrk xmbnc xmbpcn xmsd xmsm xmkp xmkn xsa1n xsa2n xsa3n xsa4n xsa5n xsa6n xsb1n xsb2n xsb3n xsb4n xsb5n xsb6n )
set amp_p = ( xmbtcp xmpcn xmpcp xmlfn xmlfp xmlcn xmlcp xmbp xmrn xmrp xmbncp xmbpc xmsn xmsp xmcmf xmop xmon xsa1p xsa2p xsa3p xsa4p xsa5p xsa6p xsb1p xsb2p xsb3p xsb4p xsb5p xsb6p )
set mdac_n = ( xszpn xsznn xsisp_n xsifp_n xsisn_n xsifn_n xsfp_n xsfn_n xsdpp_n xsdzp_n xsdmp_n xsdpn_n xsdzn_n xsdmn_n )
set mdac_p = ( xszpp xsznp xsisp_p xsifp_p xsisn_p xsifn_p xsfp_p xsfn_p xsdpp_p xsdzp_p xsdmp_p xsdpn_p xsdzn_p xsdmn_p )
* The bias generators are their extraction, whose devices carry the extractor's numbers, so they are
* left out of the ranking; their noise is in the total all the same.

* Integrate each held phase over what the next stage samples, then rank the contributors.
* The next stage's own switches (stage 2 sampling and summing-node switches in ph1, the back end's
* in ph2) make the sampled kT/C noise that is added below, so their share is taken out here.
foreach stage 1 2
  if $stage = 1
    echo "noise: ph1, stage 1 amplifying, across the stage 2 sampling capacitors"
    noise v(sampa) vnin dec 20 10k 10G 1
    set core = xa
    set mdacs = ( xmdac1 )
    set next_n = ( xa.xmdac2.xsisp_n xa.xmdac2.xsifp_n xa.xmdac2.xsisn_n xa.xmdac2.xsifn_n xa.xmdac2.xszpn xa.xmdac2.xsznn )
    set next_p = ( xa.xmdac2.xsisp_p xa.xmdac2.xsifp_p xa.xmdac2.xsisn_p xa.xmdac2.xsifn_p xa.xmdac2.xszpp xa.xmdac2.xsznp )
  else
    echo "noise: ph2, stage 2 amplifying, across the back end's capacitors"
    noise v(sampb) vnin dec 20 10k 10G 1
    set core = xb
    set mdacs = ( xmdac1 xmdac2 )
    set next_n = ( xnextb.xswp_n xnextb.xswn_n )
    set next_p = ( xnextb.xswp_p xnextb.xswn_p )
  end
  let total = onoise_total
  let next = 0
  foreach dev $next_n
    let next = next + onoise_total.m.{$dev}.msky130_fd_pr__nfet_01v8_lvt^2
  end
  foreach dev $next_p
    let next = next + onoise_total.m.{$dev}.msky130_fd_pr__pfet_01v8_lvt^2
  end
  let own = sqrt(total^2 - next)
  let next_uv = 1e6*sqrt(next)
  let total_uv = 1e6*total
  let own_uv = 1e6*own
  echo "noise: stage $stage sampled $&total_uv uV, next-stage switches $&next_uv uV, rest $&own_uv uV"
  set own{$stage} = "$&own"
  set switches{$stage} = "$&next_uv"

  * five largest contributors among the candidates
  * In ph1 the switches of MDAC2 that conduct are the next stage's own, so MDAC2 is left out there.
  set names = ( )
  let values = vector(200)
  let count = 0
  foreach dev $amp_n
    set names = ( $names {$core}.xamp.{$dev} )
    let values[count] = onoise_total.m.{$core}.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt
    let count = count + 1
  end
  foreach dev $amp_p
    set names = ( $names {$core}.xamp.{$dev} )
    let values[count] = onoise_total.m.{$core}.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt
    let count = count + 1
  end
  foreach mdac $mdacs
    foreach dev $mdac_n
      set names = ( $names {$core}.{$mdac}.{$dev} )
      let values[count] = onoise_total.m.{$core}.{$mdac}.{$dev}.msky130_fd_pr__nfet_01v8_lvt
      let count = count + 1
    end
    foreach dev $mdac_p
      set names = ( $names {$core}.{$mdac}.{$dev} )
      let values[count] = onoise_total.m.{$core}.{$mdac}.{$dev}.msky130_fd_pr__pfet_01v8_lvt
      let count = count + 1
    end
  end
  foreach rank 1 2 3 4 5
    let best = -1
    let where = 0
    let index = 0
    while index < count
      if values[index] > best
        let best = values[index]
        let where = index
      end
      let index = index + 1
    end
    let values[where] = -1
    let position = where + 1
    let best_uv = 1e6*best
    echo "noise: stage $stage contributor $rank $names[$&position] $&best_uv uV at the sampling capacitors"
  end
  destroy all
end

* Refer to the input: the ph1 sample through the stage 1 gain of 2, the ph2 sample through 4.
* ngspice has no periodic noise analysis, so the total is an estimate from .noise and the sampled
* kT/C terms.
let kt = 1.380649e-23*$tk
let amp1_uv = 1e6*$own1/2
let amp2_uv = 1e6*$own2/4
let ktc1_uv = 1e6*sqrt(2*kt/400e-15)
let ktc2_uv = 1e6*sqrt(2*kt/200e-15)/2
let ktcbe_uv = 1e6*sqrt(2*kt/100e-15)/4
let switches1_uv = $switches1/2
let switches2_uv = $switches2/4
let total_uv = sqrt(amp1_uv^2 + amp2_uv^2 + ktc1_uv^2 + ktc2_uv^2 + ktcbe_uv^2)
let input_noise_lsb = total_uv*1e-6/(1.2/1024)
echo "amp1_uv = $&amp1_uv"
echo "amp2_uv = $&amp2_uv"
echo "ktc1_uv = $&ktc1_uv"
echo "ktc2_uv = $&ktc2_uv"
echo "ktc_backend_uv = $&ktcbe_uv"
echo "switches1_noise_uv = $&switches1_uv"
echo "switches2_noise_uv = $&switches2_uv"
echo "total_uv = $&total_uv"
echo "input_noise_lsb = $&input_noise_lsb"
.endc

.end

* Sinpa amplifier loop stability, both phases held

.include ../ip/sinpa_core.spice
.include ../ip/sinpa_amp.spice
.include ../ip/sinpa_mdac1.spice
.include ../ip/sinpa_mdac2.spice
.include ../ip/sinpa_bias.spice
.include next_stage.sp

* schematic copy of sinpa_core with the first-stage CM loop open at cmf/cmfl
* It must follow ip/sinpa_core.spice. It holds the probes that the extracted core has no names for:
* an extraction of capacitance only leaves the DC operating point as it is, so the stack margins
* read here are those of the core at the same output.
.subckt twin_core vdd vss vinp vinn refp refn vcm vcmi ibias outp outn fbp fbn cmo cmg
+ d1p d1m d1z d2p d2m d2z ph1 ph1b ph1e ph1eb ph2 ph2b ph2e ph2eb sel1 sel2 cmf cmfl
xamp vdd vss sum1p sum1n sum2p sum2n outp outn cmo cmg vcm ibias ph1 ph1b ph2 ph2b sel1 sel2
+ cmf cmfl sinpa_amp_body
xmdac1 vdd vss vinp vinn refp refn vcm vcmi sum1p sum1n fbp fbn d1p d1m d1z
+ ph1 ph1b ph2 ph2b ph2e ph2eb sinpa_mdac1
xmdac2 vdd vss refp refn vcm vcmi sum2p sum2n fbp fbn d2p d2m d2z
+ ph1 ph1b ph1e ph1eb ph2 ph2b sinpa_mdac2
.ends twin_core


* supplies and references
vdda vdda 0 {vdd}
vddb vddb 0 {vdd}
vddta vddta 0 {vdd}
vddtb vddtb 0 {vdd}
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

* bias generators, one a core on its own supply, with ammeters on the core supply and ibias
xbiasa vdda 0 ibgena sinpa_bias
xbiasb vddb 0 ibgenb sinpa_bias
xbiasta vddta 0 ibgenta sinpa_bias
xbiastb vddtb 0 ibgentb sinpa_bias
vmiba ibgena ibiasa 0
vmibb ibgenb ibiasb 0
vmibta ibgenta ibiasta 0
vmibtb ibgentb ibiastb 0
vmcorea vdda vddca 0
vmcoreb vddb vddcb 0

* held phase levels, high and low
rhi vlog hi 50
rlo 0 lo 50

* ph1 held: stage 1 amplifies at code 0, stage 2 samples
xa vddca 0 vinp vinn refp refn vcm vcmi ibiasa outpa outna fbpa fbna cmoa cmga
+ lo lo hi lo lo lo hi lo hi lo lo hi lo hi hi lo sinpa_core
xta vddta 0 vinp vinn refp refn vcm vcmi ibiasta outpta outnta fbpta fbnta cmota cmgta
+ lo lo hi lo lo lo hi lo hi lo lo hi lo hi hi lo cmfta cmflta twin_core
xnexta vdda fbpa fbna lo hi vcm_dc next_stage
xnextta vddta fbpta fbnta lo hi vcm_dc next_stage

* ph2 held: stage 2 amplifies at code 0, stage 1 samples
xb vddcb 0 vinp vinn refp refn vcm vcmi ibiasb outpb outnb fbpb fbnb cmob cmgb
+ lo lo lo lo lo hi lo hi lo hi hi lo hi lo lo hi sinpa_core
xtb vddtb 0 vinp vinn refp refn vcm vcmi ibiastb outptb outntb fbptb fbntb cmotb cmgtb
+ lo lo lo lo lo hi lo hi lo hi hi lo hi lo lo hi cmftb cmfltb twin_core
xnextb vddb fbpb fbnb hi lo vcm_dc next_stage
xnexttb vddtb fbptb fbntb hi lo vcm_dc next_stage

* differential Tian probes, out to fb
vtpa fbpa outpa dc 0 ac 0
vtna fbna outna dc 0 ac 0
itpa 0 outpa dc 0 ac 0
itna 0 outna dc 0 ac 0
vtpb fbpb outpb dc 0 ac 0
vtnb fbnb outnb dc 0 ac 0
itpb 0 outpb dc 0 ac 0
itnb 0 outnb dc 0 ac 0
vtpta fbpta outpta 0
vtnta fbnta outnta 0
vtptb fbptb outptb 0
vtntb fbntb outntb 0

* common-mode Tian probes, cmo to cmg
vtca cmga cmoa dc 0 ac 0
itca 0 cmoa dc 0 ac 0
vtcb cmgb cmob dc 0 ac 0
itcb 0 cmob dc 0 ac 0
vtcta cmgta cmota 0
vtctb cmgtb cmotb 0

* first-stage CM Tian probes, cmf to the load gates
vtfa cmflta cmfta dc 0 ac 0
itfa 0 cmfta dc 0 ac 0
vtfb cmfltb cmftb dc 0 ac 0
itfb 0 cmftb dc 0 ac 0

* first-stage CM kick for the transient, 10 uA for 2 ns into cmf
ikicka 0 cmfta pulse(0 10u 2n 0.1n 0.1n 2n 1)
ikickb 0 cmftb pulse(0 10u 2n 0.1n 0.1n 2n 1)

* held output, differential servo on the summing nodes
* The servo reaches the summing nodes only through the 1 Gohm DC paths and a 1 F filter, so it is
* open at every AC frequency and in the transient. The summing nodes get 1 Gohm, because junction
* leakage of the open switches pulls them more than 0.2 V through 1 Tohm at 85 C.
vtarget target 0 0
bsva sva_raw 0 v = 1000*(v(outpa) - v(outna) - v(target))
bsvb svb_raw 0 v = 1000*(v(outpb) - v(outnb) - v(target))
bsvta svta_raw 0 v = 1000*(v(outpta) - v(outnta) - v(target))
bsvtb svtb_raw 0 v = 1000*(v(outptb) - v(outntb) - v(target))
rsva sva_raw sva 1G
rsvb svb_raw svb 1G
rsvta svta_raw svta 1G
rsvtb svtb_raw svtb 1G
csva sva 0 1
csvb svb 0 1
csvta svta 0 1
csvtb svtb 0 1
* summing-node CM of the amplifying phase
* Bottom-plate sampling moves each summing node away from vcmi by its feedback factor times the output
* CM's distance from vcm, with opposite signs for the two stages, so the servo holds that CM. It is
* filtered like the differential servo and so leaves every AC figure as it is.
bcm1a cm1a_raw 0 v = v(vcmi) + 0.43*((v(outpa) + v(outna))/2 - v(vcm))
bcm2b cm2b_raw 0 v = v(vcmi) + 0.38*(v(vcm) - (v(outpb) + v(outnb))/2)
bcm1ta cm1ta_raw 0 v = v(vcmi) + 0.43*((v(outpta) + v(outnta))/2 - v(vcm))
bcm2tb cm2tb_raw 0 v = v(vcmi) + 0.38*(v(vcm) - (v(outptb) + v(outntb))/2)
rcm1a cm1a_raw cm1a 1G
rcm2b cm2b_raw cm2b 1G
rcm1ta cm1ta_raw cm1ta 1G
rcm2tb cm2tb_raw cm2tb 1G
ccm1a cm1a 0 1
ccm2b cm2b 0 1
ccm1ta cm1ta 0 1
ccm2tb cm2tb 0 1
bsumpa sumpa 0 v = v(cm1a) + v(sva)/2
bsumna sumna 0 v = v(cm1a) - v(sva)/2
bsumpb sumpb 0 v = v(cm2b) + v(svb)/2
bsumnb sumnb 0 v = v(cm2b) - v(svb)/2
bsumpta sumpta 0 v = v(cm1ta) + v(svta)/2
bsumnta sumnta 0 v = v(cm1ta) - v(svta)/2
bsumptb sumptb 0 v = v(cm2tb) + v(svtb)/2
bsumntb sumntb 0 v = v(cm2tb) - v(svtb)/2
rsum1p xa.sum1p sumpa 1G
rsum1n xa.sum1n sumna 1G
rsum2p xb.sum2p sumpb 1G
rsum2n xb.sum2n sumnb 1G
rsum1pt xta.sum1p sumpta 1G
rsum1nt xta.sum1n sumnta 1G
rsum2pt xtb.sum2p sumptb 1G
rsum2nt xtb.sum2n sumntb 1G

* SC CMFB operating point, servo on the cmo level
* In steady state the refresh makes cmo minus vbk equal the output CM minus vcm. The cmo level is
* forced through 1 Gohm rather than 1 Tohm, because the leakage of the open refresh switch (about
* 0.1 Tohm) would otherwise set it. The cores take vbk from their copies, where it has a name.
bcma cma_raw 0 v = 0.65 - 1e4*(v(cmoa) - v(xta.xamp.vbk) - (v(outpa) + v(outna))/2 + v(vcm))
bcmb cmb_raw 0 v = 0.65 - 1e4*(v(cmob) - v(xtb.xamp.vbk) - (v(outpb) + v(outnb))/2 + v(vcm))
bcmta cmta_raw 0 v = 0.65 - 1e4*(v(cmota) - v(xta.xamp.vbk) - (v(outpta) + v(outnta))/2 + v(vcm))
bcmtb cmtb_raw 0 v = 0.65 - 1e4*(v(cmotb) - v(xtb.xamp.vbk) - (v(outptb) + v(outntb))/2 + v(vcm))
rcma cma_raw cmrefa 1G
rcmb cmb_raw cmrefb 1G
rcmta cmta_raw cmrefta 1G
rcmtb cmtb_raw cmreftb 1G
ccma cmrefa 0 1
ccmb cmrefb 0 1
ccmta cmrefta 0 1
ccmtb cmreftb 0 1
rcmoa cmoa cmrefa 1G
rcmob cmob cmrefb 1G
rcmota cmota cmrefta 1G
rcmotb cmotb cmreftb 1G

* operating-point hints
* The extracted core at ss_cold settled the zero-output point of stage 2 in a second state (output CM
* 0.44 V, 70 uA), so every operating point starts from the intended common modes.
.nodeset v(outpa)=0.9 v(outna)=0.9 v(outpb)=0.9 v(outnb)=0.9 v(outpta)=0.9 v(outnta)=0.9 v(outptb)=0.9 v(outntb)=0.9
.nodeset v(xa.sum1p)=0.95 v(xa.sum1n)=0.95 v(xb.sum2p)=0.95 v(xb.sum2n)=0.95

.control
set num_threads=1

* signal-path devices of each held phase, and their model names
set nmos1 = ( xmtail xmtc xm1p xm1n xmcn xmcp xmkp xmkn )
set nmos2 = ( xmtail xmtc xm2p xm2n xmcn xmcp xmkp xmkn )
set pmos = ( xmpcn xmpcp xmlfn xmlfp xmlcn xmlcp xmop xmon )

* Hold each output level, then take the gain and the stack margins there.
set gain1 = 1e9
set gain2 = 1e9
set held = 1
setplot const
let stack = vector(32)*0 + 1e9
set levels = ( -0.6 0.6 0 )
foreach level $levels
  echo "amp_loop: output held at $level V differential"
  alter vtarget dc = $level
  op
  let out1 = v(outpa) - v(outna)
  let out2 = v(outpb) - v(outnb)
  let outt1 = v(outpta) - v(outnta)
  let outt2 = v(outptb) - v(outntb)
  echo "amp_loop: outputs $&out1 $&out2, copies $&outt1 $&outt2"

  * A level that the servo cannot reach leaves the gain rows without a figure.
  let miss = abs(out1 - $level) + abs(out2 - $level) + abs(outt1 - $level) + abs(outt2 - $level)
  if miss > 1e-3
    set held = 0
    echo "amp_loop: output not held at $level V"
  end

  * smallest VDS - VDSAT in each held phase, read in the copies
  * The tail switch works in triode, so its drop is printed and kept out of the minimum.
  foreach stage 1 2
    if $stage = 1
      set copy = xta
      set nlist = ( $nmos1 )
    else
      set copy = xtb
      set nlist = ( $nmos2 )
    end
    let switch_mv = 1000*@m.{$copy}.xamp.xmsel{$stage}.msky130_fd_pr__nfet_01v8_lvt[vds]
    echo "amp_loop: stage $stage at $level V, xmsel$stage drop $&switch_mv mV"
    let worst = 1e9
    set worstname = none
    let start_index = 16*($stage - 1)
    set k = "$&start_index"
    foreach dev $nlist
      let margin = @m.{$copy}.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.{$copy}.xamp.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
      let margin_mv = 1000*margin
      echo "amp_loop: stage $stage at $level V, $dev margin $&margin_mv mV"
      if margin < worst
        let worst = margin
        set worstname = $dev
      end
      if margin_mv < const.stack[$k]
        let const.stack[$k] = margin_mv
      end
      let next = $k + 1
      set k = "$&next"
    end
    foreach dev $pmos
      let margin = @m.{$copy}.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vds] - @m.{$copy}.xamp.{$dev}.msky130_fd_pr__pfet_01v8_lvt[vdsat]
      let margin_mv = 1000*margin
      echo "amp_loop: stage $stage at $level V, $dev margin $&margin_mv mV"
      if margin < worst
        let worst = margin
        set worstname = $dev
      end
      if margin_mv < const.stack[$k]
        let const.stack[$k] = margin_mv
      end
      let next = $k + 1
      set k = "$&next"
    end
    let worst_mv = 1000*worst
    if $level = -0.6
      echo "margin{$stage}_neg_mv = $&worst_mv"
      echo "amp_loop: stage $stage smallest margin at -0.6 V in $worstname"
    end
    if $level = 0.6
      echo "margin{$stage}_pos_mv = $&worst_mv"
      echo "amp_loop: stage $stage smallest margin at +0.6 V in $worstname"
    end
    if $level = 0
      echo "margin{$stage}_zero_mv = $&worst_mv"
      echo "amp_loop: stage $stage smallest margin at 0 V in $worstname"
    end
  end

  * Take the gain at 100 Hz, output over summing node, from the cores.
  alter @vtpa[acmag] = 0.5
  alter @vtna[acmag] = 0.5
  alter @vtna[acphase] = 180
  alter @vtpb[acmag] = 0.5
  alter @vtnb[acmag] = 0.5
  alter @vtnb[acphase] = 180
  ac lin 1 100 100
  let a1 = (v(outpa) - v(outna))/(v(xa.sum1p) - v(xa.sum1n))
  let a2 = (v(outpb) - v(outnb))/(v(xb.sum2p) - v(xb.sum2n))
  let g1 = db(a1)
  let g2 = db(a2)
  echo "amp_loop: gain at $level V, $&g1 dB and $&g2 dB"
  if g1 < $gain1
    set gain1 = "$&g1"
  end
  if g2 < $gain2
    set gain2 = "$&g2"
  end
  alter @vtpa[acmag] = 0
  alter @vtna[acmag] = 0
  alter @vtpb[acmag] = 0
  alter @vtnb[acmag] = 0
  destroy all
end

* Print each device's smallest margin over the three levels.
set k = 0
foreach stage 1 2
  if $stage = 1
    set nlist = ( $nmos1 )
  else
    set nlist = ( $nmos2 )
  end
  foreach dev $nlist $pmos
    let shown = const.stack[$k]
    echo "stack{$stage}_{$dev}_mv = $&shown"
    let next = $k + 1
    set k = "$&next"
  end
end

* Report the operating point at zero output.
op
let resa = v(cmoa) - v(xta.xamp.vbk) - (v(outpa) + v(outna))/2 + v(vcm)
let resb = v(cmob) - v(xtb.xamp.vbk) - (v(outpb) + v(outnb))/2 + v(vcm)
echo "amp_loop: CMFB residual $&resa $&resb"
let vout_cm1 = (v(outpa) + v(outna))/2
let vout_cm2 = (v(outpb) + v(outnb))/2
let vsum1_cm = (v(xa.sum1p) + v(xa.sum1n))/2
let vsum2_cm = (v(xb.sum2p) + v(xb.sum2n))/2
let vfirst_cm1 = (v(xta.xamp.firstp) + v(xta.xamp.firstn))/2
let vfirst_cm2 = (v(xtb.xamp.firstp) + v(xtb.xamp.firstn))/2
let vbk1 = v(xta.xamp.vbk)
let vbk2 = v(xtb.xamp.vbk)
let vcmg1 = v(cmga)
let vcmg2 = v(cmgb)
let vtail1 = v(xta.xamp.tail)
let vtail2 = v(xtb.xamp.tail)
let offset1_mv = 1000*(v(xa.sum1p) - v(xa.sum1n))
let offset2_mv = 1000*(v(xb.sum2p) - v(xb.sum2n))
let ibias1_ua = 1e6*i(vmiba)
let ibias2_ua = 1e6*i(vmibb)
let amp_current1_ua = 1e6*(i(vmcorea) + i(vmiba))
let amp_current2_ua = 1e6*(i(vmcoreb) + i(vmibb))
echo "vsum1_cm = $&vsum1_cm"
echo "vsum2_cm = $&vsum2_cm"
echo "vout_cm1 = $&vout_cm1"
echo "vout_cm2 = $&vout_cm2"
echo "vfirst_cm1 = $&vfirst_cm1"
echo "vfirst_cm2 = $&vfirst_cm2"
echo "vbk1 = $&vbk1"
echo "vbk2 = $&vbk2"
echo "vcmg1 = $&vcmg1"
echo "vcmg2 = $&vcmg2"
echo "vtail1 = $&vtail1"
echo "vtail2 = $&vtail2"
echo "offset1_mv = $&offset1_mv"
echo "offset2_mv = $&offset2_mv"
echo "ibias1_ua = $&ibias1_ua"
echo "ibias2_ua = $&ibias2_ua"
echo "amp_current1_ua = $&amp_current1_ua"
echo "amp_current2_ua = $&amp_current2_ua"
destroy all

echo "amp_loop: differential and first-stage CM loops, voltage and current injection"
alter @vtpa[acmag] = 0.5
alter @vtna[acmag] = 0.5
alter @vtna[acphase] = 180
alter @vtpb[acmag] = 0.5
alter @vtnb[acmag] = 0.5
alter @vtnb[acphase] = 180
alter @vtfa[acmag] = 1
alter @vtfb[acmag] = 1
ac dec 20 100 10G
alter @vtpa[acmag] = 0
alter @vtna[acmag] = 0
alter @vtpb[acmag] = 0
alter @vtnb[acmag] = 0
alter @vtfa[acmag] = 0
alter @vtfb[acmag] = 0
alter @itpa[acmag] = 0.5
alter @itna[acmag] = 0.5
alter @itna[acphase] = 180
alter @itpb[acmag] = 0.5
alter @itnb[acmag] = 0.5
alter @itnb[acphase] = 180
alter @itfa[acmag] = 1
alter @itfb[acmag] = 1
ac dec 20 100 10G
alter @itpa[acmag] = 0
alter @itna[acmag] = 0
alter @itpb[acmag] = 0
alter @itnb[acmag] = 0
alter @itfa[acmag] = 0
alter @itfb[acmag] = 0

echo "amp_loop: output common-mode loop, voltage and current injection"
alter @vtca[acmag] = 1
alter @vtcb[acmag] = 1
ac dec 20 100 10G
alter @vtca[acmag] = 0
alter @vtcb[acmag] = 0
alter @itca[acmag] = 1
alter @itcb[acmag] = 1
ac dec 20 100 10G

* Combine the two injections (Tian): T = (Tv Ti - 1)/(Tv + Ti + 2).
let tv1 = -(ac1.v(outpa) - ac1.v(outna))/(ac1.v(fbpa) - ac1.v(fbna))
let if1 = -(ac2.i(vtpa) - ac2.i(vtna))
let ti1 = (1 - if1)/if1
let t1 = (tv1*ti1 - 1)/(tv1 + ti1 + 2)
let tv2 = -(ac1.v(outpb) - ac1.v(outnb))/(ac1.v(fbpb) - ac1.v(fbnb))
let if2 = -(ac2.i(vtpb) - ac2.i(vtnb))
let ti2 = (1 - if2)/if2
let t2 = (tv2*ti2 - 1)/(tv2 + ti2 + 2)
let tvf1 = -ac1.v(cmfta)/ac1.v(cmflta)
let iff1 = -ac2.i(vtfa)
let tif1 = (1 - iff1)/iff1
let tf1 = (tvf1*tif1 - 1)/(tvf1 + tif1 + 2)
let tvf2 = -ac1.v(cmftb)/ac1.v(cmfltb)
let iff2 = -ac2.i(vtfb)
let tif2 = (1 - iff2)/iff2
let tf2 = (tvf2*tif2 - 1)/(tvf2 + tif2 + 2)
let tvc1 = -ac3.v(cmoa)/ac3.v(cmga)
let ifc1 = -ac4.i(vtca)
let tic1 = (1 - ifc1)/ifc1
let tc1 = (tvc1*tic1 - 1)/(tvc1 + tic1 + 2)
let tvc2 = -ac3.v(cmob)/ac3.v(cmgb)
let ifc2 = -ac4.i(vtcb)
let tic2 = (1 - ifc2)/ifc2
let tc2 = (tvc2*tic2 - 1)/(tvc2 + tic2 + 2)

* feedback factor at 1 MHz, clear of the DC paths
let a1 = (ac1.v(outpa) - ac1.v(outna))/(ac1.v(xa.sum1p) - ac1.v(xa.sum1n))
let a2 = (ac1.v(outpb) - ac1.v(outnb))/(ac1.v(xb.sum2p) - ac1.v(xb.sum2n))
let beta1 = mag(t1[80])/mag(a1[80])
let beta2 = mag(t2[80])/mag(a2[80])

let lg1 = mag(t1)
let lg2 = mag(t2)
let lgf1 = mag(tf1)
let lgf2 = mag(tf2)
let lgc1 = mag(tc1)
let lgc2 = mag(tc2)
let ph1 = 180/pi*cph(t1)
let ph2 = 180/pi*cph(t2)
let phf1 = 180/pi*cph(tf1)
let phf2 = 180/pi*cph(tf2)
let phc1 = 180/pi*cph(tc1)
let phc2 = 180/pi*cph(tc2)

* write the differential loop gains for the datasheet plots
set wr_singlescale
set wr_vecnames
wrdata amp_loop_gain.txt lg1 ph1 lg2 ph2

meas ac ugf1 when lg1=1 fall=1
meas ac ugf2 when lg2=1 fall=1
meas ac ugff1 when lgf1=1 fall=1
meas ac ugff2 when lgf2=1 fall=1
meas ac ugfc1 when lgc1=1 fall=1
meas ac ugfc2 when lgc2=1 fall=1
meas ac phu1 find ph1 at=ugf1
meas ac phu2 find ph2 at=ugf2
meas ac phuf1 find phf1 at=ugff1
meas ac phuf2 find phf2 at=ugff2
meas ac phuc1 find phc1 at=ugfc1
meas ac phuc2 find phc2 at=ugfc2

* Wrap the crossover phase into (-360, 0] before taking the margin. A loop whose phase has
* risen above zero at crossover is unstable and must not read as a margin above 180 degrees.
let pm1_deg = 180 + phu1 - 360*ceil(phu1/360)
let pm2_deg = 180 + phu2 - 360*ceil(phu2/360)
let first_cm_pm1_deg = 180 + phuf1 - 360*ceil(phuf1/360)
let first_cm_pm2_deg = 180 + phuf2 - 360*ceil(phuf2/360)
let cm_pm1_deg = 180 + phuc1 - 360*ceil(phuc1/360)
let cm_pm2_deg = 180 + phuc2 - 360*ceil(phuc2/360)
let ugf1_mhz = ugf1/1e6
let ugf2_mhz = ugf2/1e6
let first_cm_ugf1_mhz = ugff1/1e6
let first_cm_ugf2_mhz = ugff2/1e6
let cm_ugf1_mhz = ugfc1/1e6
let cm_ugf2_mhz = ugfc2/1e6
let loop_sign1 = real(t1[0])/abs(real(t1[0]))
let loop_sign2 = real(t2[0])/abs(real(t2[0]))

* CM loop gains and signs at 10 kHz, above the corners of the 1 Gohm paths
let cm_loop_sign1 = real(tc1[40])/abs(real(tc1[40]))
let cm_loop_sign2 = real(tc2[40])/abs(real(tc2[40]))
let cm_loop_db1 = db(tc1[40])
let cm_loop_db2 = db(tc2[40])
let first_cm_sign1 = real(tf1[40])/abs(real(tf1[40]))
let first_cm_sign2 = real(tf2[40])/abs(real(tf2[40]))
let first_cm_db1 = db(tf1[40])
let first_cm_db2 = db(tf2[40])
let first_cm_phase1 = phf1[40]
let first_cm_phase2 = phf2[40]

if $held = 1
  echo "gain1_db = $gain1"
  echo "gain2_db = $gain2"
end
echo "pm1_deg = $&pm1_deg"
echo "pm2_deg = $&pm2_deg"
echo "cm_pm1_deg = $&cm_pm1_deg"
echo "cm_pm2_deg = $&cm_pm2_deg"
echo "first_cm_pm1_deg = $&first_cm_pm1_deg"
echo "first_cm_pm2_deg = $&first_cm_pm2_deg"
echo "ugf1_mhz = $&ugf1_mhz"
echo "ugf2_mhz = $&ugf2_mhz"
echo "cm_ugf1_mhz = $&cm_ugf1_mhz"
echo "cm_ugf2_mhz = $&cm_ugf2_mhz"
echo "first_cm_ugf1_mhz = $&first_cm_ugf1_mhz"
echo "first_cm_ugf2_mhz = $&first_cm_ugf2_mhz"
echo "beta1 = $&beta1"
echo "beta2 = $&beta2"
echo "loop_sign1 = $&loop_sign1"
echo "loop_sign2 = $&loop_sign2"
echo "cm_loop_sign1 = $&cm_loop_sign1"
echo "cm_loop_sign2 = $&cm_loop_sign2"
echo "cm_loop_db1 = $&cm_loop_db1"
echo "cm_loop_db2 = $&cm_loop_db2"
echo "first_cm_sign1 = $&first_cm_sign1"
echo "first_cm_sign2 = $&first_cm_sign2"
echo "first_cm_db1 = $&first_cm_db1"
echo "first_cm_db2 = $&first_cm_db2"
echo "first_cm_phase1_deg = $&first_cm_phase1"
echo "first_cm_phase2_deg = $&first_cm_phase2"
destroy all

* Kick the first-stage CM of each copy and watch it return: peak, the excursion of the other sign
* after the peak, and the last time the deviation is above 5% of the peak after the kick ends.
echo "amp_loop: first-stage CM kick, 10 uA for 2 ns into cmf"
tran 0.1n 30n
foreach stage 1 2
  if $stage = 1
    let first = (v(xta.xamp.firstp) + v(xta.xamp.firstn))/2
  else
    let first = (v(xtb.xamp.firstp) + v(xtb.xamp.firstn))/2
  end
  let deviation = first - first[0]
  meas tran low min deviation from=1n to=30n
  meas tran high max deviation from=1n to=30n
  meas tran tlow min_at deviation from=1n to=30n
  meas tran thigh max_at deviation from=1n to=30n
  if abs(low) > abs(high)
    let peak = low
    meas tran rebound max deviation from=$&tlow to=30n
  else
    let peak = high
    meas tran rebound min deviation from=$&thigh to=30n
  end
  let peak_mv = 1000*peak
  let rebound_pct = -100*rebound/peak
  let outside = abs(deviation) gt 0.05*abs(peak)
  let settle_ns = 1e9*(vecmax(time*outside) - 4e-9)
  echo "first_cm_kick_peak{$stage}_mv = $&peak_mv"
  echo "first_cm_kick_rebound{$stage}_pct = $&rebound_pct"
  echo "first_cm_kick_settle{$stage}_ns = $&settle_ns"
end
.endc

.end

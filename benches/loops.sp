* Loop gain of the main loop and of both CMFB loops, each chopper phase held in turn
.include $ROOT/spice/chopota.sp

* The summing nodes sit behind about 10 GOhm and carry a few pA, close to the solver's current
* tolerance, and Newton wanders there at the default settings. The operating point is solved
* to 3 mV with slower gmin stepping, which converged at every corner and phase tried. The
* current tolerance is ngspice's default of 1 pA: at 0.1 pA phase 0 found no operating point at
* fast_1p32V_70C once the reset switches moved off the summing nodes.
.options reltol=1e-3 vntol=1e-2 abstol=1e-12 itl1=2000 gminfactor=2

* SUPPLY AND CONTROLS
* kit buffers hold the pins: reset open, bias on, chop static in one phase
vdd vdd 0 {vdd}
vbenr benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrstr rstr 0 0
xdrv_rst rst rstr vdd 0 sg13g2_buf_2
vchop chopr 0 {vdd*hold}
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* ELECTRODES
rep 0 ep 10k
cep ep inp 8.2n
ren 0 en 10k
cen en inn 8.2n
rdp inp 0 1e15
rdn inn 0 1e15

* CHANNEL WITH ITS LOOPS OPENED
* the blocks and connections of spice/channel.sp, with a probe source at each loop's break:
* at the second-stage outputs, at the output CMFB's control line, at the folded-cascode CMFB's
xclk vdd 0 chop ben enp enb ci1 ci1b ci2 ci2b co1 co1b co2 co2b clkgen
xbias vdd 0 enp enb vbp vbcp vbn vbcn vcm vcmb vpr bias
xcinp inp sump cin_array
xcinn inn sumn cin_array
xcfp outn sump cap_cmim w=44.7u l=44.7u
xcfn outp sumn cap_cmim w=44.7u l=44.7u
xprp vdd sump outn vpr pseudores
xprn vdd sumn outp vpr pseudores
xrfp outn rst vcmb 0 sg13_lv_nmos w=1u l=0.13u
xrfn outp rst vcmb 0 sg13_lv_nmos w=1u l=0.13u
xrcp sump rst vcmb 0 sg13_lv_nmos w=1u l=0.13u
xrcn sumn rst vcmb 0 sg13_lv_nmos w=1u l=0.13u
xgcp sump 0 sump sump sg13_lv_pmos w=0.4u l=0.2u
xgcn sumn 0 sumn sumn sg13_lv_pmos w=0.4u l=0.2u
xota vdd 0 enp enb sump sumn fop fon s2p s2n ci1 ci1b ci2 ci2b co1 co1b co2 co2b
+ vbp vbcp vbcn vcmfcl chopota
xcmfc vdd 0 enp enb fop fon vref vbp vcmfc cmfb_fc
xout vdd 0 enp enb s2p s2n amp_p amp_n vbp vcmol vref ota_out
xcmo vdd 0 enp enb outp outn vcm vbp vcmo cmfb_out
cl outp outn 2p
xwsp sump 0 cparasitic c=100f
xwsn sumn 0 cparasitic c=100f
xwop outp 0 cparasitic c=50f
xwon outn 0 cparasitic c=50f
xwi1 ci1 0 cparasitic c=17f
xwi1b ci1b 0 cparasitic c=17f
xwi2 ci2 0 cparasitic c=17f
xwi2b ci2b 0 cparasitic c=17f
xwo1 co1 0 cparasitic c=17f
xwo1b co1b 0 cparasitic c=17f
xwo2 co2 0 cparasitic c=17f
xwo2b co2b 0 cparasitic c=17f

* PROBES
vmp outp amp_p dc 0 ac {main}
vmn outn amp_n dc 0 ac {-main}
vco vcmol vcmo dc 0 ac {outcm}
vcf vcmfcl vcmfc dc 0 ac {fccm}
.param main=0 outcm=0 fccm=0 hold=1

.control
* results live in the constant plot, which destroy all keeps
let pm_main = 1e9
let pm_out = 1e9
let pm_fc = 1e9
let measured = 0
let settled = 0
let sumdc = 0
let tailm = 0
let sumdc_worst = 0
let tailm_worst = 1
let fu = 0
let phu = 0
let margin = 0
let phase = 0
while phase < 2
  if phase = 1
    alterparam hold=0
  end

  * OPERATING POINT
  * A run that ends in ngspice's transient fallback leaves the summing nodes hundreds of mV
  * below the outputs; the next tolerance is tried then, and the phase is dropped if none holds.
  alterparam main=0
  alterparam outcm=0
  alterparam fccm=0
  let settled = 0
  foreach tolerance 1e-2 3e-3
    if settled = 0
      option vntol=$tolerance
      reset
      * out-of-range marks, kept if the operating point fails and its vectors do not exist
      let sumdc = 1
      let tailm = -1
      op
      let sumdc = (v(sump) + v(sumn))/2 - (v(outp) + v(outn))/2
      let tailm = @n.xota.xtail.nsg13_lv_pmos[vds] - @n.xota.xtail.nsg13_lv_pmos[vdss]
      if (sumdc > -0.15) and (sumdc < 0.15) and (tailm > 0)
        let settled = 1
        echo "phase $&phase: summing nodes $&sumdc V above the outputs, tail margin $&tailm V, vntol $tolerance"
        if abs(sumdc) > abs(sumdc_worst)
          let sumdc_worst = sumdc
        end
        if tailm < tailm_worst
          let tailm_worst = tailm
        end
      else
        echo "phase $&phase: no operating point at vntol $tolerance"
      end
      destroy all
    end
  end

  * MAIN LOOP
  alterparam main=0.5
  alterparam outcm=0
  alterparam fccm=0
  reset
  ac dec 20 1 1g
  let loop = -(v(amp_p)-v(amp_n))/(v(outp)-v(outn))
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  let fu = -1
  meas ac fu when mag=0 fall=1
  meas ac phu find ph at=fu
  let margin = 180 + phu - 360*floor((360 + phu)/360)
  echo "main phase $&phase: fu = $&fu Hz, margin = $&margin deg"
  if fu > 0
    let measured = measured + 1
    if margin < pm_main
      let pm_main = margin
    end
  end
  destroy all

  * OUTPUT CMFB
  alterparam main=0
  alterparam outcm=1
  reset
  ac dec 20 1 1g
  let loop = -v(vcmo)/v(vcmol)
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  let fu = -1
  meas ac fu when mag=0 fall=1
  meas ac phu find ph at=fu
  let margin = 180 + phu - 360*floor((360 + phu)/360)
  echo "output cmfb phase $&phase: fu = $&fu Hz, margin = $&margin deg"
  if fu > 0
    let measured = measured + 1
    if margin < pm_out
      let pm_out = margin
    end
  end
  destroy all

  * FOLDED-CASCODE CMFB
  alterparam outcm=0
  alterparam fccm=1
  reset
  ac dec 20 1 1g
  let loop = -v(vcmfc)/v(vcmfcl)
  let mag = db(loop)
  let ph = 180/pi*cph(loop)
  let fu = -1
  meas ac fu when mag=0 fall=1
  meas ac phu find ph at=fu
  let margin = 180 + phu - 360*floor((360 + phu)/360)
  echo "fc cmfb phase $&phase: fu = $&fu Hz, margin = $&margin deg"
  if fu > 0
    let measured = measured + 1
    if margin < pm_fc
      let pm_fc = margin
    end
  end
  destroy all

  let phase = phase + 1
end
if measured = 6
  echo "main_pm_deg = $&pm_main"
  echo "out_cmfb_pm_deg = $&pm_out"
  echo "fc_cmfb_pm_deg = $&pm_fc"
  let sum_dc_mv = sumdc_worst*1e3
  let tail_margin_mv = tailm_worst*1e3
  echo "sum_dc_mv = $&sum_dc_mv"
  echo "tail_margin_mv = $&tail_margin_mv"
else
  echo "Error: loops: $&measured of 6 loop crossings were measured"
end
.endc
.end

* Loop gain of the main loop and of both CMFB loops, each chopper phase held in turn
.include $ROOT/spice/chopota.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vben ben 0 {vdd}
vrst rst 0 0
vchop chopr 0 {vdd*hold}
rchop chopr chop 100

* ELECTRODES
rep 0 ep 10k
cep ep inp 8.2n
ren 0 en 10k
cen en inn 8.2n
rdp inp 0 1e15
rdn inn 0 1e15

* CHANNEL WITH ITS LOOPS OPENED
* the same blocks and connections as the channel, with a probe source at each loop's break:
* at the second-stage outputs, at the output CMFB's control line, at the folded-cascode CMFB's
xclk vdd 0 chop ben enp enb ci1 ci1b ci2 ci2b co1 co1b co2 co2b clkgen
xbias vdd 0 enp enb vbp vbcp vbn vbcn vcm vcmb bias
xcinp inp sump cin_array
xcinn inn sumn cin_array
xcfp outn sump cap_cmim w=11.5u l=11.5u
xcfn outp sumn cap_cmim w=11.5u l=11.5u
xprp vdd sump outn pseudores
xprn vdd sumn outp pseudores
xrfp sump rst outn 0 sg13_lv_nmos w=1u l=0.5u
xrfn sumn rst outp 0 sg13_lv_nmos w=1u l=0.5u
xrcp sump rst vcmb 0 sg13_lv_nmos w=1u l=0.5u
xrcn sumn rst vcmb 0 sg13_lv_nmos w=1u l=0.5u
xota vdd 0 enp enb sump sumn fop fon s2p s2n ci1 ci1b ci2 ci2b co1 co1b co2 co2b
+ vbp vbcp vbcn vcmfcl chopota
xcmfc vdd 0 enp enb fop fon vref vbp vcmfc cmfb_fc
xout vdd 0 enp enb s2p s2n amp_p amp_n vbp vcmol vref ota_out
xcmo vdd 0 enp enb outp outn vcm vbp vcmo cmfb_out
cl outp outn 2p

* OPERATING POINT
* the summing nodes have no DC path but TOhm pseudo-resistors, where the operating point does not
* converge; 1e15 H across each Cf closes the loop at DC, as reset leaves it, and is open at
* every frequency here
lfp sump outn 1e15
lfn sumn outp 1e15

* PROBES
vmp outp amp_p dc 0 ac {main}
vmn outn amp_n dc 0 ac {-main}
vco vcmol vcmo dc 0 ac {outcm}
vcf vcmfcl vcmfc dc 0 ac {fccm}
.param main=0 outcm=0 fccm=0 hold=1

.control
let pm_main = 1e3
let pm_out = 1e3
let pm_fc = 1e3
let phase = 0
while phase < 2
  if phase = 1
    alterparam hold=0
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
  meas ac fu when mag=0 fall=1
  meas ac phu find ph at=fu
  let margin = 180 + phu - 360*floor((360 + phu)/360)
  echo "main phase $&phase: fu = $&fu Hz, margin = $&margin deg"
  if margin < pm_main
    let pm_main = margin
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
  meas ac fu when mag=0 fall=1
  meas ac phu find ph at=fu
  let margin = 180 + phu - 360*floor((360 + phu)/360)
  echo "output cmfb phase $&phase: fu = $&fu Hz, margin = $&margin deg"
  if margin < pm_out
    let pm_out = margin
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
  meas ac fu when mag=0 fall=1
  meas ac phu find ph at=fu
  let margin = 180 + phu - 360*floor((360 + phu)/360)
  echo "fc cmfb phase $&phase: fu = $&fu Hz, margin = $&margin deg"
  if margin < pm_fc
    let pm_fc = margin
  end
  destroy all

  let phase = phase + 1
end
echo "main_pm_deg = $&pm_main"
echo "out_cmfb_pm_deg = $&pm_out"
echo "fc_cmfb_pm_deg = $&pm_fc"
.endc
.end

* Loop gain of the main loop, both CMFB loops and both bias loops, each chopper phase held in turn
.include $ROOT/spice/chopota.sp

* The summing nodes sit behind about 10 GOhm and carry a few pA, close to the solver's current
* tolerance, and Newton wanders there at the default settings. The operating point is solved
* to 3 mV with slower gmin stepping, which converged at every corner and phase tried. The
* current tolerance is ngspice's default of 1 pA: at 0.1 pA phase 0 found no operating point at
* fast_1p32V_70C once the reset switches moved off the summing nodes.
.options reltol=1e-3 vntol=1e-2 abstol=1e-12 itl1=2000 gminfactor=2
* A 1e15 Ohm shunt at every node, as in the noise bench: with the extracted core, phase 1 found
* no operating point at typ_1p20V_27C without it (every node went to nan at the first step), and
* with it both phases solved. It carries under 1 fA, against the pA that the summing nodes carry.
.options rshunt=1e15

* SUPPLY AND CONTROLS
* kit buffers hold the pins: bias on, reset open except for the vcm buffer's reset load,
* chop static in one phase
vdd vdd 0 {vdd}
vbenr benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrstr rstr 0 {vdd*reset}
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
* control line, and at the feedback inputs of the vcm buffer and the pseudo-resistor gate servo
xclk vdd 0 chop ben enp enb ci1 ci1b ci2 ci2b co1 co1b co2 co2b clkgen
xbias vdd 0 enp enb vbp vbcp vbn vbcn vcm vcmb vcmb_sense vpr vpr_replica bias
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
xota vdd 0 enp sump sumn fop fon s2p s2n ci1 ci1b ci2 ci2b co1 co1b co2 co2b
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
vcb vcmb_sense vcmb dc 0 ac {buffer}
vpb vpr_replica vpr dc 0 ac {servo}
ipb 0 vpr dc 0 ac {servo_current}
.param main=0 outcm=0 fccm=0 buffer=0 servo=0 servo_current=0 hold=1 reset=0

* TAIL PROBE
* A copy of the input pair's tail, so that its saturation voltage is read without a device
* inside the core, which extraction renumbers. Its sources are set to the tail's gate, drain
* and source voltages once the operating point is found, and a second operating point then
* solves it; the copy stays apart from the channel. Controlled sources that followed the
* tail's nets made phase 1 find no operating point at typ_1p20V_27C.
vtail_s tail_s 0 {vdd}
vtail_g tail_g 0 0
vtail_d tail_d 0 0
xtail_probe tail_d tail_g tail_s tail_s sg13_lv_pmos w=22u l=2u ng=5

.control
* Each phase's operating point is judged first, and a phase that is not accepted gets no
* analysis. Every result is echoed as a "loops:" record, which benches/post.py loops judges.
* results live in the constant plot, which destroy all keeps
let settled = 0
let sumdc = 0
let tailm = 0
let tail_source = 0
let tail_gate = 0
let tail_drain = 0
let tail_vds = 0
let probe_vds = 0
let reset_offset = 0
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
  let settled = 0
  foreach tolerance 1e-2 3e-3
    if settled = 0
      option vntol=$tolerance
      reset
      * out-of-range marks, kept if the operating point fails and its vectors do not exist
      let sumdc = 1
      let tailm = -1
      let probe_vds = 0
      op
      let sumdc = (v(sump) + v(sumn))/2 - (v(outp) + v(outn))/2
      let tail_source = v(vdd)
      let tail_gate = v(vbp)
      let tail_drain = v(xota.tail)
      destroy all
      if (sumdc > -0.15) and (sumdc < 0.15)
        alter vtail_s dc = $&tail_source
        alter vtail_g dc = $&tail_gate
        alter vtail_d dc = $&tail_drain
        op
        let probe_vds = @n.xtail_probe.nsg13_lv_pmos[vds]
        let tailm = probe_vds - @n.xtail_probe.nsg13_lv_pmos[vdss]
        destroy all
      end
      let tail_vds = tail_source - tail_drain
      if (sumdc > -0.15) and (sumdc < 0.15) and (tailm > 0) and (abs(probe_vds - tail_vds) < 1e-4)
        let settled = 1
        echo "loops: phase $&phase settled sum_dc_v $&sumdc tail_margin_v $&tailm tail_vds_v $&tail_vds vntol $tolerance"
      else
        echo "loops: phase $&phase rejected sum_dc_v $&sumdc tail_margin_v $&tailm vntol $tolerance"
      end
    end
  end

  if settled = 1
    * MAIN LOOP
    alterparam main=0.5
    reset
    ac dec 20 1 1g
    let loop = -(v(amp_p)-v(amp_n))/(v(outp)-v(outn))
    let mag = db(loop)
    let ph = 180/pi*cph(loop)
    let fu = -1
    meas ac fu when mag=0 fall=1
    meas ac phu find ph at=fu
    let margin = 180 + phu - 360*floor((360 + phu)/360)
    echo "loops: phase $&phase loop main fu_hz $&fu margin_deg $&margin"
    destroy all
    alterparam main=0

    * OUTPUT CMFB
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
    echo "loops: phase $&phase loop out_cmfb fu_hz $&fu margin_deg $&margin"
    destroy all
    alterparam outcm=0

    * FOLDED-CASCODE CMFB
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
    echo "loops: phase $&phase loop fc_cmfb fu_hz $&fu margin_deg $&margin"
    destroy all
    alterparam fccm=0

    * The chopper does not reach the bias loops: at typ_1p20V_27C both phases gave the same
    * margins to 0.001 degree, so they are measured in phase 0 alone.
    if phase = 0
      * VCM BUFFER, RECORDING LOAD
      alterparam buffer=1
      reset
      ac dec 20 1 1g
      let loop = -v(vcmb)/v(vcmb_sense)
      let mag = db(loop)
      let ph = 180/pi*cph(loop)
      let fu = -1
      meas ac fu when mag=0 fall=1
      meas ac phu find ph at=fu
      let margin = 180 + phu - 360*floor((360 + phu)/360)
      echo "loops: phase $&phase loop vcmb_record fu_hz $&fu margin_deg $&margin"
      destroy all

      * VCM BUFFER, RESET LOAD
      * Reset closes the four switches onto vcmb, which then carries both summing nodes with
      * Cin and both plates of each Cf. Its operating point is judged first: a transient
      * fallback leaves the switched nodes away from vcmb.
      alterparam reset=1
      reset
      let reset_offset = 1
      op
      let reset_offset = abs(v(sump) - v(vcmb))
      foreach node sumn outp outn
        if abs(v($node) - v(vcmb)) > reset_offset
          let reset_offset = abs(v($node) - v(vcmb))
        end
      end
      destroy all
      if reset_offset < 0.02
        echo "loops: phase $&phase reset settled offset_v $&reset_offset"
        ac dec 20 1 1g
        let loop = -v(vcmb)/v(vcmb_sense)
        let mag = db(loop)
        let ph = 180/pi*cph(loop)
        let fu = -1
        meas ac fu when mag=0 fall=1
        meas ac phu find ph at=fu
        let margin = 180 + phu - 360*floor((360 + phu)/360)
        echo "loops: phase $&phase loop vcmb_reset fu_hz $&fu margin_deg $&margin"
        destroy all
      else
        echo "loops: phase $&phase reset rejected offset_v $&reset_offset"
      end
      alterparam reset=0
      alterparam buffer=0

      * PSEUDO-RESISTOR GATE SERVO
      * The servo drives the replica's gates from a high output impedance, which a voltage
      * probe alone misreads, so the loop gain comes from a voltage and a current injection
      * (Middlebrook's double injection): T = (Tv Ti - 1)/(Tv + Ti + 2). At the vcm buffer's
      * break the two methods agreed to 0.01 degree with either load, so a voltage probe serves
      * there.
      alterparam servo=1
      reset
      ac dec 20 1 1g
      let tv = -v(vpr)/v(vpr_replica)
      set voltage_run = $curplot
      alterparam servo=0
      alterparam servo_current=1
      reset
      ac dec 20 1 1g
      let returned = i(vpb)
      let ti = -(1 + returned)/returned
      let loop = ({$voltage_run}.tv*ti - 1)/({$voltage_run}.tv + ti + 2)
      let mag = db(loop)
      let ph = 180/pi*cph(loop)
      let fu = -1
      meas ac fu when mag=0 fall=1
      meas ac phu find ph at=fu
      let margin = 180 + phu - 360*floor((360 + phu)/360)
      echo "loops: phase $&phase loop vpr fu_hz $&fu margin_deg $&margin"
      destroy all
      alterparam servo_current=0
    end
  end

  let phase = phase + 1
end
.endc
.end

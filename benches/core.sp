* Chopped core alone: held-phase transconductance and summing-node capacitance
.include $ROOT/spice/chopota.sp
.param phase=1

* SUPPLY AND CONTROLS
* enable on and each chopper held in one phase; the pins carry no edge here
vdd vdd 0 {vdd}
ven en 0 {vdd}
vci1 ci1 0 {vdd*phase}
vci1b ci1b 0 {vdd*(1-phase)}
vci2 ci2 0 {vdd*(1-phase)}
vci2b ci2b 0 {vdd*phase}
vco1 co1 0 {vdd*phase}
vco1b co1b 0 {vdd*(1-phase)}
vco2 co2 0 {vdd*(1-phase)}
vco2b co2b 0 {vdd*phase}

* BIAS REFERENCES
* copies of the bias block's reference branches at their design currents, so that the tail
* carries 5.5 uA, each PMOS source 1.5 uA and each sink 4.25 times the CMFB diode's 1 uA
ibp vbp 0 1u
xpa vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u $ vbp reference of the bias block
xrtap vdd tap 0 rppd w=0.5u l=22.5u b=19 $ the 0.23 V drop under vbcp and vcm
icp vbcp 0 0.5u
xcp vbcp vbcp tap vdd sg13_lv_pmos w=2u l=0.5u $ vbcp reference of the bias block
icm vcmr 0 0.5u
xin vcmr vcmr tap vdd sg13_lv_pmos w=1.8u l=0.5u $ vcm replica of the bias block
icn vdd vbcn 0.5u
xcn vbcn vbcn vbcn_degen 0 sg13_lv_nmos w=1.33u l=0.5u $ vbcn reference of the bias block
xrcn vbcn_degen 0 0 rppd w=0.5u l=22.96u b=29 $ as in the bias block
icmfc vdd vcmfc 1u
xdc vcmfc vcmfc 0 0 sg13_lv_nmos w=4u l=4u ng=2 $ the CMFB's balance diode
iref vdd vref 1u
xrep vref vref 0 0 sg13_lv_nmos w=1u l=4u $ the output stage's input level replica

* CORE
xota vdd 0 en sump sumn fop fon s2p s2n ci1 ci1b ci2 ci2b co1 co1b co2 co2b
+ vbp vbcp vbcn vcmfc chopota

* DRIVE AND HOLD
* summing nodes at vcm, unit differential; the output chopper's far side held at the output
* stage's input level, so the core drives a virtual ground and any common-mode imbalance of the
* references flows into the holds
evcm vcm 0 vcmr 0 1
vsp sump vcm dc 0 ac 0.5
vsn sumn vcm dc 0 ac -0.5
evref vhold 0 vref 0 1
vhp s2p vhold 0
vhn s2n vhold 0

.control
let gm_worst = 1
let cg_worst = 0
let found = 0
foreach held 1 0
  alterparam phase = $held
  reset
  op
  let imbalance = i(vhp) + i(vhn)
  echo "phase $held: holds take $&imbalance A of common-mode imbalance"
  destroy all
  ac lin 1 1k 1k
  let gm = mag(i(vhp) - i(vhn)) / 2
  let cg = abs(imag(i(vsp))) / (2 * pi * 1k * 0.5)
  echo "phase $held: gm = $&gm S, summing-node capacitance = $&cg F"
  if gm < gm_worst
    let gm_worst = gm
  end
  if cg > cg_worst
    let cg_worst = cg
  end
  let found = found + 1
  destroy all
end
if found = 2
  let gm_us = gm_worst * 1e6
  let cg_ff = cg_worst * 1e15
  echo "gm_us = $&gm_us"
  echo "cg_ff = $&cg_ff"
end
.endc
.end

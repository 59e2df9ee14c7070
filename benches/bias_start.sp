bias_start: bias block from every node at zero, start-up after en rises, power-down current

* SUPPLY AND CONTROLS
* uic starts every node at 0 V and the supply ramps from 0 in 1 us.
* en rises at 10 us and falls again at 300 us for the power-down window.
vdd vdd 0 pwl(0 0 1u {vdd})
vprobe_supply vdd_probe 0 pwl(0 0 1u {vdd})
ven en_source 0 pwl(0 0 10u 0 10.005u {vdd} 300u {vdd} 300.005u 0)
venb enb_source 0 pwl(0 0 1u {vdd} 10u {vdd} 10.005u 0 300u 0 300.005u {vdd})
ren en_source en 100
renb enb_source enb 100

xbias vdd 0 en enb vbp vbcp vbn vbcn vcm vcmb vcmb vpr vpr bias

* LOADS
cvbp vbp 0 1p
cvbn vbn 0 1p
cvbcp vbcp 0 1p
cvbcn vbcn 0 1p
cvcm vcm 0 0.2p
cvcmb vcmb 0 2p
cvpr vpr 0 20f

* BIAS CURRENT PROBE
* fed from its own source so that vdd carries the block's current alone
xprobe probe vbp vdd_probe vdd_probe sg13_lv_pmos w=4u l=2u
vprobe probe 0 0

.control
tran 10n 400u 0 50n uic

* FINAL VALUES, just before en falls
let ibias = i(vprobe)
meas tran ibias_final find ibias at=299u
meas tran vcm_final find v(vcm) at=299u
meas tran vcmb_final find v(vcmb) at=299u
meas tran idd_active avg i(vdd) from=250u to=299u

* POWER-DOWN
* Supply current averaged from 350 to 400 us, 50 us after en falls, when every pulled node
* has settled from its running value.
meas tran idd_down avg i(vdd) from=350u to=400u

let ibias_ua = ibias_final*1e6
let vcm_v = vcm_final
let vcmb_v = vcmb_final
let active_ua = -idd_active*1e6
let pd_na = -idd_down*1e9
print ibias_ua vcm_v vcmb_v active_ua pd_na

* START-UP TIME
* last sample after en rises where the probe current is more than 10% from its final value
let outside = abs(ibias - ibias_final) gt 0.1*abs(ibias_final)
let window = (time ge 10u) and (time le 299u)
let last_outside = vecmax(outside * window * time)
if ibias_final gt 0.2e-6
  let start_us = (last_outside - 10u)*1e6
  print start_us
else
  echo "bias_start: no bias current at 299 us, start_us not given"
end
.endc
.end

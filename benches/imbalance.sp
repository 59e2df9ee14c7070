* Current imbalance at the summing nodes, chopped, at the closed loop's levels
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp

* As in the low-corner bench, the closed loop's operating point is solved to 3 mV with slower
* gmin stepping; the transient keeps the gain bench's tolerances.
.options reltol=1e-3 vntol=1e-2 abstol=1e-13 itl1=2000 gminfactor=2

* SUPPLY AND CONTROLS
* kit buffers drive the pins; chop sits in phase 1 at the operating point and runs from 10 us
vdd vdd 0 {vdd}
vben benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrst rstr 0 0
xdrv_rst rst rstr vdd 0 sg13g2_buf_2
vchop chopr 0 pulse({vdd} 0 10u 5n 5n 9.995u 20u)
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* ELECTRODES
rep 0 ep 10k
cep ep inp 8.2n
ren 0 en 10k
cen en inn 8.2n
rdp inp 0 1e15
rdn inn 0 1e15

* LOAD
cl outp outn 2p

xch vdd 0 inp inn outp outn chop ben rst channel

* HOLDS
* Each hold follows its own node for the closed loop's operating point, so it carries nothing
* (1e18 Ohm holds to fixed sources stopped that operating point at typ_1p20V_27C). For the
* transient the followers are cut and the sources set both summing nodes to their mean level
* and both outputs to theirs, so the pseudo-resistors carry no differential current and what
* the summing-node holds take out is the imbalance.
efsp fsp 0 xch.sump 0 1
efsn fsn 0 xch.sumn 0 1
efop fop 0 outp 0 1
efon fon 0 outn 0 1
vholdsp holdsp fsp 0
vholdsn holdsn fsn 0
vholdop holdop fop 0
vholdon holdon fon 0
rholdsp holdsp xch.sump 1
rholdsn holdsn xch.sumn 1
rholdop holdop outp 1
rholdon holdon outn 1

.control
* results live in the constant plot, which destroy all keeps
let sum_mean = 0
let out_mean = 0
let held_offset = 0
let sum_above = 1
op
let sum_mean = (v(xch.sump) + v(xch.sumn))/2
let out_mean = (v(outp) + v(outn))/2
let held_offset = v(outp) - v(outn)
let sum_above = sum_mean - out_mean
destroy all
if abs(sum_above) < 0.15
  echo "imbalance: levels sum $&sum_mean out $&out_mean offset $&held_offset"
  alter efsp gain = 0
  alter efsn gain = 0
  alter efop gain = 0
  alter efon gain = 0
  alter vholdsp dc = $&sum_mean
  alter vholdsn dc = $&sum_mean
  alter vholdop dc = $&out_mean
  alter vholdon dc = $&out_mean
  option reltol=2e-3 trtol=7
  save i(vholdsp) i(vholdsn) v(chop)
  * In mismatch samples the current took longer than 20 us to settle once chop ran (14.2 pA
  * from 10 to 30 us, 4.5 pA from 30 to 50 us in one sample), so two windows of 40 us follow
  * 80 us of chopping, and the records step refuses a sample whose windows differ.
  tran 1n 170u 0 200n
  meas tran into_p avg i(vholdsp) from=130u to=170u
  meas tran into_n avg i(vholdsn) from=130u to=170u
  meas tran into_p_early avg i(vholdsp) from=90u to=130u
  meas tran into_n_early avg i(vholdsn) from=90u to=130u
  let imbalance_pa = (into_p - into_n)*1e12
  let early_pa = (into_p_early - into_n_early)*1e12
  echo "iimb_pa = $&imbalance_pa"
  echo "imbalance: early_pa $&early_pa"
else
  echo "Error: imbalance: the closed loop's operating point did not settle"
end
.endc
.end

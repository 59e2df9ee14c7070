* Channel model block run: closed loop with the choppers held in each phase, then chopped with the summing nodes held
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.sp
.param phase=1

* The summing nodes sit behind about 10 GOhm and carry a few pA, close to the solver's current
* tolerance. As in the low-corner bench, the operating point is solved to 3 mV with slower gmin
* stepping.
.options reltol=1e-3 vntol=1e-2 abstol=1e-13 itl1=2000 gminfactor=2

* SUPPLY AND CONTROLS
* kit buffers hold the pins: reset open, bias on, chop static in one phase for the operating
* points and the .ac, running from 10 us in the transient
vdd vdd 0 {vdd}
vben benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrst rstr 0 0
xdrv_rst rst rstr vdd 0 sg13g2_buf_2
vchop chopr 0 dc {vdd*phase} pulse({vdd} 0 10u 5n 5n 9.995u 20u)
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* ELECTRODES
* unit differential; 10 kOhm and 8.2 nF each side, DC path on the electrode side only
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rep sp ep 10k
cep ep inp 8.2n
ren sn en 10k
cen en inn 8.2n
rdp inp 0 1e15
rdn inn 0 1e15

* LOAD
cl outp outn 2p

xch vdd 0 inp inn outp outn chop ben rst channel

* HOLDS
* Each hold follows its own node for the closed loop's operating points and .ac, so it carries
* nothing (1e18 Ohm holds to fixed sources stopped the operating point at typ_1p20V_27C). For
* the transient the followers are cut and the sources set both summing nodes to their mean
* level and both outputs to theirs, so the pseudo-resistors carry no differential current and
* what the summing-node holds take out is the chopped imbalance.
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
set wr_singlescale
set wr_vecnames
set numdgt=15
* results live in the constant plot, which destroy all keeps
let sum_mean = 0
let out_mean = 0

* OPERATING POINTS AND .AC
* The response hardly differs between the phases, so the .ac is run in phase 1 alone: each
* .ac solves its operating point again, and every solve takes several seconds of gmin stepping.
foreach held 1 0
  alterparam phase = $held
  reset
  op
  let outp_v = v(outp)
  let outn_v = v(outn)
  let sump_v = v(xch.sump)
  let sumn_v = v(xch.sumn)
  let vpr_v = v(xch.vpr)
  let vcm_v = v(xch.vcm)
  echo "model: phase $held op outp $&outp_v outn $&outn_v sump $&sump_v sumn $&sumn_v vpr $&vpr_v vcm $&vcm_v"
  if $held = 1
    let sum_mean = (sump_v + sumn_v)/2
    let out_mean = (outp_v + outn_v)/2
  end
  destroy all
  if $held = 1
    ac dec 20 0.1 1meg
    let vin = v(inp) - v(inn)
    let vout = v(outp) - v(outn)
    let vsum = v(xch.sump) - v(xch.sumn)
    wrdata loop.txt vin vout vsum
    destroy all
  end
end

* CHOPPED IMBALANCE
* at the gain bench's tolerances, with the levels of phase 1
alterparam phase = 1
reset
alter efsp gain = 0
alter efsn gain = 0
alter efop gain = 0
alter efon gain = 0
alter vholdsp dc = $&sum_mean
alter vholdsn dc = $&sum_mean
alter vholdop dc = $&out_mean
alter vholdon dc = $&out_mean
option reltol=2e-3 trtol=7
save i(vholdsp) i(vholdsn)
tran 1n 50u 0 200n
meas tran into_p avg i(vholdsp) from=30u to=50u
meas tran into_n avg i(vholdsn) from=30u to=50u
meas tran early_p avg i(vholdsp) from=10u to=30u
meas tran early_n avg i(vholdsn) from=10u to=30u
echo "model: imbalance into_p $&into_p into_n $&into_n early_p $&early_p early_n $&early_n"
destroy all
echo "model: loop done"
.endc
.end

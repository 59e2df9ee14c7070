* Low -3 dB point, .ac of the channel with the choppers held in one phase
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp
.param phase=1

* The summing nodes sit behind about 10 GOhm and carry a few pA, close to the solver's current
* tolerance, and Newton wanders there at the default settings. The operating point is solved
* to 3 mV with slower gmin stepping, which converged at every corner and phase tried.
.options reltol=1e-3 vntol=1e-2 abstol=1e-13 itl1=2000 gminfactor=2

* SUPPLY AND CONTROLS
* kit buffers hold the pins: reset open, bias on, chop static in one phase
vdd vdd 0 {vdd}
vben benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrst rstr 0 0
xdrv_rst rst rstr vdd 0 sg13g2_buf_2
vchop chopr 0 {vdd*phase}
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

.control
* results live in the constant plot, which destroy all keeps
let worst = 0
let found = 0
let sumdc = 0
let f3db = 0
let fhigh = 0
foreach held 1 0
  alterparam phase = $held
  reset
  op
  let sumdc = (v(xch.sump) + v(xch.sumn))/2 - (v(outp) + v(outn))/2
  destroy all
  ac dec 40 0.1 100k
  let gain = db(v(outp)-v(outn))
  meas ac g1k find gain at=1k
  let lowlevel = g1k - 3
  let f3db = -1
  meas ac f3db when gain=lowlevel rise=1
  let fhigh = -1
  meas ac fhigh when gain=lowlevel fall=last
  echo "phase $held: f3db = $&f3db Hz, upper corner $&fhigh Hz, g1k = $&g1k dB, summing nodes $&sumdc V above the outputs"
  if f3db > 0
    let found = found + 1
    if f3db > worst
      let worst = f3db
    end
  end
  destroy all
end
if found = 2
  echo "f3db_hz = $&worst"
else
  echo "Error: low_corner: the -3 dB point was not found in both phases"
end
.endc
.end

* Channel model block runs: output swing and the switched gate capacitance of the drawn core
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.sp

* SOLVER
* A 1e15 Ohm shunt at every node, as in the noise bench, for the core copy's input gates, which
* float once its switches open. It carries under 1 fA.
.options rshunt=1e15

* SUPPLY AND CONTROLS
* kit buffers hold the pins: reset open, bias on, chop static in phase 1
vdd vdd 0 {vdd}
vben benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrst rstr 0 0
xdrv_rst rst rstr vdd 0 sg13g2_buf_2
vchop chopr 0 {vdd}
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* CHANNEL WITH ITS SUMMING NODES DRIVEN
* 1 Ohm holds both summing nodes at the level of the closed loop's operating point, and vdiff
* moves them apart; the loop is open, so the outputs go where the amplifier puts them
vlevel level 0 @SUM_LEVEL@
vdiff drvp level dc 0
ediff drvn level drvp level -1
rdp drvp xch.sump 1
rdn drvn xch.sumn 1
xch vdd 0 0 0 outp outn chop ben rst channel
cl outp outn 2p

* CORE COPY
* The input capacitance of the drawn core with its chopper closed in phase 1, and with every
* switch open. Its bias lines come from the channel, its outputs are held at the channel's
* first-stage levels, and its summing nodes are driven around the channel's level.
vph1 ph1 0 {vdd}
vph1b ph1b 0 0
vph2 ph2 0 0
vph2b ph2b 0 {vdd}
vpo1 po1 0 {vdd}
vpo1b po1b 0 0
vpo2 po2 0 0
vpo2b po2b 0 {vdd}
vcsp csump level dc 0 ac 1
ecsn csumn level csump level -1
efop cfop 0 xch.fop 0 1
efon cfon 0 xch.fon 0 1
es2p cs2p 0 xch.s2p 0 1
es2n cs2n 0 xch.s2n 0 1
xcore vdd 0 xch.en csump csumn cfop cfon cs2p cs2n ph1 ph1b ph2 ph2b po1 po1b po2 po2b
+ xch.vbp xch.vbcp xch.vbcn xch.vcmfc chopota

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
let ac_hz = 10e3

* core chopper closed
ac lin 1 $&ac_hz $&ac_hz
let con_f = abs(imag(i(vcsp)))/(2*pi*ac_hz)
echo "model: core closed cap $&con_f"
destroy all

* output swing: the summing nodes 20 mV apart either way, far past the linear range
foreach drive 10m -10m
  alter vdiff dc = $drive
  op
  let vout = v(outp) - v(outn)
  echo "model: swing drive $drive vout $&vout"
  destroy all
end
alter vdiff dc = 0

* core chopper open; its input gates then float on pA, so the operating point is solved to
* 10 mV, as in the noise bench
alter vph1 dc = 0
alter vph2b dc = 0
alter vpo1 dc = 0
alter vpo2b dc = 0
option reltol=1e-3 vntol=1e-2 itl1=2000
ac lin 1 $&ac_hz $&ac_hz
let coff_f = abs(imag(i(vcsp)))/(2*pi*ac_hz)
echo "model: core open cap $&coff_f"
destroy all
echo "model: core done"
.endc
.end

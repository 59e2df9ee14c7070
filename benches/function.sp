* Whole macro: electrode drift while asleep, enable, ready, then a 1 kHz tone
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/sibchopamp.sp

* kit flip-flops and TOhm summing nodes together stopped the solver with "timestep too small";
* 1e13 Ohm from every node to ground let it through, and sets a time constant of 200 s at the
* summing nodes, far beyond this run
.options rshunt=1e13

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
venable enabler 0 pwl(0 0 160u 0 160.005u {vdd})
* kit buffers drive the pins: a real CMOS source with real edges
xdrv_enable enable enabler vdd 0 sg13g2_buf_2
vchop chopr 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* ELECTRODES
* +50 mV of drift on inp between 50 and 150 us, before enable; the tone starts at 550 us
vdrift dp 0 pwl(0 0 50u 0 150u 50m)
vsp sp dp sin(0 25u 1k 550u)
vsn sn 0 sin(0 -25u 1k 550u)
rep sp ep 10k
cep ep inp 8.2n
ren sn en 10k
cen en inn 8.2n
rdp inp 0 1e15
rdn inn 0 1e15

* LOAD
cl outp outn 2p
rready ready 0 1g

xdut vdd 0 inp inn outp outn chop enable ready sibchopamp

.control
save v(inp) v(inn) v(outp) v(outn) v(chop) v(ready)
* every node starts at zero: the channel powers up asleep, since the operating point of the
* sleeping macro does not converge at slow_1p08V_0C
tran 1n 1.62m 0 200n uic
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let chop = v(chop)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata function.txt chop vin vout ready
.endc
.end

* Whole macro from enable to 2.1 ms, electrode at -50 mV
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
venable enabler 0 pwl(0 0 20u 0 20.005u {vdd})
* kit buffers drive the pins: a real CMOS source with real edges
xdrv_enable enable enabler vdd 0 sg13g2_buf_2
vchop chopr 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* ELECTRODES
vsp sp 0 -50m
rep sp ep 10k
cep ep inp 8.2n
ren 0 en 10k
cen en inn 8.2n
rdp inp 0 1e15
rdn inn 0 1e15

* LOAD
cl outp outn 2p
rready ready 0 1g

xdut vdd 0 inp inn outp outn chop enable ready sibchopamp

.control
save v(enable) v(outp) v(outn) v(chop) v(ready)
* every node starts at zero: the channel powers up asleep, since the operating point of the
* sleeping macro does not converge at slow_1p08V_0C
tran 1n 2.14m 0 200n uic
let vout = v(outp)-v(outn)
let chop = v(chop)
let ready = v(ready)
let enable = v(enable)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata startup.txt chop enable ready vout
.endc
.end

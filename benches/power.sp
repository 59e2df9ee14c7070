* Whole macro recording: supply current averaged over whole chop periods
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/sibchopamp.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
venable enabler 0 pwl(0 0 20u 0 20.005u {vdd})
* kit buffers drive the pins: a real CMOS source with real edges
xdrv_enable enable enabler vdd 0 sg13g2_buf_2
vchop chopr 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* ELECTRODES
vsp sp 0 sin(0 25u 1k 0)
vsn sn 0 sin(0 -25u 1k 0)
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
save i(vdd) v(chop)
* every node starts at zero: the channel powers up asleep, since the operating point of the
* sleeping macro does not converge at slow_1p08V_0C
tran 1n 0.66m 0 200n uic
let idd = -i(vdd)
let chop = v(chop)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata power.txt chop idd
.endc
.end

* Whole macro asleep: supply current with enable low and chop running
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/sibchopamp.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
* the bench buffers have their own supply, so that i(vdd) is the macro's current alone
vbench vbench 0 {vdd}
* Kit buffers drive the pins from PWL sources with 0.5 ns edges and extra breakpoints after
* each edge. A pulse source and slower edges stopped ngspice with "timestep too small".
venable enabler 0 0
xdrv_enable enable enabler vbench 0 sg13g2_buf_2
.include $ROOT/benches/chop.sp
xdrv_chop chop chopr vbench 0 sg13g2_buf_2

* ELECTRODES
vsp sp 0 0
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

.save i(vdd) v(chop) v(ready)
.tran 50n 310u 0 200n

.control
run
let idd = -i(vdd)
let chop = v(chop)
let ready = v(ready)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata pd.txt chop idd ready
.endc
.end

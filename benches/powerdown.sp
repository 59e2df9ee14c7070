* Whole macro asleep: supply current with enable low and chop running
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/sibchopamp.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
venable enable 0 0
vchop chopr 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
rchop chopr chop 100
cchop chop 0 20f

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

.control
save i(vdd) v(chop)
tran 50n 400u 0 200n
let idd = -i(vdd)
let chop = v(chop)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata pd.txt chop idd
.endc
.end

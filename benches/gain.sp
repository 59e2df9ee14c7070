* Gain at 1 kHz, chopped transient of the channel
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp

* no kit flip-flops here, so looser tolerances serve: at reltol = 2e-3 the deck needed 78k Newton
* iterations at typ_1p20V_27C against 113k at 1e-3, with the gain the same to 0.001 dB and every
* corner run (doc/failures/solver_stops.rst)
.options reltol=2e-3 trtol=7

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
* kit buffers drive the pins from ideal sources, so every edge is a real CMOS edge; the bias
* is on from the start, since the channel asleep has no operating point of its own
vben benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrst rstr 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
xdrv_rst rst rstr vdd 0 sg13g2_buf_2
vchop chopr 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* ELECTRODES
* 100 uVpp differential; 10 kOhm and 8.2 nF each side, DC path on the electrode side only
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

xch vdd 0 inp inn outp outn chop ben rst channel

.control
save v(inp) v(inn) v(outp) v(outn) v(chop)
tran 1n 1.22m 0 200n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let chop = v(chop)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata gain.txt chop vin vout
.endc
.end

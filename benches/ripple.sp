* Output ripple at 50 kHz with no input, chopped transient of the channel
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp

* no kit flip-flops here, so the looser tolerances of ngspice serve; at reltol = 2e-3 sample 28
* stopped with "timestep too small" at 80.16 us, so this deck stays at 1e-3
.options reltol=1e-3 trtol=7

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
* kit buffers drive the pins from ideal sources, so every edge is a real CMOS edge; the bias
* is on from the start, since the channel asleep has no operating point of its own
vben benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrst rstr 0 pwl(0 {vdd} 40u {vdd} 40.005u 0)
xdrv_rst rst rstr vdd 0 sg13g2_buf_2
vchop chopr 0 pulse(0 {vdd} 10u 5n 5n 9.995u 20u)
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* ELECTRODES
* no signal; 10 kOhm and 8.2 nF each side, DC path on the electrode side only
vsp sp 0 0
vsn sn 0 0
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
save v(outp) v(outn) v(chop)
tran 1n 0.2m 0 200n
let vout = v(outp)-v(outn)
let chop = v(chop)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata ripple.txt chop vout
.endc
.end

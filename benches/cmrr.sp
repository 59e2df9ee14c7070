* Common-mode rejection at 1 kHz: one chopped transient of the channel, common-mode tone at 1 kHz and differential tone at 2 kHz
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp

* no kit flip-flops here, so looser tolerances serve. At reltol = 1e-3 and trtol = 7 sample 10
* stopped with "timestep too small" at 420 us, and at 2e-3 and 7 sample 2 stopped at 130 us; at
* 2e-3 and trtol = 5 all ten samples ran, in 156 s for sample 2 (doc/failures/solver_stops.rst)
.options reltol=2e-3 trtol=5

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
* kit buffers drive the pins from ideal sources, so every edge is a real CMOS edge; the bias
* is on from the start, since the channel asleep has no operating point of its own
vben benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrst rstr 0 pwl(0 {vdd} 100u {vdd} 100.005u 0)
xdrv_rst rst rstr vdd 0 sg13g2_buf_2
* chop from a PWL whose 0.5 ns edges are cut into five segments with breakpoints after them: with
* a pulse source, one of two mismatch samples at typ_1p20V_27C stopped with "timestep too small"
* 1 ns into a rising chop edge at 270 us
.include $ROOT/benches/chop.sp
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* ELECTRODES
* 10 mVpp common mode at 1 kHz and 100 uVpp differential at 2 kHz, where the differential
* gain is within 0.2 dB of its value at 1 kHz; 10 kOhm and 8.2 nF each side
vcm cmsrc 0 sin(0 5m 1k 0)
vsp sp cmsrc sin(0 25u 2k 0)
vsn sn cmsrc sin(0 -25u 2k 0)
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
let vcmin = (v(inp)+v(inn))/2
let vout = v(outp)-v(outn)
let chop = v(chop)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata cmrr.txt chop vin vcmin vout
.endc
.end

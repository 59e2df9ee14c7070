* Channel model comparison: the transistors' gain at 1 kHz, chopped transient of the channel
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/channel.sp

* No kit flip-flops here. The figure is judged against 0.3 dB, so the run takes a looser reltol
* than the gain bench: at slow_1p08V_0C, 4e-3 against 2e-3 ran in 75 against 140 s and moved the
* gain by 0.002 dB; 1e-2 stopped with "timestep too small" at 270 us (doc/failures/cpu_budget.rst).
.options reltol=4e-3 trtol=7

* SUPPLY AND CONTROLS
* Kit buffers drive the pins from ideal sources. Reset opens at 20 us and the fit window starts
* 145 us later, as in the gain bench. With 85 us the chopped offset's settling was still in the
* 1 kHz fit: 0.04 dB in the model at slow_1p08V_0C, with its sign following the offset's.
vdd vdd 0 {vdd}
vben benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrst rstr 0 pwl(0 {vdd} @RST_END@ {vdd} @RST_EDGE@ 0)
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
tran 1n @STOP@ 0 200n
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let chop = v(chop)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata gain.txt chop vin vout
echo "model: gain done"
.endc
.end

* Input-referred noise estimate: held-phase .noise of the first stage, pseudo-resistors, switched input capacitance
.include $ROOT/spice/chopota.sp
.param lo=1 hi=1 ready=1 dv=0

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vben ben 0 {vdd}
* the clock generator of the chopper phases can be disabled on its own, which opens every switch
vbph bph 0 {vdd*ready}
vchop chopr 0 pulse({vdd*lo} {vdd*hi} 10u 5n 5n 9.995u 20u)
rchop chopr chop 100

* FIRST STAGE WITH ITS LOAD
* the second stage and both CMFB loops, as in the channel; the summing nodes are driven by the bench
xclk vdd 0 chop ben enp enb nc1 nc2 nc3 nc4 nc5 nc6 nc7 nc8 clkgen
xph vdd 0 chop bph en2 enb2 ci1 ci1b ci2 ci2b co1 co1b co2 co2b clkgen
xbias vdd 0 enp enb vbp vbcp vbn vbcn vcm vcmb bias
vsp sump vcm dc {dv/2} ac 1
esn sumn vcm sump vcm -1
xota vdd 0 enp enb sump sumn fop fon s2p s2n ci1 ci1b ci2 ci2b co1 co1b co2 co2b
+ vbp vbcp vbcn vcmfc chopota
xcmfc vdd 0 enp enb fop fon vref vbp vcmfc cmfb_fc
xout vdd 0 enp enb s2p s2n outp outn vbp vcmo vref ota_out
xcmo vdd 0 enp enb outp outn vcm vbp vcmo cmfb_out
cl outp outn 2p

* INPUT CAPACITOR
vcin cina 0 dc 0 ac 1
xcin cina 0 cin_array

* PSEUDO-RESISTOR
* both ends held at vcm, as after reset; its current noise is read through a 1 V/A transresistance
xpr vdd pra prb pseudores
vpra pra vcm dc 0 ac 1
vprb prb vcm 0
hpr prn 0 vprb 1

* TEMPERATURE
btemp tnode 0 v=temper
rtemp tnode 0 1k

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
let fchop = 50e3
* results live in the constant plot, which destroy all keeps
let tc = 0
let cin = 0
let con = 0
let coff = 0
let cg = 0
let nfac = 0
let ipos = 0
let ineg = 0
let rsw = 0

* CIN
op
let tc = v(tnode)
ac lin 1 1k 1k
let cin = imag(i(vcin))/(2*pi*1e3)
let cin = abs(cin)
destroy all

* SWITCHED CAPACITANCE
* differential drive at the summing nodes; the chopper held in phase 1, then with every switch open
ac lin 1 10k 10k
let con = abs(imag(i(vsp)))/(2*pi*10e3)
destroy all
alterparam ready=0
reset
ac lin 1 10k 10k
let coff = abs(imag(i(vsp)))/(2*pi*10e3)
destroy all
alterparam ready=1
reset
let cg = con - coff
let nfac = (cin + cg)/cin

* FIRST STAGE IN PHASE 1
noise v(outp,outn) vsp dec 20 1 1meg
setplot noise1
* vsp drives half of the differential input
let inoise = 2*inoise_spectrum*nfac
wrdata amp1.txt inoise
destroy all

* FIRST STAGE IN PHASE 2
alterparam lo=0
alterparam hi=0
reset
noise v(outp,outn) vsp dec 20 1 1meg
setplot noise1
let inoise = 2*inoise_spectrum*nfac
wrdata amp2.txt inoise
destroy all

* PSEUDO-RESISTORS
* two of them, one at each summing node; each current is input-referred through Cin
noise v(prn) vpra dec 20 1 10k
setplot noise1
let inoise = sqrt(2)*onoise_spectrum/(2*pi*frequency*cin)
wrdata pseudo.txt inoise
destroy all

* SWITCHED-CAPACITANCE RESISTOR
* 10 mV across the summing nodes, chopper running, both signs; current averaged over 10 chop periods
alterparam hi=1
alterparam dv=10m
reset
tran 10n 260u 0 100n
meas tran iplus avg i(vsp) from=60u to=260u
let ipos = iplus
destroy all
alterparam dv=-10m
reset
tran 10n 260u 0 100n
meas tran iminus avg i(vsp) from=60u to=260u
let ineg = iminus
let rsw = 20m/abs(ipos - ineg)

echo "cin_f = $&cin" > params.txt
echo "cg_f = $&cg" >> params.txt
echo "fchop_hz = $&fchop" >> params.txt
echo "temp_c = $&tc" >> params.txt
echo "rsw_meas_ohm = $&rsw" >> params.txt
echo "cg_ff = $&cg"
.endc
.end

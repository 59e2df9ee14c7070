* Low -3 dB point, .ac of the channel with the choppers held in one phase
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp

* SUPPLY AND CONTROLS
vdd vdd 0 {vdd}
vben benr 0 {vdd}
rben benr ben 100
cben ben 0 20f
vrst rstr 0 0
rrst rstr rst 100
crst rst 0 20f
* chop held high: input and output choppers straight through
vchop chopr 0 {vdd}
rchop chopr chop 100
cchop chop 0 20f

* ELECTRODES
* unit differential; 10 kOhm and 8.2 nF each side, DC path on the electrode side only
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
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
ac dec 50 1m 100k
let gain = db(v(outp)-v(outn))
meas ac g1k find gain at=1k
let lowlevel = g1k-3
meas ac f3db_hz when gain=lowlevel rise=1
if f3db_hz > 0
  echo "f3db_hz = $&f3db_hz"
end
.endc
.end

* Whole macro: electrode drift while asleep, enable, ready, a 1 kHz tone to 2 ms after enable
.include $ROOT/build/sequencer/sequencer.spice
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp
.include $ROOT/spice/sibchopamp.sp

* the kit flip-flops miss chop edges at reltol = 1e-3, so the run starts at 1e-4
.options reltol=1e-4 trtol=7

* SUPPLY AND CONTROLS
* The supply ramps up with every node at zero, so the macro powers up asleep: ngspice finds no
* operating point of the sleeping macro at slow_1p08V_0C.
vdd vdd 0 pwl(0 0 1u {vdd})
* the bench buffers have their own supply, so that i(vdd) is the macro's current alone
vbench vbench 0 pwl(0 0 1u {vdd})
* Kit buffers drive the pins from PWL sources whose 0.5 ns edges are cut into five segments
* and followed by extra breakpoints: a pulse source, slower edges and single-segment edges all
* stopped ngspice with "timestep too small" at some corner.
venable enabler 0 pwl(0 0 25u 0 25.0001u {0.2*vdd} 25.0002u {0.4*vdd} 25.0003u {0.6*vdd}
+ 25.0004u {0.8*vdd} 25.0005u {vdd} 25.0015u {vdd} 25.0025u {vdd} 25.0045u {vdd} 25.0085u {vdd}
+ 25.0165u {vdd} 25.0325u {vdd})
xdrv_enable enable enabler vbench 0 sg13g2_buf_2
.include $ROOT/benches/chop.sp
xdrv_chop chop chopr vbench 0 sg13g2_buf_2

* BREAKPOINT COMB
* Once enable is high at 25 us the supply detector turns the header on some tens of ns later,
* away from any source edge, and from a step of that size ngspice found no solution for the
* kit flip-flops waking on the cut rail. A comb of breakpoints every 1 ns, set in the control
* block, keeps the steps short there (doc/failures/powerup_enable_high.rst).
vcomb comb 0 pwl(0 0 1 0)
rcomb comb 0 1meg

* ELECTRODES
* +50 mV of drift on inp from 2 to 7 us, settled through the electrode before enable at 25 us
vdrift dp 0 pwl(0 0 2u 0 7u 50m)
vsp sp dp sin(0 25u 1k 0)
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

.save v(enable) v(inp) v(inn) v(outp) v(outn) v(chop) v(ready) i(vdd)
.tran 1n 2.03m 0 200n

.control
let points = vector(2*200)
let index = floor(points/2)
let odd = points - 2*index
let tooth = index/2 - floor(index/2)
let comb = (1-odd)*(25.002u + index*1n) + odd*1m*tooth
alter @vcomb[pwl] = comb

* Loosen reltol once ready has risen at 370 us: the clock gate has stopped the sequencer by
* then. tran ignores an option changed after a stop, so the run is a .tran card resumed.
* At slow_1p08V_0C, 2e-3 against 1e-3 took the run from 917 to 782 s and moved gain_db by
* 0.001 dB and settle_mv by 0.001 mV; a maximum step of 400 ns as well moved gain_db by 0.012 dB,
* so the step stays at 200 ns (doc/failures/cpu_budget.rst).
stop when time > 380u
run
option reltol=2e-3
delete all
resume
let vin = v(inp)-v(inn)
let vout = v(outp)-v(outn)
let chop = v(chop)
let enable = v(enable)
let ready = v(ready)
let idd = -i(vdd)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata function.txt chop enable vin vout ready idd
.endc
.end

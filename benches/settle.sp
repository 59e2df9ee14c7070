* Channel settling from power-up, sequencer edges from kit buffers, electrode at -50 mV
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp

* no kit flip-flops here, so the run starts at the channel decks' reltol = 1e-3 and loosens
* once the bias is up (see the control block)
.options reltol=1e-3 trtol=7

* TIMING
* Every interval from enable is the macro's: enable at 5 us here, 5 us before a rising chop
* edge as at 25 us in the macro decks, so bias_en follows the 2nd rising edge (30 us), rst
* falls on the 14th (270 us) and ready would rise on the 18th (350 us). The sequencer's
* outputs lag their chop edge by a few ns, so the edges below start 3 ns after it.

* SUPPLY AND CONTROLS
* The supply ramps up with every node at zero, since the channel asleep has no operating
* point of its own (its summing nodes float).
vdd vdd 0 pwl(0 0 1u {vdd})
* Kit buffers drive the pins from PWL sources whose 0.5 ns edges are cut into five segments
* and followed by extra breakpoints, as in the macro decks.
vben benr 0 pwl(0 0 30.003u 0 30.0031u {0.2*vdd} 30.0032u {0.4*vdd} 30.0033u {0.6*vdd}
+ 30.0034u {0.8*vdd} 30.0035u {vdd} 30.0045u {vdd} 30.0055u {vdd} 30.0075u {vdd} 30.0115u {vdd}
+ 30.0195u {vdd} 30.0355u {vdd})
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrst rstr 0 pwl(0 0 1u {vdd} 270.003u {vdd} 270.0031u {0.8*vdd} 270.0032u {0.6*vdd}
+ 270.0033u {0.4*vdd} 270.0034u {0.2*vdd} 270.0035u 0 270.0045u 0 270.0055u 0 270.0075u 0
+ 270.0115u 0 270.0195u 0 270.0355u 0)
xdrv_rst rst rstr vdd 0 sg13g2_buf_2
.include $ROOT/benches/chop.sp
xdrv_chop chop chopr vdd 0 sg13g2_buf_2

* ELECTRODES
* -50 mV of drift on inp from 1.5 to 4 us, through the electrode before bias_en at 30 us
vsp sp 0 pwl(0 0 1.5u 0 4u -50m)
rep sp ep 10k
cep ep inp 8.2n
ren 0 en 10k
cen en inn 8.2n
rdp inp 0 1e15
rdn inn 0 1e15

* LOAD
cl outp outn 2p

xch vdd 0 inp inn outp outn chop ben rst channel

.save v(outp) v(outn) v(chop)
.tran 1n 2.006m 0 200n

.control
* Loosen to reltol 2e-3 and trtol 4 once ready would have risen. At trtol 7, mismatch samples 2
* and 3 stopped with "timestep too small" at 1.37 and 0.59 ms, and with the extracted core
* sample 2 stopped at 1.39 ms at trtol 5 (failure note *Solver stops on the settle bench*).
* tran ignores an option changed after a stop, so the run is a .tran card resumed.
stop when time > 350u
run
option reltol=2e-3 trtol=4
delete all
resume
let vout = v(outp)-v(outn)
let chop = v(chop)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata settle.txt chop vout
.endc
.end

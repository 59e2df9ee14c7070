* Sequencer and its power domain: wake, sleep for 2 us, wake again, ready on the counted edge each time
.include $ROOT/build/sequencer/sequencer.spice

* the kit flip-flops miss chop edges at reltol = 1e-3
.options reltol=1e-4 trtol=7

* SUPPLY AND CONTROLS
vdd vdd 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})
* Kit buffers drive the pins from PWL sources whose 0.5 ns edges are cut into five segments
* and followed by extra breakpoints: a pulse source, slower edges and single-segment edges all
* stopped ngspice with "timestep too small" at some corner.
venable enabler 0 pwl(0 0 20u 0 20.0001u {0.2*vdd} 20.0002u {0.4*vdd} 20.0003u {0.6*vdd}
+ 20.0004u {0.8*vdd} 20.0005u {vdd} 20.0015u {vdd} 20.0025u {vdd} 20.0045u {vdd} 20.0085u {vdd}
+ 20.0165u {vdd} 20.0325u {vdd}
+ 400u {vdd} 400.0001u {0.8*vdd} 400.0002u {0.6*vdd} 400.0003u {0.4*vdd} 400.0004u {0.2*vdd}
+ 400.0005u 0 400.0015u 0 400.0025u 0 400.0045u 0 400.0085u 0 400.0165u 0 400.0325u 0
+ 402u 0 402.0001u {0.2*vdd} 402.0002u {0.4*vdd} 402.0003u {0.6*vdd} 402.0004u {0.8*vdd}
+ 402.0005u {vdd} 402.0015u {vdd} 402.0025u {vdd} 402.0045u {vdd} 402.0085u {vdd}
+ 402.0165u {vdd} 402.0325u {vdd})
xdrv_enable enable enabler vbench 0 sg13g2_buf_2
.include $ROOT/benches/chop.sp
xdrv_chop chop chopr vbench 0 sg13g2_buf_2

* BREAKPOINT COMB
* Once enable is high the supply detector turns the header on some tens of ns later, away from
* any source edge, and from a step of that size ngspice found no solution for the kit
* flip-flops waking on the cut rail. A comb of breakpoints every 1 ns, set in the control
* block, keeps the steps short there (doc/failures/powerup_enable_high.rst).
vcomb1 comb1 0 pwl(0 0 1 0)
rcomb1 comb1 0 1meg
vcomb2 comb2 0 pwl(0 0 1 0)
rcomb2 comb2 0 1meg

* DOMAIN
xpower vdd 0 enable chop bias_en rst ready vdd_seq seq_chop seq_enable seq_bias_en seq_rst
+ seq_ready seqpower
xseq vdd_seq 0 seq_chop seq_enable seq_bias_en seq_rst seq_ready sequencer

* LOADS
* the clock generator's enable buffer, the four reset switches and the ready pin
cbias bias_en 0 5f
crst rst 0 30f
cready ready 0 50f
rready ready 0 1g

* half of the supply, the threshold of every crossing below
bhalf half 0 v=v(vdd)/2

.save v(enable) v(ready) v(rst) v(vdd_seq) v(vdd) v(half)
.tran 1n 0.78m 0 200n

.control
let points = vector(2*200)
let index = floor(points/2)
let odd = points - 2*index
let tooth = index/2 - floor(index/2)
let comb = (1-odd)*(20.002u + index*1n) + odd*1m*tooth
alter @vcomb1[pwl] = comb
let comb = (1-odd)*(402.002u + index*1n) + odd*1m*tooth
alter @vcomb2[pwl] = comb
run

* ready rises on the 18th rising chop edge after each enable: 370 us and 750 us
* from 2 us, once the supply ramp is over and the threshold has left zero
meas tran enable1 when v(enable)=v(half) rise=1 from=2u
meas tran ready1 when v(ready)=v(half) rise=1 from=2u
meas tran enable2 when v(enable)=v(half) rise=2 from=2u
meas tran ready2 when v(ready)=v(half) rise=2 from=2u
meas tran asleep when v(ready)=v(half) fall=1 from=2u
meas tran rail_min min v(vdd_seq) from=40u to=390u
meas tran supply max v(vdd) from=40u to=390u
let ready_us = (ready1 - enable1)*1e6
let restart_us = (ready2 - enable2)*1e6
let drop_ns = (asleep - 400u)*1e9
let rail_droop_mv = (supply - rail_min)*1e3
echo "ready_us = $&ready_us"
echo "restart_us = $&restart_us"
echo "drop_ns = $&drop_ns"
echo "rail_droop_mv = $&rail_droop_mv"
.endc
.end

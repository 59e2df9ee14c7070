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

.save v(enable) v(ready) v(rst) v(vdd_seq)
.tran 1n 0.78m 0 200n

* ready rises on the 18th rising chop edge after each enable: 370 us and 750 us
.meas tran enable1 when v(enable)={vdd/2} rise=1
.meas tran ready1 when v(ready)={vdd/2} rise=1
.meas tran enable2 when v(enable)={vdd/2} rise=2
.meas tran ready2 when v(ready)={vdd/2} rise=2
.meas tran asleep when v(ready)={vdd/2} fall=1
.meas tran rail_min min v(vdd_seq) from=40u to=390u
.meas tran ready_us param='(ready1-enable1)*1e6'
.meas tran restart_us param='(ready2-enable2)*1e6'
.meas tran drop_ns param='(asleep-400u)*1e9'
.meas tran rail_droop_mv param='(vdd-rail_min)*1e3'
.end

* Sequencer and its power domain powered up with enable already high: ready on the counted edge
.include $ROOT/build/sequencer/sequencer.spice

* the kit flip-flops miss chop edges at reltol = 1e-3
.options reltol=1e-4 trtol=7

* SUPPLY AND CONTROLS
* The supply ramps from zero in 10 us with every node at zero. enable comes from a kit buffer
* whose input and supply both ramp with vdd, as on a channel wired always on.
vdd vdd 0 pwl(0 0 10u {vdd})
vbench vbench 0 pwl(0 0 10u {vdd})
xdrv_enable enable vbench vbench 0 sg13g2_buf_2
.include $ROOT/benches/chop.sp
xdrv_chop chop chopr vbench 0 sg13g2_buf_2

* BREAKPOINT COMB
* The supply detector turns the header on partway up the ramp, away from any source edge, and
* from a step of tens of ns ngspice found no solution for the kit flip-flops waking on the cut
* rail. A comb of breakpoints every 2 ns from 3 to 10 us, set in the control block, keeps the
* steps short there (doc/failures/powerup_enable_high.rst).
vcomb comb 0 pwl(0 0 1 0)
rcomb comb 0 1meg

* DOMAIN
xpower vdd 0 enable chop bias_en rst ready vdd_seq seq_chop seq_enable seq_bias_en seq_rst
+ seq_ready seqpower
xseq vdd_seq 0 seq_chop seq_enable seq_bias_en seq_rst seq_ready sequencer

* LOADS
cbias bias_en 0 5f
crst rst 0 30f
cready ready 0 50f
rready ready 0 1g

* half of the ramping supply, the threshold of every crossing below
bhalf half 0 v=v(vdd)/2

.save v(vdd) v(half) v(chop) v(ready) v(seq_enable)
.tran 1n 0.4m 0 200n

.control
let points = vector(2*3500)
let index = floor(points/2)
let odd = points - 2*index
let tooth = index/2 - floor(index/2)
let comb = (1-odd)*(3u + index*2n) + odd*1m*tooth
alter @vcomb[pwl] = comb
run

* A failed measure leaves these values, and the check below rejects them.
let release = 0
let ready_rise = 0
let release_v = 0

* HOLD RELEASE AND READY
meas tran release when v(seq_enable)=v(half) rise=last
meas tran ready_rise when v(ready)=v(half) rise=1
meas tran release_v find v(vdd) at=$&release

* CHOP EDGES FROM RELEASE TO READY
* chop rises at 10 us and every 20 us after, so 19 edges follow any release before 30 us
let edges = 0
let edge = 0
let index = 1
let counted = (release gt 0) and (ready_rise gt release)
while counted and (index le 19)
  let edge = 0
  meas tran edge when v(chop)=v(half) rise=$&index from=$&release
  if edge le release
    let counted = 0
  end
  if edge lt ready_rise
    let edges = edges + 1
  end
  let index = index + 1
end

* FIGURES
if counted and (release_v gt 0)
  echo "ready_edges = $&edges"
  echo "release_v = $&release_v"
else
  echo "Error: powerup bench: the hold release, ready or a chop edge was not measured"
end
.endc
.end

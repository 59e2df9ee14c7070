clkgen phases: dead times, output delay, complement skew and power-down current

* Newton's voltage test at the default vntol of 1 uV left a third of the runs stopping
* with "timestep too small" at chop under reltol=1e-4 trtol=1. 10 uV cleared every run
* and moved no figure by more than 0.1 ns.
.options vntol=1e-5

* SUPPLY AND INPUTS
* chop rises at 10 us and every 20 us after. bias_en stays low for two whole chop periods
* of power-down and rises at 55 us.
vdd vdd 0 {vdd}
vchop chop_source 0 pulse(0 {vdd} 10u 3n 3n {10u-3n} 20u)
rchop chop_source chop 300
cchop chop 0 100f
vbias bias_source 0 pwl(0 0 55u 0 55.003u {vdd})
rbias bias_source bias_en 300
cbias bias_en 0 10f

xclk vdd 0 chop bias_en en enb ci1 ci1b ci2 ci2b co1 co1b co2 co2b clkgen

* LOADS
cen en 0 75f
cenb enb 0 75f
cci1 ci1 0 25f
cci1b ci1b 0 25f
cci2 ci2 0 25f
cci2b ci2b 0 25f
cco1 co1 0 25f
cco1b co1b 0 25f
cco2 co2 0 25f
cco2b co2b 0 25f

.csparam half={vdd/2}
.save v(ci1) v(ci1b) v(ci2) v(ci2b) v(co1) v(co1b) v(co2) v(co2b) i(vdd)

.control
set num_threads=1

* A failed measure leaves these values, and the check below rejects them.
let idd_pd = 1
let ci1_rise = 0
let ci2_fall = 0
let co1_rise = 0
let co2_fall = 0
let ci1b_fall = 0
let ci2b_rise = 0
let co1b_fall = 0
let co2b_rise = 0
let ci1_fall = 0
let ci2_rise = 0
let co1_fall = 0
let co2_rise = 0
let ci1b_rise = 0
let ci2b_fall = 0
let co1b_rise = 0
let co2b_fall = 0

tran 1n 101u 0 20n

* POWER-DOWN CURRENT
meas tran idd_pd avg i(vdd) from=5u to=45u

* EDGES AFTER CHOP RISES AT 90 US
meas tran ci1_rise when v(ci1)=$&half rise=1 td=89u
meas tran ci2_fall when v(ci2)=$&half fall=1 td=89u
meas tran co1_rise when v(co1)=$&half rise=1 td=89u
meas tran co2_fall when v(co2)=$&half fall=1 td=89u
meas tran ci1b_fall when v(ci1b)=$&half fall=1 td=89u
meas tran ci2b_rise when v(ci2b)=$&half rise=1 td=89u
meas tran co1b_fall when v(co1b)=$&half fall=1 td=89u
meas tran co2b_rise when v(co2b)=$&half rise=1 td=89u

* EDGES AFTER CHOP FALLS AT 100 US
meas tran ci1_fall when v(ci1)=$&half fall=1 td=99u
meas tran ci2_rise when v(ci2)=$&half rise=1 td=99u
meas tran co1_fall when v(co1)=$&half fall=1 td=99u
meas tran co2_rise when v(co2)=$&half rise=1 td=99u
meas tran ci1b_rise when v(ci1b)=$&half rise=1 td=99u
meas tran ci2b_fall when v(ci2b)=$&half fall=1 td=99u
meas tran co1b_rise when v(co1b)=$&half rise=1 td=99u
meas tran co2b_fall when v(co2b)=$&half fall=1 td=99u

* CHECK
let measured = idd_pd lt 0.5
let measured = measured and (ci1_rise gt 89u) and (ci2_fall gt 89u)
let measured = measured and (co1_rise gt 89u) and (co2_fall gt 89u)
let measured = measured and (ci1b_fall gt 89u) and (ci2b_rise gt 89u)
let measured = measured and (co1b_fall gt 89u) and (co2b_rise gt 89u)
let measured = measured and (ci1_fall gt 99u) and (ci2_rise gt 99u)
let measured = measured and (co1_fall gt 99u) and (co2_rise gt 99u)
let measured = measured and (ci1b_rise gt 99u) and (ci2b_fall gt 99u)
let measured = measured and (co1b_rise gt 99u) and (co2b_fall gt 99u)

* FIGURES
if measured
  let dead_in_ns = min(ci1_rise - ci2_fall, ci2_rise - ci1_fall) * 1e9
  let dead_out_ns = min(co1_rise - co2_fall, co2_rise - co1_fall) * 1e9
  let delay_rise = min(co1_rise - ci1_rise, co2_rise - ci2_rise)
  let delay_fall = min(co1_fall - ci1_fall, co2_fall - ci2_fall)
  let delay_out_ns = min(delay_rise, delay_fall) * 1e9
  let skew_in = max(abs(ci1_rise - ci1b_fall), abs(ci1_fall - ci1b_rise))
  let skew_in = max(skew_in, max(abs(ci2_rise - ci2b_fall), abs(ci2_fall - ci2b_rise)))
  let skew_out = max(abs(co1_rise - co1b_fall), abs(co1_fall - co1b_rise))
  let skew_out = max(skew_out, max(abs(co2_rise - co2b_fall), abs(co2_fall - co2b_rise)))
  let skew_ns = max(skew_in, skew_out) * 1e9
  let pd_na = -idd_pd * 1e9
  echo "dead_in_ns = $&dead_in_ns"
  echo "dead_out_ns = $&dead_out_ns"
  echo "delay_out_ns = $&delay_out_ns"
  echo "skew_ns = $&skew_ns"
  echo "pd_na = $&pd_na"
else
  echo "Error: clkgen bench: an edge or the power-down current was not measured"
end
.endc

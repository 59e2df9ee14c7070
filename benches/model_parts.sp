* Channel model block runs: input and feedback capacitors, pseudo-resistor
.include @HEADER@
.include @NETLIST@

vdd vdd 0 {vdd}

* CAPACITORS
* the input array and one of its units, each driven at one plate
vcin cina 0 dc 0 ac 1
xcin cina 0 cin_array
vunit unita 0 dc 0 ac 1
xunit unita 0 cap_cmim w=@UNIT_W@ l=@UNIT_L@

* PSEUDO-RESISTOR
* A copy of a stack with its gate at the channel's vpr, one end at the channel's summing-node
* level and the other swept through the output level. The stack's current grows exponentially
* as its summing-node end rises and saturates as its output end rises, so what the loop sees is
* the slope at the output end.
vgate gate 0 @VPR@
vpra pra 0 @SUM_LEVEL@
vprb prb 0 @OUT_LEVEL@
xpr vdd pra prb gate pseudores

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
let ac_hz = 10e3
ac lin 1 $&ac_hz $&ac_hz
let cin_f = abs(imag(i(vcin)))/(2*pi*ac_hz)
let unit_f = abs(imag(i(vunit)))/(2*pi*ac_hz)
echo "model: capacitors cin $&cin_f unit $&unit_f"
destroy all

* current from the summing-node end into the stack
dc vprb @PR_FROM@ @PR_TO@ 1m
let current = -i(vpra)
wrdata pseudo.txt current
destroy all
echo "model: parts done"
.endc
.end

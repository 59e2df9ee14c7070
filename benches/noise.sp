* Input-referred noise estimate: held-phase .noise of the channel, switched input capacitance, leakage and pseudo-resistors
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp

* SUPPLY
vdd vdd 0 {vdd}

* CHANNEL
* kit buffers hold the pins: reset open, bias on, chop static in one phase except in the transient
vben benr 0 {vdd}
xdrv_ben ben benr vdd 0 sg13g2_buf_2
vrst rstr 0 0
xdrv_rst rst rstr vdd 0 sg13g2_buf_2
vchop chopr 0 dc {vdd} pulse({vdd} 0 10u 1n 1n 10u 20u)
xdrv_chop chop chopr vdd 0 sg13g2_buf_2
vinp inp 0 0
vinn inn 0 0
xch vdd 0 inp inn outp outn chop ben rst channel
cl outp outn 2p

* OUTPUT HOLD
* 1 F on each output holds it at its DC level while the summing-node capacitance and the
* switched resistor are measured, so that Cf is not multiplied by the open-loop gain and the
* outputs do not rail; 1 aF otherwise
chp outp 0 1
chn outn 0 1

* SUMMING-NODE DRIVE
* 1e18 Ohm leaves the channel at its own closed-loop operating point; 1 Ohm then drives the
* summing nodes in opposite directions around the common mode found there
vcmd cmd 0 0.4
vsp drvp cmd dc 0 ac 1 pwl(0 0 1u 0)
esn drvn cmd drvp cmd -1
rdp drvp xch.sump 1e18 noisy=0
rdn drvn xch.sumn 1e18 noisy=0

* PSEUDO-RESISTORS AT THE OPERATING POINT
* copies of the channel's stacks on its own gate line, their ends held at the channel's summing
* node and output levels; the output is the difference of their noise currents, 1 V/A
xprp vdd prpa prpb xch.vpr pseudores
xprn vdd prna prnb xch.vpr pseudores
vprpa prpa 0 dc 0.4 ac 1
vprpb prpb 0 0.4
vprna prna 0 0.4
vprnb prnb 0 0.4
hpr prdiff 0 poly(2) vprpb vprnb 0 1 -1

* GATE-CAPACITANCE STAGE
* a copy of the first stage whose chopper phases can all be opened while its bias stays on;
* its clock input is static and its summing nodes are driven around the channel's common mode
vsen senr 0 {vdd}
xdrv_sen sen senr vdd 0 sg13g2_buf_2
vsenb senbr 0 0
xdrv_senb senb senbr vdd 0 sg13g2_buf_2
vsph sphr 0 {vdd}
xdrv_sph sph sphr vdd 0 sg13g2_buf_2
xsph vdd 0 sph sph sen2 senb2 sci1 sci1b sci2 sci2b sco1 sco1b sco2 sco2b clkgen
xsbias vdd 0 sen senb svbp svbcp svbn svbcn svcm svcmb svpr bias
vssp ssump cmd dc 0 ac 1
essn ssumn cmd ssump cmd -1
xsota vdd 0 sen senb ssump ssumn sfop sfon ss2p ss2n sci1 sci1b sci2 sci2b sco1 sco1b sco2 sco2b
+ svbp svbcp svbcn svcmfc chopota
xscmfc vdd 0 sen senb sfop sfon svref svbp svcmfc cmfb_fc
xsout vdd 0 sen senb ss2p ss2n soutp soutn svbp svcmo svref ota_out
xscmo vdd 0 sen senb soutp soutn svcm svbp svcmo cmfb_out
csl soutp soutn 2p

* INPUT CAPACITOR
vcin cina 0 dc 0 ac 1
xcin cina 0 cin_array

* TEMPERATURE
btemp tnode 0 v=temper
rtemp tnode 0 1k

.control
set wr_singlescale
set wr_vecnames
set numdgt=15
let fchop = 50e3
let ac_hz = 10e3
let drive = 5e-3
* results live in the constant plot, which destroy all keeps
let temp_c = 0
let supply = 0
let sump = 0
let sumn = 0
let levelp = 0
let leveln = 0
let common = 0
let forced_sump = 0
let forced_sumn = 0
let forced_outp = 0
let forced_outn = 0
let stackp = 0
let stackn = 0
let sourcep = 0
let sourcen = 0
let compp = 0
let compn = 0
let copyp = 0
let copyn = 0
let tail_vds = 0
let tail_vdss = 0
let cin = 0
let ctot1 = 0
let ctot2 = 0
let con = 0
let coff = 0
let ipos = 0
let ineg = 0

* CLOSED-LOOP OPERATING POINT
* The summing nodes carry pA through TOhm, so the model's current rounding moves them by mV
* between Newton iterations. This operating point alone is solved to 10 mV of node voltage,
* and serves only as the start of the search below.
option reltol=1e-3 vntol=1e-2 itl1=2000
op
let temp_c = v(tnode)
let supply = v(vdd)
let sump = v(xch.sump)
let sumn = v(xch.sumn)
let levelp = v(outp)
let leveln = v(outn)
let common = (sump + sumn)/2
destroy all
option reltol=1e-4 vntol=1e-5 itl1=100

* SUMMING-NODE EQUILIBRIUM
* Both summing nodes are driven at one level and solved in full, and the level is moved by
* secant steps until the drives supply no current, as in the closed loop. The leakage moves
* with the level by about 0.1 pA/mV, so a few mV matter.
alter rdp resistance = 1
alter rdn resistance = 1
let rounds = 0
let level_a = common
alter vcmd dc = $&level_a
op
let source_a = i(vsp) + i(esn)
destroy all
let level_b = level_a + 2e-3
let source_b = 0
let settled = 0
while rounds < 5
  alter vcmd dc = $&level_b
  op
  let source_b = i(vsp) + i(esn)
  let forced_sump = v(xch.sump)
  let forced_sumn = v(xch.sumn)
  let forced_outp = v(outp)
  let forced_outn = v(outn)
  let stackp = abs(@n.xch.xprp.xp1.nsg13_lv_pmos[ids])
  let stackn = abs(@n.xch.xprn.xp1.nsg13_lv_pmos[ids])
  let sourcep = i(vsp)
  let sourcen = i(esn)
  let compp = @n.xch.xgcp.nsg13_lv_pmos[ige]
  let compn = @n.xch.xgcn.nsg13_lv_pmos[ige]
  let tail_vds = @n.xch.xota.xtail.nsg13_lv_pmos[vds]
  let tail_vdss = @n.xch.xota.xtail.nsg13_lv_pmos[vdss]
  destroy all
  let rounds = rounds + 1
  if abs(source_b) < 0.01*(stackp + stackn)
    let settled = 1
    break
  end
  let level_c = level_b - source_b*(level_b - level_a)/(source_b - source_a)
  let level_a = level_b
  let source_a = source_b
  let level_b = level_c
end
let common = level_b
if settled = 0
  echo "Error: noise: the summing nodes' equilibrium was not found in $&rounds rounds"
end

* PSEUDO-RESISTOR COPIES
* held at the equilibrium's levels, where the channel's stacks carry the leakage
alter vprpa dc = $&forced_sump
alter vprpb dc = $&forced_outn
alter vprna dc = $&forced_sumn
alter vprnb dc = $&forced_outp

* CAPACITANCES
* phase 1, then phase 2 with every switch of the copy open
ac lin 1 $&ac_hz $&ac_hz
let ctot1 = abs(imag(i(vsp)))/(2*pi*ac_hz)
let cin = abs(imag(i(vcin)))/(2*pi*ac_hz)
let con = abs(imag(i(vssp)))/(2*pi*ac_hz)
destroy all
* With every switch open the copy's input gates float on pA, so this operating point is solved
* to 10 mV as well; the capacitances hardly move with it.
alter vsph dc = 0
alter vchop dc = 0
option reltol=1e-3 vntol=1e-2 itl1=2000
ac lin 1 $&ac_hz $&ac_hz
let coff = abs(imag(i(vssp)))/(2*pi*ac_hz)
let ctot2 = abs(imag(i(vsp)))/(2*pi*ac_hz)
destroy all
option reltol=1e-4 vntol=1e-5 itl1=100
alter vsph dc = $&supply

* FIRST STAGE IN EACH PHASE
* vsp moves each summing node by 1 V in opposite directions. pts_per_summary = 1 keeps each
* device's output spectrum in the raw file.
alter chp capacitance = 1e-18
alter chn capacitance = 1e-18
noise v(outp,outn) vsp dec 20 1 1meg 1
setplot noise1
write amp2.raw
destroy all
alter vchop dc = $&supply
noise v(outp,outn) vsp dec 20 1 1meg 1
setplot noise1
write amp1.raw
destroy all

* PSEUDO-RESISTORS
noise v(prdiff) vprpa dec 20 1 10k
setplot noise1
let current = onoise_spectrum
wrdata pseudo.txt current
destroy all
let copyp = abs(@n.xprp.xp1.nsg13_lv_pmos[ids])
let copyn = abs(@n.xprn.xp1.nsg13_lv_pmos[ids])

* SWITCHED-CAPACITANCE RESISTOR
* Chop runs with the outputs held; the summing nodes step from the operating point to +drive
* after 1 us and to -drive at 44 us. The operating point itself must see no drive, because the
* open first stage would put the outputs on a rail. Each window is one chop period.
alter chp capacitance = 1
alter chn capacitance = 1
let minus = -drive
alter @vsp[pwl] = [ 0 0 1e-6 $&drive 44e-6 $&drive 45e-6 $&minus ]
save i(vsp)
tran 10n 82u 0 100n
meas tran iplus avg i(vsp) from=22u to=42u
meas tran iminus avg i(vsp) from=62u to=82u
let ipos = iplus
let ineg = iminus
destroy all

* PARAMETERS
echo "fchop_hz = $&fchop" > params.txt
echo "temp_c = $&temp_c" >> params.txt
echo "cin_f = $&cin" >> params.txt
echo "ctot1_f = $&ctot1" >> params.txt
echo "ctot2_f = $&ctot2" >> params.txt
echo "con_f = $&con" >> params.txt
echo "coff_f = $&coff" >> params.txt
echo "drive_v = $&drive" >> params.txt
echo "iplus_a = $&ipos" >> params.txt
echo "iminus_a = $&ineg" >> params.txt
echo "sump_v = $&sump" >> params.txt
echo "sumn_v = $&sumn" >> params.txt
echo "outp_v = $&levelp" >> params.txt
echo "outn_v = $&leveln" >> params.txt
echo "forced_sump_v = $&forced_sump" >> params.txt
echo "forced_sumn_v = $&forced_sumn" >> params.txt
echo "forced_outp_v = $&forced_outp" >> params.txt
echo "forced_outn_v = $&forced_outn" >> params.txt
echo "stackp_a = $&stackp" >> params.txt
echo "stackn_a = $&stackn" >> params.txt
echo "sourcep_a = $&sourcep" >> params.txt
echo "sourcen_a = $&sourcen" >> params.txt
echo "compp_a = $&compp" >> params.txt
echo "compn_a = $&compn" >> params.txt
echo "copyp_a = $&copyp" >> params.txt
echo "copyn_a = $&copyn" >> params.txt
echo "tail_vds_v = $&tail_vds" >> params.txt
echo "tail_vdss_v = $&tail_vdss" >> params.txt
.endc
.end

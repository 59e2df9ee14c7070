* Input-referred noise estimate: held-phase .noise of the channel, switched input capacitance, leakage and pseudo-resistors
.include $ROOT/spice/chopota.sp
.include $ROOT/spice/channel.sp

* SOLVER
* A 1e15 Ohm shunt at every node. Once the reset switches moved off the summing nodes, ngspice
* found no operating point at some search levels at fast_1p32V_70C without it, by any stepping
* method; with it (and the current tolerance below) all four corners solved. It carries 0.7 fA
* at 0.7 V, under 0.1% of the pA that the search balances.
.options rshunt=1e15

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
* 1 Ohm drives both summing nodes at the channel's vcm plus the offset of vcmd, which the search
* below moves to the summing nodes' own equilibrium; vsp then moves them in opposite directions
* around it
ecmd cmdb 0 xch.vcm 0 1
vcmd cmd cmdb 0
vsp drvp cmd dc 0 ac 1 pwl(0 0 1u 0)
esn drvn cmd drvp cmd -1
rdp drvp xch.sump 1 noisy=0
rdn drvn xch.sumn 1 noisy=0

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
xsbias vdd 0 sen senb svbp svbcp svbn svbcn svcm svcmb svcmb svpr svpr bias
vssp ssump cmd dc 0 ac 1
essn ssumn cmd ssump cmd -1
xsota vdd 0 sen ssump ssumn sfop sfon ss2p ss2n sci1 sci1b sci2 sci2b sco1 sco1b sco2 sco2b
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
let cin = 0
let ctot1 = 0
let ctot2 = 0
let con = 0
let coff = 0
let ipos = 0
let ineg = 0
let rounds = 0
let settled = 0
let level_a = 0
let level_b = 0
let source_a = 0
let source_b = 0

* SUMMING-NODE EQUILIBRIUM
* The summing nodes carry pA through TOhm, near the solver's current tolerance, so Newton on the
* closed loop wanders by mV and fails at some corners. Instead both summing nodes are driven
* through 1 Ohm at one level, which every corner solves in full, and the level is moved until
* the drives supply no current, as in the closed loop. The search starts at vcm, where the
* output CMFB holds the outputs and the pseudo-resistors carry nearly nothing, steps up by
* 30 mV until the drive current changes sign, then narrows the bracket by false position
* (Illinois). The leakage moves with the level by about 0.2 pA/mV, so a few mV matter. The
* drive current is resolved only to about 0.5 pA: two levels 1 uV apart gave 0.4 and -0.2 pA at
* typ_1p20V_27C, with reltol at 1e-4 or 1e-6 and abstol at 1e-13; at the present abstol of
* 1e-12, two levels 18 uV apart gave -0.06 and -0.61 pA there.
* So the search also ends once the bracket is 20 uV wide, and the post script accepts what the
* drives supply there within that resolution. The current tolerance is ngspice's default of
* 1 pA: at 0.1 pA the solver failed at some levels at fast_1p32V_70C, shunt or no shunt.
option abstol=1e-12
let phase = 1
let level_t = 0
let source_t = 0
let level_top = 0.3
let same_side = 0
let vcm_level = 0
while rounds < 24
  alter vcmd dc = $&level_t
  let solved = 0
  op
  * A level without an operating point voids the run, so the search stops there rather than
  * spend minutes on the levels after it (doc/failures/noise_extracted_operating_point.rst).
  let solved = length(v(vdd))
  if solved = 0
    echo "noise: no operating point at vcm plus $&level_t V, search stopped"
    quit
  end
  let source_t = i(vsp) + i(esn)
  let temp_c = v(tnode)
  let supply = v(vdd)
  let vcm_level = v(xch.vcm)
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
  let tail_vds = v(vdd) - v(xch.xota.tail)
  destroy all
  let rounds = rounds + 1
  echo "noise: search round $&rounds, vcm plus $&level_t V, drive $&source_t A"
  if abs(source_t) < 0.01*(stackp + stackn)
    let settled = 1
    break
  end
  if phase = 1
    let level_a = level_t
    let source_a = source_t
    let level_t = level_t + 0.03
    let phase = 2
  else
    if phase = 2
      if source_t*source_a > 0
        let level_a = level_t
        let source_a = source_t
        let level_t = level_t + 0.03
        if level_t > level_top
          break
        end
      else
        let level_b = level_t
        let source_b = source_t
        let phase = 3
      end
    else
      * false position; a point kept twice in a row has its current halved (Illinois)
      if source_t*source_a > 0
        let level_a = level_t
        let source_a = source_t
        if same_side < 0
          let source_b = source_b/2
        end
        let same_side = -1
      else
        let level_b = level_t
        let source_b = source_t
        if same_side > 0
          let source_a = source_a/2
        end
        let same_side = 1
      end
    end
    if phase = 3
      if abs(level_b - level_a) < 20e-6
        let settled = 1
        break
      end
      let level_t = (level_a*source_b - level_b*source_a)/(source_b - source_a)
    end
  end
end
if settled = 0
  echo "Error: noise: the summing nodes' equilibrium was not found in $&rounds rounds"
end
* from here the drive is a fixed level: with the drive still following vcm, the transient below
* ran past 8 CPU minutes at typ_1p20V_27C before it was stopped, against 2.2 minutes for the
* whole bench with a fixed level
let level_fixed = vcm_level + level_t
alter ecmd gain = 0
alter vcmd dc = $&level_fixed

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
.endc
.end

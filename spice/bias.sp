.subckt bias vdd vss en enb vbp vbcp vbn vbcn vcm vcmb vcmb_sense vpr vpr_replica

* BETA MULTIPLIER
xpa vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u $ vbp reference, 0.25 uA/um at L = 2u
xswa vbp en cut_a vss sg13_lv_nmos w=1u l=0.13u $ wide because its source sits near vbp
* M2 is cascoded so that its current does not follow vdd
xm2c cut_a vbcn m2_drain vss sg13_lv_nmos w=10.8u l=0.5u ng=4 $ 4x M1c, lower Vgs keeps M2 saturated
xm2 m2_drain vbn degen vss sg13_lv_nmos w=16u l=2u ng=8 $ 8 fingers of M1, ratio 8
xrbm degen vss vss rppd w=0.5u l=14.85u b=9 $ 80 kOhm, 1 uA at typical
xpb cut_b vbp vdd vdd sg13_lv_pmos w=4u l=2u $ copy of the vbp reference
xswb vbn enb cut_b vdd sg13_lv_pmos w=0.5u l=0.13u $ PMOS, since vbn is too high for an NMOS switch at 1.08 V
* M1 sits at the Vds of a sink under vbcn, so every copy of vbn matches it
xm1c vbn vbcn m1_drain vss sg13_lv_nmos w=2.7u l=0.5u $ cascode density at 1 uA
xm1 m1_drain vbn vss vss sg13_lv_nmos w=2u l=2u $ vbn reference, 0.5 uA/um at L = 2u

* START-UP
* kick is charged high while en is low and pulls vbp down after en rises,
* until vbn and vbcn are both up
xkick vbp kick kick_cut vss sg13_lv_nmos w=0.3u l=0.5u $ narrow, only has to tip the loop
xswk kick_cut en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xarm kick en vdd vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum, charges under 100 fF
xsense_n kick vbn sense_a vss sg13_lv_nmos w=0.5u l=1u $ small, only has to discharge kick
xsense_c sense_a vbcn sense_b vss sg13_lv_nmos w=0.5u l=1u $ as xsense_n
xsws sense_b en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
* holds kick high through a supply ramp with en already high
xckick kick vdd cap_cmim w=7u l=7u $ smallest cmim, 70 fF

* CASCODE GATES AND VCM REPLICA
* one PTAT drop sets both the Vsd under vbcp and the tail margin under vcm
xhead header enb vdd vdd sg13_lv_pmos w=1u l=0.13u $ 1 uA at a few mV
xrtap header tap vss rppd w=0.5u l=22.5u b=19 $ 238 kOhm, 0.23 V at 1 uA
xcp vbcp vbcp tap vdd sg13_lv_pmos w=2u l=0.5u $ 6u/0.5u cascode at a third of its current
xcpc vbcp vbcn vbcp_sink vss sg13_lv_nmos w=1.33u l=0.5u $ cascode density at 0.5 uA
xcps vbcp_sink vbn vbcp_stack vss sg13_lv_nmos w=2u l=2u $ two vbn references in series, 0.5 uA
xcpt vbcp_stack vbn vbcp_foot vss sg13_lv_nmos w=2u l=2u $ as xcps
xswcp vbcp_foot en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, vbcp is pulled up in power-down
xin vcm vcm tap vdd sg13_lv_pmos w=1.8u l=0.5u $ 10u/0.5u input device at 0.28 uA/um
xinc vcm vbcn vcm_sink vss sg13_lv_nmos w=1.33u l=0.5u $ cascode density at 0.5 uA
xins vcm_sink vbn vcm_stack vss sg13_lv_nmos w=2u l=2u $ two vbn references in series, 0.5 uA
xint vcm_stack vbn vss vss sg13_lv_nmos w=2u l=2u $ as xins

* VBCN
xcnp vbcn_cut vbp vdd vdd sg13_lv_pmos w=2u l=2u $ half the vbp reference, 0.5 uA
xswcn vbcn enb vbcn_cut vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xcn vbcn vbcn vbcn_degen vss sg13_lv_nmos w=1.33u l=0.5u $ 4u/0.5u cascode at a third of its current
xrcn vbcn_degen vss vss rppd w=0.5u l=22.96u b=29 $ 365 kOhm, 0.2 V at 0.5 uA

* VCMB BUFFER
* Miller two-stage with a class-AB output: it moves several uA either way from 1 uA of bias.
* Its inverting input is the port vcmb_sense, tied to vcmb where the reset switches take it, so
* the loops testbench can break the loop there.
xtail tail vbp vdd vdd sg13_lv_pmos w=0.32u l=2u $ 0.1 uA, slews 45 pF in under 10 us
xswt common enb tail vdd sg13_lv_pmos w=0.3u l=0.13u $ minimum
xinn mirror vcmb_sense common vdd sg13_lv_pmos w=4u l=2u $ weak inversion, low Vsg for vcm up to 0.8 V
xinp stage1 vcm common vdd sg13_lv_pmos w=4u l=2u $ as xinn
xld mirror mirror vss vss sg13_lv_nmos w=2u l=8u $ long for first-stage gain
xlc stage1 mirror vss vss sg13_lv_nmos w=2u l=8u $ as xld
xcc stage1 vcmb cap_cmim w=36u l=36u $ 1.9 pF, over 60 degrees with 50 pF on vcmb
xon vcmb stage1 vss vss sg13_lv_nmos w=4u l=2u ng=2 $ Vgs at 0.33 uA near the mirror voltage
* the push side takes a fixed current less a copy of the sink current
xcopy copy stage1 copy_foot vss sg13_lv_nmos w=4u l=2u ng=2 $ same as xon
xswc copy_foot en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, the copy leaks when off
xcopyd copy copy vdd vdd sg13_lv_pmos w=1u l=1u $ small, carries the sink current
xcopym push copy vdd vdd sg13_lv_pmos w=1u l=1u $ as xcopyd
xbpush push vbn push_stack1 vss sg13_lv_nmos w=2u l=2u $ three vbn references in series, 0.37 uA
xbpush2 push_stack1 vbn push_stack2 vss sg13_lv_nmos w=2u l=2u $ as xbpush
xbpush3 push_stack2 vbn push_foot vss sg13_lv_nmos w=2u l=2u $ as xbpush
xswp push_foot en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xpushd push push vdd vdd sg13_lv_pmos w=1u l=0.5u $ a twentieth of xop
xhop out_head enb vdd vdd sg13_lv_pmos w=2u l=0.13u $ 5 uA with little drop
xop vcmb push out_head vdd sg13_lv_pmos w=20u l=0.5u ng=5 $ 20x xpushd, sources over 4.5 uA

* PSEUDO-RESISTOR GATE
* A replica of 1000 pseudo-resistor stacks in parallel takes 1 nA with its source held at vcm
* by a small amplifier that drives every gate, so each stack in the channel passes about 1 pA
* in saturation. The 1 nA is folded down through PMOS mirrors, since a long NMOS at
* fast_1p32V_70C leaks about 1 nA a finger with its gate at its source. The replica's gates are
* the port vpr_replica, tied to vpr beside the channel's stacks, where the loops testbench can
* break the loop.
xprs pr_fold vbn pr_foot vss sg13_lv_nmos w=0.15u l=20u $ about 22 nA from the vbn reference
xprf pr_foot en vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xprd pr_fold pr_fold vdd vdd sg13_lv_pmos w=3.3u l=10u ng=22 $ 22 fingers of the source below
xprc pr_src pr_fold vdd vdd sg13_lv_pmos w=0.15u l=10u $ one finger, 1 nA
xpr1 pr_src vpr_replica pr_mid vdd sg13_lv_pmos w=150u l=1u ng=1000 $ 1000 fingers of the pseudo-resistor device
xpr2 pr_mid vpr_replica vss vdd sg13_lv_pmos w=150u l=1u ng=1000 $ as xpr1, drain on vss so the stack is saturated
* amplifier: pr_src on the inverting side, so a high source pulls every gate down
xpat pr_tail vbp vdd vdd sg13_lv_pmos w=0.4u l=2u $ about 0.1 uA
xpap pr_load vcmb pr_tail vdd sg13_lv_pmos w=4u l=4u $ weak inversion, long for gain
xpan vpr pr_src pr_tail vdd sg13_lv_pmos w=4u l=4u $ as xpap
xpld pr_load pr_load vss vss sg13_lv_nmos w=1u l=8u $ long, so the mirror holds at 0.17 to 0.65 V of output
xplm vpr pr_load vss vss sg13_lv_nmos w=1u l=8u $ as xpld
xpdpr vpr enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ gates low in power-down, so Cf is shorted

* POWER-DOWN PULLS
* minimum switches, they carry no DC current
xupbp vbp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xupcp vbcp en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xuppush push en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
xdnbn vbn enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdncn vbcn enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdncm vcm enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdncmb vcmb enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdnst stage1 enb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends bias

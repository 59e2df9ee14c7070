.subckt seqpower vdd vss enable chop bias_en rst ready vdd_seq seq_chop seq_enable
+ seq_bias_en seq_rst seq_ready

* ENABLE INVERTER
xenb_n enb enable vss vss sg13_lv_nmos w=0.3u l=0.13u $ off asleep, short NMOS leaks least
xenb_p enb enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ drives the awake gate

* SUPPLY DETECTOR
* supply_low stays high until vdd passes |Vtp| + Vtn of two long devices, about 0.6 to 0.9 V over
* the corners. Its loads are resistors, since a MOS load with its gate on vdd scales with the same
* exponential as the sensed device in weak inversion and leaves no supply threshold.
xsense supply_sense supply_sense vdd vdd sg13_lv_pmos w=0.3u l=10u $ long, |Vt| near 0.36 V
xrsense supply_sense sense_foot vss rhigh w=0.5u l=41.62u b=47 $ 6 MOhm, 0.1 uA at 1.2 V
xsense_sw sense_foot enable vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, no current asleep
xrlevel vdd supply_low vss rhigh w=0.5u l=41.62u b=47 $ 6 MOhm; more lags a 10 us ramp through its own capacitance
xcompare supply_low supply_sense compare_foot vss sg13_lv_nmos w=0.8u l=10u $ long, Vt near 0.2 V; wide enough to pull down the 6 MOhm
xcompare_sw compare_foot enable vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum, as xsense_sw
xhyst supply_sense supply_low vdd vdd sg13_lv_pmos w=0.15u l=10u $ weak positive feedback, for hysteresis
* Schmitt trigger, so that the header turns on in one sharp edge even on a slow supply ramp
xgood_p1 good_p supply_low vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ off asleep
xgood_p2 supply_good supply_low good_p vdd sg13_lv_pmos w=0.6u l=0.13u $ off asleep
xgood_n1 good_n supply_low vss vss sg13_lv_nmos w=0.3u l=0.13u $ on asleep
xgood_n2 supply_good supply_low good_n vss sg13_lv_nmos w=0.3u l=0.13u $ on asleep
xgood_fp good_p supply_good vss vdd sg13_lv_pmos w=0.3u l=0.13u $ feedback, sets the hysteresis
xgood_fn good_n supply_good vdd vss sg13_lv_nmos w=0.3u l=0.13u $ feedback, sets the hysteresis

* HEADER AND CLAMP
* The cut rail stays at vss until enable is high and the supply is up, so the flip-flops never
* leave reset on a low supply, whether enable rises before the supply or after it.
xcut_p1 cut enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on asleep
xcut_p2 cut supply_good vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on asleep
xcut_n1 cut enable cut_mid vss sg13_lv_nmos w=0.3u l=0.13u $ off asleep
xcut_n2 cut_mid supply_good vss vss sg13_lv_nmos w=0.3u l=0.13u $ off asleep
* L = 0.5u, since an off PMOS at L = 0.13u leaks 2.5 nA/um at fast_1p32V_70C against 0.14 nA/um
xheader vdd_seq cut vdd vdd sg13_lv_pmos w=4u l=0.5u $ 2.1 kOhm at slow_1p08V_0C, 0.6 nA off at fast_1p32V_70C
xclamp vdd_seq cut vss vss sg13_lv_nmos w=0.15u l=2u $ holds the cut rail at vss asleep; weak, so the rail falls over microseconds
* PMOS capacitors: a thin-oxide NMOS of the same area leaks nine times more through its gate
xdecap1 vdd_seq vss vdd_seq vdd_seq sg13_lv_pmos w=4u l=4u $ 0.25 pF each, carries a clock edge
xdecap2 vdd_seq vss vdd_seq vdd_seq sg13_lv_pmos w=4u l=4u $ as xdecap1
xdecap3 vdd_seq vss vdd_seq vdd_seq sg13_lv_pmos w=4u l=4u $ as xdecap1
xdecap4 vdd_seq vss vdd_seq vdd_seq sg13_lv_pmos w=4u l=4u $ as xdecap1
xdecap5 vdd_seq vss vdd_seq vdd_seq sg13_lv_pmos w=4u l=4u $ as xdecap1
xdecap6 vdd_seq vss vdd_seq vdd_seq sg13_lv_pmos w=4u l=4u $ as xdecap1
xdecap7 vdd_seq vss vdd_seq vdd_seq sg13_lv_pmos w=4u l=4u $ as xdecap1
xdecap8 vdd_seq vss vdd_seq vdd_seq sg13_lv_pmos w=4u l=4u $ as xdecap1

* RESET HOLD
* awake rises only once enable is high and the cut rail has passed the detector's threshold,
* so the flip-flops come out of reset on a settled supply
xdet_p rail_low vdd_seq vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ strong side sets a high threshold
xdet_n rail_low vdd_seq vss vss sg13_lv_nmos w=0.15u l=0.13u $ off asleep, minimum
xawake_p1 awake_mid enb vdd vdd sg13_lv_pmos w=1u l=0.13u $ stacked pair, off asleep
xawake_p2 awake rail_low awake_mid vdd sg13_lv_pmos w=1u l=0.13u $ as xawake_p1
xawake_n1 awake enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ on asleep
xawake_n2 awake rail_low vss vss sg13_lv_nmos w=0.3u l=0.13u $ on asleep
xawakeb_n awake_n awake vss vss sg13_lv_nmos w=0.3u l=0.13u $ off asleep, short NMOS
xawakeb_p awake_n awake vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on asleep
xreset_n seq_enable awake_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ on asleep
xreset_p seq_enable awake_n vdd vdd sg13_lv_pmos w=1u l=0.5u $ off asleep, long PMOS leaks less; drives eight RESET_B pins

* CHOP GATE
xchop_p1 chop_nand chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on asleep
xchop_p2 chop_nand enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on asleep
xchop_n1 chop_nand enable chop_mid vss sg13_lv_nmos w=0.6u l=0.13u $ off asleep
xchop_n2 chop_mid chop vss vss sg13_lv_nmos w=0.6u l=0.13u $ toggles with chop
xchopb_n chop_enabled chop_nand vss vss sg13_lv_nmos w=0.5u l=0.13u $ on asleep
xchopb_p chop_enabled chop_nand vdd vdd sg13_lv_pmos w=1u l=0.5u $ off asleep, long PMOS

* CLOCK GATE
* the clock stops after the edge that raises ready and runs again once reset clears ready
xstop_n seq_run seq_ready vss vss sg13_lv_nmos w=0.3u l=0.13u $ minimum
xstop_p seq_run seq_ready vdd_seq vdd sg13_lv_pmos w=0.6u l=0.13u $ minimum
xicg seq_chop chop_enabled seq_run vdd_seq vss sg13g2_lgcp_1

* OUTPUT HOLDS
* rst is high, bias_en and ready low, whenever awake is low
xrst_p1 rst_mid awake_n vdd vdd sg13_lv_pmos w=1u l=0.5u $ off asleep, long PMOS
xrst_p2 rst_nor seq_rst rst_mid vdd sg13_lv_pmos w=1u l=0.13u $ on asleep
xrst_n1 rst_nor awake_n vss vss sg13_lv_nmos w=0.3u l=0.13u $ on asleep
xrst_n2 rst_nor seq_rst vss vss sg13_lv_nmos w=0.3u l=0.13u $ off asleep
xrstb_n rst rst_nor vss vss sg13_lv_nmos w=0.5u l=0.13u $ off asleep, drives four reset gates
xrstb_p rst rst_nor vdd vdd sg13_lv_pmos w=1u l=0.13u $ on asleep

xbias_p1 bias_nand awake vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on asleep
xbias_p2 bias_nand seq_bias_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on asleep
xbias_n1 bias_nand awake bias_mid vss sg13_lv_nmos w=0.3u l=0.13u $ off asleep
xbias_n2 bias_mid seq_bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u $ off asleep
xbiasb_n bias_en bias_nand vss vss sg13_lv_nmos w=0.3u l=0.13u $ on asleep
xbiasb_p bias_en bias_nand vdd vdd sg13_lv_pmos w=1u l=0.5u $ off asleep, long PMOS

xready_p1 ready_nand awake vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on asleep
xready_p2 ready_nand seq_ready vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ on asleep
xready_n1 ready_nand awake ready_mid vss sg13_lv_nmos w=0.3u l=0.13u $ off asleep
xready_n2 ready_mid seq_ready vss vss sg13_lv_nmos w=0.3u l=0.13u $ off asleep
xreadyb_n ready ready_nand vss vss sg13_lv_nmos w=0.5u l=0.13u $ on asleep
xreadyb_p ready ready_nand vdd vdd sg13_lv_pmos w=2u l=0.5u $ off asleep, long PMOS; drives the pin
.ends seqpower

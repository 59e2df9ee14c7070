* Chopper clock generator: enable gate, non-overlapping input phases, delayed output phases
.subckt clkgen vdd vss chop bias_en en enb ci1 ci1b ci2 ci2b co1 co1b co2 co2b

* ENABLE BUFFERS
* always on; the PMOS that is off in power-down is long, since L = 0.13u PMOS leaks most
xenn_n en_n bias_en vss vss sg13_lv_nmos w=0.3u l=0.13u
xenn_p en_n bias_en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xen_n en en_n vss vss sg13_lv_nmos w=1u l=0.13u
xen_p en en_n vdd vdd sg13_lv_pmos w=2u l=0.5u
xenb_n enb en vss vss sg13_lv_nmos w=1u l=0.13u
xenb_p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u

* CLOCK GATE
* NAND of chop and en on the always-on rail; with en low its output sits high and nothing toggles
xgate_p1 chop_n chop vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgate_p2 chop_n en vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xgate_n1 chop_n en gate_mid vss sg13_lv_nmos w=0.6u l=0.13u
xgate_n2 gate_mid chop vss vss sg13_lv_nmos w=0.6u l=0.13u

* POWER-DOWN HEADER
* the clamp holds the cut rail at vss in power-down so that every node behind it is defined
xheader vddg enb vdd vdd sg13_lv_pmos w=1u l=0.13u
xclamp vddg enb vss vss sg13_lv_nmos w=0.3u l=0.13u
xdecap vss vddg vss vss sg13_lv_nmos w=2u l=2u

xchop_n chop_p chop_n vss vss sg13_lv_nmos w=0.3u l=0.13u
xchop_p chop_p chop_n vddg vdd sg13_lv_pmos w=0.6u l=0.13u

* INPUT PHASES
* cross-coupled NOR pair; each phase rises once the delayed copy of the other has fallen
xi1 vddg vss chop_n in2_late in1 clkgen_nor
xi2 vddg vss chop_p in1_late in2 clkgen_nor
xd1 vddg vss in1 in1_late clkgen_delay
xd2 vddg vss in2 in2_late clkgen_delay

* OUTPUT CHOP DELAY
* two delay lines, so the output phases follow the input phases by about twice the dead time
xdc1 vddg vss chop_p chop_mid clkgen_delay
xdc2 vddg vss chop_mid chop_late clkgen_delay
xcl_n chop_late_n chop_late vss vss sg13_lv_nmos w=0.3u l=0.13u
xcl_p chop_late_n chop_late vddg vdd sg13_lv_pmos w=0.6u l=0.13u

* OUTPUT PHASES
xo1 vddg vss chop_late_n out2_late out1 clkgen_nor
xo2 vddg vss chop_late out1_late out2 clkgen_nor
xd3 vddg vss out1 out1_late clkgen_delay
xd4 vddg vss out2 out2_late clkgen_delay

* LINE DRIVERS
* on the always-on rail: each complement line is a NAND of its phase and en, so it is held
* high in power-down, and each phase line is its inverse, held low
xci1 vdd vss in1 en ci1 ci1b clkgen_driver
xci2 vdd vss in2 en ci2 ci2b clkgen_driver
xco1 vdd vss out1 en co1 co1b clkgen_driver
xco2 vdd vss out2 en co2 co2b clkgen_driver
.ends clkgen

.subckt clkgen_nor vdd vss a b y
xp1 mid a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xp2 y b mid vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u
xn2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends clkgen_nor

.subckt clkgen_delay vdd vss a y
* four starved inverters of L = 4u, each loaded by a MOS capacitor, about 20 ns each at typical
xp1 n1 a vdd vdd sg13_lv_pmos w=0.3u l=4u
xn1 n1 a vss vss sg13_lv_nmos w=0.15u l=4u
xc1 vss n1 vss vss sg13_lv_nmos w=2u l=2u
xp2 n2 n1 vdd vdd sg13_lv_pmos w=0.3u l=4u
xn2 n2 n1 vss vss sg13_lv_nmos w=0.15u l=4u
xc2 vss n2 vss vss sg13_lv_nmos w=2u l=2u
xp3 n3 n2 vdd vdd sg13_lv_pmos w=0.3u l=4u
xn3 n3 n2 vss vss sg13_lv_nmos w=0.15u l=4u
xc3 vss n3 vss vss sg13_lv_nmos w=2u l=2u
xp4 y n3 vdd vdd sg13_lv_pmos w=0.3u l=4u
xn4 y n3 vss vss sg13_lv_nmos w=0.15u l=4u
.ends clkgen_delay

.subckt clkgen_driver vdd vss phase en line lineb
* lines drive about 25 fF of switch gates each
xp1 lineb phase vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xp2 lineb en vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn1 lineb phase mid vss sg13_lv_nmos w=0.8u l=0.13u
xn2 mid en vss vss sg13_lv_nmos w=0.8u l=0.13u
* the inverter PMOS is off in power-down, so it is longer
xn3 line lineb vss vss sg13_lv_nmos w=0.5u l=0.13u
xp3 line lineb vdd vdd sg13_lv_pmos w=1.5u l=0.25u
.ends clkgen_driver

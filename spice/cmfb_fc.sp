* Common-mode feedback of the folded-cascode stage, differential-difference pairs
.subckt cmfb_fc vdd vss en enb fop fon vref vbp vcmfc

* POWER-DOWN SWITCHES
xfoot vssi en vss vss sg13_lv_nmos w=2u l=0.13u
* gate line of the folded-cascode sinks held low in power-down
xoff vcmfc enb vss vss sg13_lv_nmos w=0.5u l=0.13u

* TAILS
* 1 uA each at the bias density
xta ta vbp vdd vdd sg13_lv_pmos w=4u l=2u
xtb tb vbp vdd vdd sg13_lv_pmos w=4u l=2u

* PAIRS
* PMOS inputs for the low common mode of the stage (about 0.3 to 0.45 V)
xa1 dump fop ta vdd sg13_lv_pmos w=4u l=1u
xa2 vcmfc vref ta vdd sg13_lv_pmos w=4u l=1u
xb1 dump fon tb vdd sg13_lv_pmos w=4u l=1u
xb2 vcmfc vref tb vdd sg13_lv_pmos w=4u l=1u

* LOADS
* vcmfc diode carries 1 uA at balance and is mirrored 4.25 times into each sink
xdc vcmfc vcmfc vssi vss sg13_lv_nmos w=4u l=4u ng=2
xdd dump dump vssi vss sg13_lv_nmos w=4u l=4u ng=2
.ends cmfb_fc

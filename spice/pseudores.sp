* Pseudo-resistor: two back-to-back pairs of diode-connected PMOS, n-wells on vdd
.subckt pseudores vdd a b

* W at minimum and L = 1u give about 130 GOhm at fast_1p32V_70C, where R is lowest
* (10 Hz with Cf = 200 fF needs 80 GOhm); wells on vdd keep their capacitance off Cf
xp1 a a m1 vdd sg13_lv_pmos w=0.3u l=1u
xp2 m2 m2 m1 vdd sg13_lv_pmos w=0.3u l=1u
xp3 m2 m2 m3 vdd sg13_lv_pmos w=0.3u l=1u
xp4 b b m3 vdd sg13_lv_pmos w=0.3u l=1u
.ends pseudores

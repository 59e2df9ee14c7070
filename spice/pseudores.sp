* Pseudo-resistor: two PMOS in series, gates on the replica bias, n-wells on vdd
.subckt pseudores vdd a b vg

* minimum width and L = 1u keep the gate area small, so vg settles within the reset time;
* the replica in the bias block holds about 1 pA through the stack with its source at vcm
xp1 a vg mid vdd sg13_lv_pmos w=0.15u l=1u
xp2 mid vg b vdd sg13_lv_pmos w=0.15u l=1u
.ends pseudores

.SUBCKT sg13g2_dfrbpq_1 Q CLK D RESET_B VDD VSS
.ENDS
.SUBCKT sg13g2_inv_1 Y A VDD VSS
.ENDS
.SUBCKT sg13g2_xor2_1 X A B VDD VSS
.ENDS

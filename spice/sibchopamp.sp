* Macro top: recording channel, its sequencer and the sequencer's power domain
.subckt sibchopamp vdd vss inp inn outp outn chop enable ready
xpower vdd vss enable chop bias_en rst ready vdd_seq seq_chop seq_enable seq_bias_en seq_rst
+ seq_ready seqpower
xseq vdd_seq vss seq_chop seq_enable seq_bias_en seq_rst seq_ready sequencer
xch vdd vss inp inn outp outn chop bias_en rst channel
.ends sibchopamp

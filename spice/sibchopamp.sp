* Macro top: recording channel and its sequencer
.subckt sibchopamp vdd vss inp inn outp outn chop enable ready
xseq vdd vss chop enable bias_en rst ready sequencer
xch vdd vss inp inn outp outn chop bias_en rst channel
.ends sibchopamp

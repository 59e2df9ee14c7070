set cells $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
set out $::env(OUT)

read_lef $cells/lef/sg13g2_tech.lef
read_lef $cells/lef/sg13g2_stdcell.lef
read_liberty $cells/lib/sg13g2_stdcell_typ_1p20V_25C.lib
read_verilog $out/sequencer.v
link_design sequencer

# SUPPLIES
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

write_cdl -masters $cells/cdl/sg13g2_stdcell.cdl $out/sequencer.cdl

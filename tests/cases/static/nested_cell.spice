* Bit cell whose latch sits in a subcircuit, for the static bench tests
.subckt latch_core Q QB VDD VSS qs qbs
X0 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X11 VSS QB Q VSS sg13_lv_nmos w=0.5u l=0.13u
X6 VDD QB qs VDD sg13_lv_pmos w=0.3u l=0.13u
X7 qbs Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
.ends latch_core
.subckt puf_bitcell Q QB R WL BL BLB VDD VSS
XC Q QB VDD VSS q_stack qb_stack latch_core
X1 Q WL BL VSS sg13_lv_nmos w=0.3u l=0.13u
X2 BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u
X3 QB R qb_stack VDD sg13_lv_pmos w=0.3u l=0.13u
X5 QB R VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X8 q_stack R Q VDD sg13_lv_pmos w=0.3u l=0.13u
X9 VSS R Q VSS sg13_lv_nmos w=0.3u l=0.13u
.ends puf_bitcell

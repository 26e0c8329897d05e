* Flat NOR-latch bit cell for the static bench tests, written for the tests
.subckt puf_bitcell Q QB R WL BL BLB VDD VSS
X0 QB Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 Q WL BL VSS sg13_lv_nmos w=0.3u l=0.13u
X2 BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u
X3 QB R qb_stack VDD sg13_lv_pmos w=0.3u l=0.13u
X4 Q VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X5 QB R VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X6 VDD QB q_stack VDD sg13_lv_pmos w=0.3u l=0.13u
X7 qb_stack Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X8 q_stack R Q VDD sg13_lv_pmos w=0.3u l=0.13u
X9 VSS R Q VSS sg13_lv_nmos w=0.3u l=0.13u
X10 VSS VSS QB VSS sg13_lv_nmos w=0.5u l=0.13u
X11 VSS QB Q VSS sg13_lv_nmos w=0.5u l=0.13u
C0 Q QB 0.27f
.ends puf_bitcell

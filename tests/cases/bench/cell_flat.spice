* puf_bitcell drawn flat, pull-downs in two fingers each
.subckt puf_bitcell Q QB R WL BL BLB VDD VSS
X0 QB Q VSS VSS sg13_lv_nmos ad=48f pd=0.44u as=48f ps=0.44u w=0.25u l=0.13u pre_layout=0
X1 VSS Q QB VSS sg13_lv_nmos w=0.25u l=0.13u
X2 Q QB VSS VSS sg13_lv_nmos w=0.25u l=0.13u
X3 VSS QB Q VSS sg13_lv_nmos w=0.25u l=0.13u
X4 Q WL BL VSS sg13_lv_nmos w=0.3u l=0.13u
X5 BLB WL QB VSS sg13_lv_nmos w=0.3u l=0.13u
X6 Q VSS VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X7 VSS VSS QB VSS sg13_lv_nmos w=0.5u l=0.13u
X8 VSS R Q VSS sg13_lv_nmos w=0.3u l=0.13u
X9 QB R VSS VSS sg13_lv_nmos w=0.3u l=0.13u
X10 VDD QB q_stack VDD sg13_lv_pmos w=0.3u l=0.13u
X11 q_stack R Q VDD sg13_lv_pmos w=0.3u l=0.13u
X12 qb_stack Q VDD VDD sg13_lv_pmos w=0.3u l=0.13u
X13 QB R qb_stack VDD sg13_lv_pmos w=0.3u l=0.13u
Cw0 Q QB 0.25f
Cw1 Q VSS 0.44f
.ends puf_bitcell

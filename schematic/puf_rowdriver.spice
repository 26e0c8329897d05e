* puf_rowdriver wordline driver

.subckt puf_rowdriver SEL WL VDD VSS
* input inverter
XNI sel_n SEL VSS VSS sg13_lv_nmos w=0.65u l=0.13u ng=1 m=1
XPI sel_n SEL VDD VDD sg13_lv_pmos w=0.65u l=0.13u ng=1 m=1
* wordline inverter
XNO WL sel_n VSS VSS sg13_lv_nmos w=1.3u l=0.13u ng=2 m=1
XPO WL sel_n VDD VDD sg13_lv_pmos w=3.32u l=0.13u ng=2 m=1
.ends puf_rowdriver

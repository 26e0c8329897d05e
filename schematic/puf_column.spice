* puf_column bitline precharge, write driver and reset buffer

.subckt puf_column BL BLB R PRE_N WE D RST VDD VSS
* precharge and equaliser
XPBL BL PRE_N VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
XPEQ BL PRE_N BLB VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
XPBLB BLB PRE_N VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
* write stacks, data device next to the bitline
* The bitline that is not written floats and the cell discharges it, so WE
* must lead WL by about 0.2 ns at ss_cold for the write to land.
XWBL BL d_bar bl_stack VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XWEBL bl_stack WE VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XWEBLB blb_stack WE VSS VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
XWBLB BLB D blb_stack VSS sg13_lv_nmos w=0.58u l=0.13u ng=1 m=1
* data inverter
XDN d_bar D VSS VSS sg13_lv_nmos w=0.41u l=0.13u ng=1 m=1
XDP d_bar D VDD VDD sg13_lv_pmos w=0.41u l=0.13u ng=1 m=1
* reset buffer input stage
XRN rst_bar RST VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XRP rst_bar RST VDD VDD sg13_lv_pmos w=1.66u l=0.13u ng=1 m=1
* reset buffer output stage, one finger in the row and two below the VSS rail
XON1 R rst_bar VSS VSS sg13_lv_nmos w=0.76u l=0.13u ng=1 m=1
XON2 R rst_bar VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1 m=1
XON3 R rst_bar VSS VSS sg13_lv_nmos w=0.88u l=0.13u ng=1 m=1
XOP R rst_bar VDD VDD sg13_lv_pmos w=1.1u l=0.13u ng=1 m=1
.ends puf_column

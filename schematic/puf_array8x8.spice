* puf_array8x8 written by layout/tiler.tcl from its plan, do not edit

.subckt puf_array8x8 RST SEL[0] SEL[1] SEL[2] SEL[3] SEL[4] SEL[5] SEL[6] SEL[7] PRE_N WE D[0] D[1] D[2] D[3] D[4] D[5] D[6] D[7] BL[0] BL[1] BL[2] BL[3] BL[4] BL[5] BL[6] BL[7] BLB[0] BLB[1] BLB[2] BLB[3] BLB[4] BLB[5] BLB[6] BLB[7] VDD VSS
* row drivers
xdriver_0 SEL[0] wl_0 VDD VSS puf_rowdriver
xdriver_1 SEL[1] wl_1 VDD VSS puf_rowdriver
xdriver_2 SEL[2] wl_2 VDD VSS puf_rowdriver
xdriver_3 SEL[3] wl_3 VDD VSS puf_rowdriver
xdriver_4 SEL[4] wl_4 VDD VSS puf_rowdriver
xdriver_5 SEL[5] wl_5 VDD VSS puf_rowdriver
xdriver_6 SEL[6] wl_6 VDD VSS puf_rowdriver
xdriver_7 SEL[7] wl_7 VDD VSS puf_rowdriver
* column cells
xcolumn_0 BL[0] BLB[0] r_0 PRE_N WE D[0] RST VDD VSS puf_column
xcolumn_1 BL[1] BLB[1] r_1 PRE_N WE D[1] RST VDD VSS puf_column
xcolumn_2 BL[2] BLB[2] r_2 PRE_N WE D[2] RST VDD VSS puf_column
xcolumn_3 BL[3] BLB[3] r_3 PRE_N WE D[3] RST VDD VSS puf_column
xcolumn_4 BL[4] BLB[4] r_4 PRE_N WE D[4] RST VDD VSS puf_column
xcolumn_5 BL[5] BLB[5] r_5 PRE_N WE D[5] RST VDD VSS puf_column
xcolumn_6 BL[6] BLB[6] r_6 PRE_N WE D[6] RST VDD VSS puf_column
xcolumn_7 BL[7] BLB[7] r_7 PRE_N WE D[7] RST VDD VSS puf_column
* bit cells
xbit_0_0 q_0_0 qb_0_0 r_0 wl_0 BL[0] BLB[0] VDD VSS puf_bitcell
xbit_0_1 q_0_1 qb_0_1 r_1 wl_0 BL[1] BLB[1] VDD VSS puf_bitcell
xbit_0_2 q_0_2 qb_0_2 r_2 wl_0 BL[2] BLB[2] VDD VSS puf_bitcell
xbit_0_3 q_0_3 qb_0_3 r_3 wl_0 BL[3] BLB[3] VDD VSS puf_bitcell
xbit_0_4 q_0_4 qb_0_4 r_4 wl_0 BL[4] BLB[4] VDD VSS puf_bitcell
xbit_0_5 q_0_5 qb_0_5 r_5 wl_0 BL[5] BLB[5] VDD VSS puf_bitcell
xbit_0_6 q_0_6 qb_0_6 r_6 wl_0 BL[6] BLB[6] VDD VSS puf_bitcell
xbit_0_7 q_0_7 qb_0_7 r_7 wl_0 BL[7] BLB[7] VDD VSS puf_bitcell
xbit_1_0 q_1_0 qb_1_0 r_0 wl_1 BL[0] BLB[0] VDD VSS puf_bitcell
xbit_1_1 q_1_1 qb_1_1 r_1 wl_1 BL[1] BLB[1] VDD VSS puf_bitcell
xbit_1_2 q_1_2 qb_1_2 r_2 wl_1 BL[2] BLB[2] VDD VSS puf_bitcell
xbit_1_3 q_1_3 qb_1_3 r_3 wl_1 BL[3] BLB[3] VDD VSS puf_bitcell
xbit_1_4 q_1_4 qb_1_4 r_4 wl_1 BL[4] BLB[4] VDD VSS puf_bitcell
xbit_1_5 q_1_5 qb_1_5 r_5 wl_1 BL[5] BLB[5] VDD VSS puf_bitcell
xbit_1_6 q_1_6 qb_1_6 r_6 wl_1 BL[6] BLB[6] VDD VSS puf_bitcell
xbit_1_7 q_1_7 qb_1_7 r_7 wl_1 BL[7] BLB[7] VDD VSS puf_bitcell
xbit_2_0 q_2_0 qb_2_0 r_0 wl_2 BL[0] BLB[0] VDD VSS puf_bitcell
xbit_2_1 q_2_1 qb_2_1 r_1 wl_2 BL[1] BLB[1] VDD VSS puf_bitcell
xbit_2_2 q_2_2 qb_2_2 r_2 wl_2 BL[2] BLB[2] VDD VSS puf_bitcell
xbit_2_3 q_2_3 qb_2_3 r_3 wl_2 BL[3] BLB[3] VDD VSS puf_bitcell
xbit_2_4 q_2_4 qb_2_4 r_4 wl_2 BL[4] BLB[4] VDD VSS puf_bitcell
xbit_2_5 q_2_5 qb_2_5 r_5 wl_2 BL[5] BLB[5] VDD VSS puf_bitcell
xbit_2_6 q_2_6 qb_2_6 r_6 wl_2 BL[6] BLB[6] VDD VSS puf_bitcell
xbit_2_7 q_2_7 qb_2_7 r_7 wl_2 BL[7] BLB[7] VDD VSS puf_bitcell
xbit_3_0 q_3_0 qb_3_0 r_0 wl_3 BL[0] BLB[0] VDD VSS puf_bitcell
xbit_3_1 q_3_1 qb_3_1 r_1 wl_3 BL[1] BLB[1] VDD VSS puf_bitcell
xbit_3_2 q_3_2 qb_3_2 r_2 wl_3 BL[2] BLB[2] VDD VSS puf_bitcell
xbit_3_3 q_3_3 qb_3_3 r_3 wl_3 BL[3] BLB[3] VDD VSS puf_bitcell
xbit_3_4 q_3_4 qb_3_4 r_4 wl_3 BL[4] BLB[4] VDD VSS puf_bitcell
xbit_3_5 q_3_5 qb_3_5 r_5 wl_3 BL[5] BLB[5] VDD VSS puf_bitcell
xbit_3_6 q_3_6 qb_3_6 r_6 wl_3 BL[6] BLB[6] VDD VSS puf_bitcell
xbit_3_7 q_3_7 qb_3_7 r_7 wl_3 BL[7] BLB[7] VDD VSS puf_bitcell
xbit_4_0 q_4_0 qb_4_0 r_0 wl_4 BL[0] BLB[0] VDD VSS puf_bitcell
xbit_4_1 q_4_1 qb_4_1 r_1 wl_4 BL[1] BLB[1] VDD VSS puf_bitcell
xbit_4_2 q_4_2 qb_4_2 r_2 wl_4 BL[2] BLB[2] VDD VSS puf_bitcell
xbit_4_3 q_4_3 qb_4_3 r_3 wl_4 BL[3] BLB[3] VDD VSS puf_bitcell
xbit_4_4 q_4_4 qb_4_4 r_4 wl_4 BL[4] BLB[4] VDD VSS puf_bitcell
xbit_4_5 q_4_5 qb_4_5 r_5 wl_4 BL[5] BLB[5] VDD VSS puf_bitcell
xbit_4_6 q_4_6 qb_4_6 r_6 wl_4 BL[6] BLB[6] VDD VSS puf_bitcell
xbit_4_7 q_4_7 qb_4_7 r_7 wl_4 BL[7] BLB[7] VDD VSS puf_bitcell
xbit_5_0 q_5_0 qb_5_0 r_0 wl_5 BL[0] BLB[0] VDD VSS puf_bitcell
xbit_5_1 q_5_1 qb_5_1 r_1 wl_5 BL[1] BLB[1] VDD VSS puf_bitcell
xbit_5_2 q_5_2 qb_5_2 r_2 wl_5 BL[2] BLB[2] VDD VSS puf_bitcell
xbit_5_3 q_5_3 qb_5_3 r_3 wl_5 BL[3] BLB[3] VDD VSS puf_bitcell
xbit_5_4 q_5_4 qb_5_4 r_4 wl_5 BL[4] BLB[4] VDD VSS puf_bitcell
xbit_5_5 q_5_5 qb_5_5 r_5 wl_5 BL[5] BLB[5] VDD VSS puf_bitcell
xbit_5_6 q_5_6 qb_5_6 r_6 wl_5 BL[6] BLB[6] VDD VSS puf_bitcell
xbit_5_7 q_5_7 qb_5_7 r_7 wl_5 BL[7] BLB[7] VDD VSS puf_bitcell
xbit_6_0 q_6_0 qb_6_0 r_0 wl_6 BL[0] BLB[0] VDD VSS puf_bitcell
xbit_6_1 q_6_1 qb_6_1 r_1 wl_6 BL[1] BLB[1] VDD VSS puf_bitcell
xbit_6_2 q_6_2 qb_6_2 r_2 wl_6 BL[2] BLB[2] VDD VSS puf_bitcell
xbit_6_3 q_6_3 qb_6_3 r_3 wl_6 BL[3] BLB[3] VDD VSS puf_bitcell
xbit_6_4 q_6_4 qb_6_4 r_4 wl_6 BL[4] BLB[4] VDD VSS puf_bitcell
xbit_6_5 q_6_5 qb_6_5 r_5 wl_6 BL[5] BLB[5] VDD VSS puf_bitcell
xbit_6_6 q_6_6 qb_6_6 r_6 wl_6 BL[6] BLB[6] VDD VSS puf_bitcell
xbit_6_7 q_6_7 qb_6_7 r_7 wl_6 BL[7] BLB[7] VDD VSS puf_bitcell
xbit_7_0 q_7_0 qb_7_0 r_0 wl_7 BL[0] BLB[0] VDD VSS puf_bitcell
xbit_7_1 q_7_1 qb_7_1 r_1 wl_7 BL[1] BLB[1] VDD VSS puf_bitcell
xbit_7_2 q_7_2 qb_7_2 r_2 wl_7 BL[2] BLB[2] VDD VSS puf_bitcell
xbit_7_3 q_7_3 qb_7_3 r_3 wl_7 BL[3] BLB[3] VDD VSS puf_bitcell
xbit_7_4 q_7_4 qb_7_4 r_4 wl_7 BL[4] BLB[4] VDD VSS puf_bitcell
xbit_7_5 q_7_5 qb_7_5 r_5 wl_7 BL[5] BLB[5] VDD VSS puf_bitcell
xbit_7_6 q_7_6 qb_7_6 r_6 wl_7 BL[6] BLB[6] VDD VSS puf_bitcell
xbit_7_7 q_7_7 qb_7_7 r_7 wl_7 BL[7] BLB[7] VDD VSS puf_bitcell
.ends puf_array8x8

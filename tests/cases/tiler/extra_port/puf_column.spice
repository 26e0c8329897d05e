* puf_column with a port the tiler does not connect

.subckt puf_column BL BLB R PRE_N WE D RST TRIM VDD VSS
.ends puf_column

* puf_bitcell ports only

.subckt puf_bitcell Q QB R WL BL BLB VDD VSS
.ends puf_bitcell

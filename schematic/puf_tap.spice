* puf_tap well and substrate tap

.subckt puf_tap VDD VSS
.ends puf_tap

* puf_rowdriver ports only

.subckt puf_rowdriver SEL WL VDD VSS
.ends puf_rowdriver

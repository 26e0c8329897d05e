* puf_guard substrate guard ring

.subckt puf_guard VSS
.ends puf_guard

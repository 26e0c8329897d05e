* no QB wiring
.subckt cell Q QB VSS
Cw0 Q VSS 1e-15
.ends

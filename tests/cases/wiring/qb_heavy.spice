* two storage nodes, QB heavier by 30 aF
.subckt cell Q QB VSS
Cw0 Q VSS 0.97e-15
Cw1 QB VSS 1.0e-15
Cw2 Q QB 0.2e-15
.ends cell

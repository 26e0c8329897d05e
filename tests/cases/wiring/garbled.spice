* garbled value
.subckt cell Q QB
Cw0 Q QB 2fF
.ends

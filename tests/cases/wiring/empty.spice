* no capacitor
.subckt cell Q QB
.ends

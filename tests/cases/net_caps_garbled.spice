* Garbled capacitor value
.subckt garbled vss refline
Cw0 refline vss 1e-14x
.ends

* Off-core coil, Q = 10 at 2.45 GHz

.subckt coil a b l=8n
L1 a loss {l}
R1 loss b {6.2832*2.45g*l/10}
.ends coil

* a capacitor with a negative value
.subckt pair VDD VSS I IB
C0 I VSS -1.5e-15
.ends pair

* a capacitor card with a missing value
.subckt pair VDD VSS I IB
C0 I VSS 1.5e-15
C1 IB VSS
.ends pair

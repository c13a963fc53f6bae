* a capacitor value that is not a number
.subckt pair VDD VSS I IB
C0 I VSS 1.5e-15
C1 IB VSS 1.5e-1x5
.ends pair

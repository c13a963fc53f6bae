* known answer for net_capacitance
.subckt pair VDD VSS I IB clock
X1 I clock VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=2 ad=1.74 as=1.74 pd=13.16 ps=13.16
C0 I VSS 1.5e-15
C1 I IB 2.5e-16
c2 ib vss 1.75f
C3 clock I
+ 0.5f
C4 IB ib 9e-15
C5 VDD VSS 3p
.ends pair

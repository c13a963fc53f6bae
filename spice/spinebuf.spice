* ------------------------------------------------------------------------------
* spinebuf.spice    tapered inverter pair driving one clock spine
* ------------------------------------------------------------------------------
.subckt spinebuf VDD VSS IN OUT

* first inverter
* fan-out of two into the driver; wide so that its offset moves the edge little
XMN_PRE MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=4.8 l=0.15 nf=2 ad=0.7 as=1.39 pd=5.38 ps=10.76
* ratio 2.8 centres the far-end duty cycle between ss and ff
XMP_PRE MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=13.6 l=0.15 nf=4 ad=1.97 as=2.96 pd=14.76 ps=22.14

* driver
* 200 fF at the far end with 20-80 % edges of 65 ps at tt
XMN_DRV OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.16 ps=16.74
* ratio 2.8, equal rise and fall at ss
XMP_DRV OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.08 pd=30.32 ps=37.9

.ends spinebuf

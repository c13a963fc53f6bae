* ------------------------------------------------------------------------------
* spinebuf.spice    tapered inverter pair driving one clock spine
* ------------------------------------------------------------------------------
.subckt spinebuf VDD VSS IN OUT

* first inverter
* fan-out of four into the driver
XMN_PRE MID IN VSS VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
* ratio 2.8 centres the far-end duty cycle between ss and ff
XMP_PRE MID IN VDD VDD sky130_fd_pr__pfet_01v8 w=6.8 l=0.15 nf=2 ad=0.99 as=1.97 pd=7.38 ps=14.76

* driver
* 200 fF at the far end with 20-80 % edges of 65 ps at tt
XMN_DRV OUT MID VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=4 ad=1.45 as=2.18 pd=11.16 ps=16.74
* ratio 2.8, equal rise and fall at ss
XMP_DRV OUT MID VDD VDD sky130_fd_pr__pfet_01v8 w=28 l=0.15 nf=8 ad=4.06 as=5.08 pd=30.32 ps=37.9

.ends spinebuf

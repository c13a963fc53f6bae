* ------------------------------------------------------------------------------
* cml2cmos.spice    CML to rail-to-rail CMOS converter, non-inverting
* ------------------------------------------------------------------------------
.subckt cml2cmos VDD VSS INP INN OUT

* ==============================================================================
* Input coupling and self-bias
* ==============================================================================
* The inputs are AC coupled, so the divider's common mode never reaches the
* converter. A feedback resistor holds each first inverter at its own trip
* point, which centres the sine on the threshold at every corner.
* 53 fF against about 10 fF of gate, 0.84 of the swing reaches the gate
XC_INP INP GATE_P sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC_INN INN GATE_N sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* About 24 kohm. The divider's outputs swing nearly rail to rail, so the first
* stage switches hard and its self-bias settles with the plain R*C of 1.5 ns
* rather than a Miller-reduced one.
XR_FB_P GATE_P AMP_P VSS sky130_fd_pr__res_high_po w=0.35 l=25
XR_FB_N GATE_N AMP_N VSS sky130_fd_pr__res_high_po w=0.35 l=25

* ==============================================================================
* First stage
* ==============================================================================
* 72 uA at the trip point, twice the width for the spine's quadrature matching
XMN_AMP_P AMP_P GATE_P VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* ratio 2.4 puts the trip point near 0.88 V
XMP_AMP_P AMP_P GATE_P VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches the true path
XMN_AMP_N AMP_N GATE_N VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* matches the true path
XMP_AMP_N AMP_N GATE_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* ==============================================================================
* Second stage and cross-coupled pair
* ==============================================================================
* Keep the ratio of the first stage, so this threshold sits at the first
* stage's bias. The cross-coupled pair forces the two paths to switch
* together at the differential crossing.
* same size as the first stage, flips the pair down to 0.1 V of input at ss
XMN_MID_P MID_P AMP_P VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* ratio 2.4
XMP_MID_P MID_P AMP_P VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* matches the true path
XMN_MID_N MID_N AMP_N VSS VSS sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.73 as=0.73 pd=5.62 ps=5.62
* matches the true path
XMP_MID_N MID_N AMP_N VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
* a third of the second stage, little hysteresis
XMN_CROSS_P MID_P MID_N VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* ratio 2.4
XMP_CROSS_P MID_P MID_N VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matches the other half
XMN_CROSS_N MID_N MID_P VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* matches the other half
XMP_CROSS_N MID_N MID_P VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Output stage
* ==============================================================================
* fan-out of about three into the spine buffer
XMN_OUT OUT MID_N VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ratio 2.3 centres the far-end spine duty cycle at tt
XMP_OUT OUT MID_N VDD VDD sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78
* dummy keeps the two paths equally loaded
XMN_DUMMY DUMMY MID_P VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* dummy, as the output stage
XMP_DUMMY DUMMY MID_P VDD VDD sky130_fd_pr__pfet_01v8 w=4.6 l=0.15 ad=1.33 as=1.33 pd=9.78 ps=9.78

.ends cml2cmos

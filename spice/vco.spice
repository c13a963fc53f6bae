* ------------------------------------------------------------------------------
* vco.spice    NMOS cross-coupled LC oscillator, 4 GHz
* ------------------------------------------------------------------------------

.subckt vco VDD VSS CT OUTP OUTN VCTL BAND3 BAND2 BAND1 BAND0 IB

* ==============================================================================
* Centre-tap current source
* ==============================================================================
* 62 uA input diode and 1:1 copy, long channel for matching
XNin    IB      IB      VSS     VSS     sky130_fd_pr__nfet_01v8     w=5   l=1    nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
XNcopy  pgate   IB      VSS     VSS     sky130_fd_pr__nfet_01v8     w=5   l=1    nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58

* unit finger of the 50:1 mirror
XPdiode pgate   pgate   VDD     VDD     sky130_fd_pr__pfet_01v8     w=5   l=0.5  nf=1  ad=1.45 as=1.45 pd=10.58 ps=10.58
* 3.1 mA into the centre tap at tt, 2.4 mA at the coldest crossings
XPtail  CT      pgate   VDD     VDD     sky130_fd_pr__pfet_01v8     w=250 l=0.5  nf=50 ad=36.25 as=37.7 pd=264.5 ps=275.1

* 1 pF gate filter, corner near 20 MHz with the diode
XCgate  VDD     pgate   sky130_fd_pr__cap_mim_m3_1  w=20 l=25

* ==============================================================================
* Cross-coupled pair
* ==============================================================================
* wide for a low V_GS, start-up margin about four at the DC bias
XM1     OUTP    OUTN    VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=96  l=0.15 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9
XM2     OUTN    OUTP    VSS     VSS     sky130_fd_pr__nfet_01v8_lvt w=96  l=0.15 nf=32 ad=13.92 as=14.79 pd=105.3 ps=111.9

* ==============================================================================
* Varactors
* ==============================================================================
* Three sections a side, each gate coupled to the tank by a MIM capacitor and
* biased through res_high_po. The gate biases are staggered so that the three
* C-V steps fall at about 0.58, 0.83 and 1.28 V of VCTL, which keeps the
* tuning slope within a few percent over the control window. The n-well of
* each varactor is tied to VCTL: at VDD its body effect pushed the low step
* above the window, where no positive gate bias could bring it back.

* n-well to substrate under all six varactors, one well of about 16 by 12 um
* with its tap: 192 um2 and 56 um of edge, 37 fF at 0.9 V (tt), on VCTL with
* the wells. The combined models that the decks load carry the kit's ps2nw
* junction (same cj, cjsw and grading, and its corner) under the name
* diode_pd2nw.
XDwell  VSS     VCTL    sky130_fd_pr__model__parasitic__diode_pd2nw area=192 perim=56

* gate bias divider, 7:3:2, 10 uA
XRdiv2  VDD     bias_high VSS   sky130_fd_pr__res_high_po   w=0.35 l=112
XRdiv1  bias_high bias_mid VSS  sky130_fd_pr__res_high_po   w=0.35 l=48
XRdiv0  bias_mid VSS    VSS     sky130_fd_pr__res_high_po   w=0.35 l=32
* 450 fF on each tap against supply and substrate noise
XCbh    bias_high VSS   sky130_fd_pr__cap_mim_m3_1  w=15 l=15
XCbm    bias_mid VSS    sky130_fd_pr__cap_mim_m3_1  w=15 l=15

* low section, gates at VSS
* coupling capacitor five times the varactor's maximum, 400 fF
XCclp   OUTP    var_lowp sky130_fd_pr__cap_mim_m3_1 w=14.17 l=14.17
XCcln   OUTN    var_lown sky130_fd_pr__cap_mim_m3_1 w=14.17 l=14.17
* 28 um sets the weight of the bottom of the curve
XVlowp  VCTL    var_lowp VCTL   VCTL    sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
XVlown  VCTL    var_lown VCTL   VCTL    sky130_fd_pr__pfet_01v8_lvt w=28 l=0.35 nf=8 ad=4.06 as=5.075 pd=30.32 ps=37.9
* 14 kOhm, tank Q loss about 2 %, gate time constant 6 ns
XRblp   var_lowp VSS    VSS     sky130_fd_pr__res_high_po   w=0.35 l=15
XRbln   var_lown VSS    VSS     sky130_fd_pr__res_high_po   w=0.35 l=15

* middle section, gates at VDD/6
* coupling capacitor five times the varactor's maximum, 225 fF
XCcmp   OUTP    var_midp sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
XCcmn   OUTN    var_midn sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6
* 15.7 um fills the dip between the outer sections
XVmidp  VCTL    var_midp VCTL   VCTL    sky130_fd_pr__pfet_01v8_lvt w=15.68 l=0.35 nf=4 ad=2.274 as=3.41 pd=16.84 ps=25.26
XVmidn  VCTL    var_midn VCTL   VCTL    sky130_fd_pr__pfet_01v8_lvt w=15.68 l=0.35 nf=4 ad=2.274 as=3.41 pd=16.84 ps=25.26
* 14 kOhm, tank Q loss about 1 %
XRbmp   var_midp bias_mid VSS   sky130_fd_pr__res_high_po   w=0.35 l=15
XRbmn   var_midn bias_mid VSS   sky130_fd_pr__res_high_po   w=0.35 l=15

* high section, gates at 5/12 VDD
* coupling capacitor five times the varactor's maximum, 500 fF
XCchp   OUTP    var_highp sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78
XCchn   OUTN    var_highn sky130_fd_pr__cap_mim_m3_1 w=15.78 l=15.78
* 34.7 um, its step near 1.28 V holds the slope over the top of the window
XVhighp VCTL    var_highp VCTL  VCTL    sky130_fd_pr__pfet_01v8_lvt w=34.72 l=0.35 nf=9 ad=5.594 as=5.594 pd=41.48 ps=41.48
XVhighn VCTL    var_highn VCTL  VCTL    sky130_fd_pr__pfet_01v8_lvt w=34.72 l=0.35 nf=9 ad=5.594 as=5.594 pd=41.48 ps=41.48
* 14 kOhm, tank Q loss about 2 %
XRbhp   var_highp bias_high VSS sky130_fd_pr__res_high_po   w=0.35 l=15
XRbhn   var_highn bias_high VSS sky130_fd_pr__res_high_po   w=0.35 l=15

* ==============================================================================
* Fixed tank capacitance
* ==============================================================================
* 15.0 um lifts the bank about 28 MHz against the presets at 0.4 and 0.8 VDD,
* which gives its top at ss and its bottom at ff the margins that they had
XCfix   OUTP    OUTN    sky130_fd_pr__cap_mim_m3_1  w=15.00 l=15.00

* ==============================================================================
* Switched bank
* ==============================================================================
* Each bit's floating plates are biased from its own buffered BAND level, so
* an open switch sits with drain and source at VDD and its junctions reversed.

* bit 0
* minimum inverter pair, static gate load
XI0n    gate0   BAND0   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XI0p    gate0   BAND0   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XB0n    level0  gate0   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XB0p    level0  gate0   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* 35 fF a side
XC0p    OUTP    plate0p sky130_fd_pr__cap_mim_m3_1  w=4.18 l=4.18
XC0n    OUTN    plate0n sky130_fd_pr__cap_mim_m3_1  w=4.18 l=4.18
* 740 ohm um of LVT channel, Q near 16 at 4 GHz with its capacitor
XS0     plate0p gate0   plate0n VSS     sky130_fd_pr__nfet_01v8_lvt w=5.34 l=0.15 nf=2 ad=0.774 as=1.549 pd=5.92 ps=11.84
* 20 kOhm plate bias, far above the plate reactance
XR0p    plate0p level0  VSS     sky130_fd_pr__res_high_po   w=0.35 l=20
XR0n    plate0n level0  VSS     sky130_fd_pr__res_high_po   w=0.35 l=20

* bit 1
* minimum inverter pair, static gate load
XI1n    gate1   BAND1   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XI1p    gate1   BAND1   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XB1n    level1  gate1   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XB1p    level1  gate1   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* 70 fF a side
XC1p    OUTP    plate1p sky130_fd_pr__cap_mim_m3_1  w=5.91 l=5.91
XC1n    OUTN    plate1n sky130_fd_pr__cap_mim_m3_1  w=5.91 l=5.91
* 740 ohm um of LVT channel, Q near 16 at 4 GHz with its capacitor
XS1     plate1p gate1   plate1n VSS     sky130_fd_pr__nfet_01v8_lvt w=10.68 l=0.15 nf=4 ad=1.549 as=2.323 pd=11.84 ps=17.76
* 20 kOhm plate bias, far above the plate reactance
XR1p    plate1p level1  VSS     sky130_fd_pr__res_high_po   w=0.35 l=20
XR1n    plate1n level1  VSS     sky130_fd_pr__res_high_po   w=0.35 l=20

* bit 2
* minimum inverter pair, static gate load
XI2n    gate2   BAND2   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2p    gate2   BAND2   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XB2n    level2  gate2   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XB2p    level2  gate2   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* 140 fF a side
XC2p    OUTP    plate2p sky130_fd_pr__cap_mim_m3_1  w=8.37 l=8.37
XC2n    OUTN    plate2n sky130_fd_pr__cap_mim_m3_1  w=8.37 l=8.37
* 740 ohm um of LVT channel, Q near 16 at 4 GHz with its capacitor
XS2     plate2p gate2   plate2n VSS     sky130_fd_pr__nfet_01v8_lvt w=21.36 l=0.15 nf=8 ad=3.097 as=3.871 pd=23.68 ps=29.6
* 20 kOhm plate bias, far above the plate reactance
XR2p    plate2p level2  VSS     sky130_fd_pr__res_high_po   w=0.35 l=20
XR2n    plate2n level2  VSS     sky130_fd_pr__res_high_po   w=0.35 l=20

* bit 3
* minimum inverter pair, static gate load
XI3n    gate3   BAND3   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3p    gate3   BAND3   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
XB3n    level3  gate3   VSS     VSS     sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 nf=1  ad=0.145 as=0.145 pd=1.58 ps=1.58
XB3p    level3  gate3   VDD     VDD     sky130_fd_pr__pfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58
* 287 fF a side
XC3p    OUTP    plate3p sky130_fd_pr__cap_mim_m3_1  w=11.98 l=11.98
XC3n    OUTN    plate3n sky130_fd_pr__cap_mim_m3_1  w=11.98 l=11.98
* 740 ohm um of LVT channel, Q near 16 at 4 GHz with its capacitor
XS3     plate3p gate3   plate3n VSS     sky130_fd_pr__nfet_01v8_lvt w=42.72 l=0.15 nf=16 ad=6.194 as=6.968 pd=47.36 ps=53.28
* 20 kOhm plate bias, far above the plate reactance
XR3p    plate3p level3  VSS     sky130_fd_pr__res_high_po   w=0.35 l=20
XR3n    plate3n level3  VSS     sky130_fd_pr__res_high_po   w=0.35 l=20

.ends vco

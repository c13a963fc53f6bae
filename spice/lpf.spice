* ------------------------------------------------------------------------------
* lpf.spice    loop filter with preset ladder
* ------------------------------------------------------------------------------

.subckt lpf VDD VSS VCTL PRESET_EN PRESET_SEL

* ==============================================================================
* Filter
* ==============================================================================

* R 19 kOhm as three 6.3 kOhm pieces, 1 um wide. The pump delivers about
* 1.15 of its current into this filter, so Icp*R*gain puts the crossover at
* the design centre with the TRIM codes unchanged, and the C2 pole sits about
* five times above it.
Xr1 VCTL rmid1 VSS sky130_fd_pr__res_high_po w=1 l=18.5
Xr2 rmid1 rmid2 VSS sky130_fd_pr__res_high_po w=1 l=18.5
Xr3 rmid2 czero VSS sky130_fd_pr__res_high_po w=1 l=18.5

* C1 13.3 pF as six 2.2 pF plates, bottom plate on VSS. The zero near
* 0.63 MHz buys back the phase that the feedback latency and the varactor
* gates' lag take at the crossover.
Xc1a czero VSS sky130_fd_pr__cap_mim_m3_1 w=33.13 l=33.13
Xc1b czero VSS sky130_fd_pr__cap_mim_m3_1 w=33.13 l=33.13
Xc1c czero VSS sky130_fd_pr__cap_mim_m3_1 w=33.13 l=33.13
Xc1d czero VSS sky130_fd_pr__cap_mim_m3_1 w=33.13 l=33.13
Xc1e czero VSS sky130_fd_pr__cap_mim_m3_1 w=33.13 l=33.13
Xc1f czero VSS sky130_fd_pr__cap_mim_m3_1 w=33.13 l=33.13

* C2 drawn 0.20 pF; the varactors add about 0.27 pF at mid-window and the
* pump and wiring the rest of the 0.53 pF on VCTL
Xc2 VCTL VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* ==============================================================================
* Preset ladder
* ==============================================================================

* Ten equal 5 kOhm units (4 + 4 + 2), so the head resistance and its corner
* cancel in the tap ratios. The taps at 0.4 and 0.8 VDD put the lock span on
* the straight part of the tuning curve that every corner shares, above the
* foot of the lowest varactor step. 2.85 um by 42.6 um keeps unit mismatch
* near 0.19 %.
Xu1  ladbot lad1   VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
Xu2  lad1   lad2   VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
Xu3  lad2   lad3   VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
Xu4  lad3   tapl   VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
Xu5  tapl   lad5   VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
Xu6  lad5   lad6   VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
Xu7  lad6   lad7   VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
Xu8  lad7   taph   VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
Xu9  taph   lad9   VSS sky130_fd_pr__res_high_po w=2.85 l=42.6
Xu10 lad9   VDD    VSS sky130_fd_pr__res_high_po w=2.85 l=42.6

* ladder enable, about 10 ohm to keep V_L within 0.05 %
Xmen ladbot enbuf VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=8
+ ad=11.6 as=14.5 pd=82.32 ps=102.9

* ==============================================================================
* Switch decode
* ==============================================================================

* inverters and NAND gates near minimum size
Xenb_p enb PRESET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
Xenb_n enb PRESET_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* buffer sized for the 80 um enable gate
Xenbuf_p enbuf enb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
Xenbuf_n enbuf enb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

Xselb_p selb PRESET_SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
Xselb_n selb PRESET_SEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* low tap: lowb = NAND(EN, SELB)
Xlowb_pa lowb PRESET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
Xlowb_pb lowb selb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
Xlowb_na lowb PRESET_EN lowmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlowb_nb lowmid selb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xlow_p low lowb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
Xlow_n low lowb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* high tap: highb = NAND(EN, SEL)
Xhighb_pa highb PRESET_EN VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
Xhighb_pb highb PRESET_SEL VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
Xhighb_na highb PRESET_EN highmid VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhighb_nb highmid PRESET_SEL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
Xhigh_p high highb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15
+ ad=0.377 as=0.377 pd=3.18 ps=3.18
Xhigh_n high highb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
+ ad=0.1885 as=0.1885 pd=1.88 ps=1.88

* ==============================================================================
* Tap switches
* ==============================================================================

* The taps drive the C1 plate rather than VCTL, because through R the ladder
* would need about 1.8 us to settle C1 at ss (R*C1 is 300 ns there). VCTL
* follows through R, and the switches add nothing to C2.

* The off pfet sits at zero V_GS with the taps at VDD and leaks 2 nA at ss
* when l=0.15, so it is drawn at l=0.35. It is wide because near V_H it
* carries the step alone.
Xtgl_n czero low  tapl VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtgl_p czero lowb tapl VDD sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16
Xtgh_n czero high  taph VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
Xtgh_p czero highb taph VDD sky130_fd_pr__pfet_01v8 w=12 l=0.35 nf=2
+ ad=1.74 as=3.48 pd=12.58 ps=25.16

.ends lpf

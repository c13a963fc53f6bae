* ------------------------------------------------------------------------------
* bias.spice    beta multiplier and VDD/R current references
* ------------------------------------------------------------------------------

.subckt bias VDD VSS PD IB_VCO IB_DIV IREF_CP

* ==============================================================================
* Power-down
* ==============================================================================

* minimum inverter, static load only
XMpdinvp pdb PD VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum inverter, static load only
XMpdinvn pdb PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* clamps, small and slow nodes
XMoffbeta bgate pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamps, small and slow nodes
XMoffref rgate pdb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamps, small and slow nodes
XMoffn ngate PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamps, small and slow nodes
XMoffkick kick PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* clamps, small and slow nodes
XMoffamp ampout PD VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==============================================================================
* Beta multiplier
* ==============================================================================

* PMOS unit, 5 uA near 0.7 V Vsg
XMpa amid bgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode unit, low Vdsat for 0.5 V output headroom
XMpac bgate bcasc amid VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 5 uA x 53 k sets the unit's Vsd near 0.29 V
XRcb bgate bcasc VSS sky130_fd_pr__res_high_po w=0.5 l=78

* PMOS unit
XMpb bmid bgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* cascode unit
XMpbc ngate bcasc bmid VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* long channel, 0.75 V at 5 uA
XMna ngate ngate VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* K = 4
XMnb bcasc ngate degen VSS sky130_fd_pr__nfet_01v8 w=16 l=4 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
* 17.7 k sets 5 uA at tt
XRs degen VSS VSS sky130_fd_pr__res_high_po w=0.5 l=25.5

* 2 pF keeps supply noise off the mirror gates
XCbeta bgate VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ==============================================================================
* Start-up
* ==============================================================================

* 0.5 uA pull-up, off in power-down. Two l = 10 devices in series stand in
* for one l = 20, whose bin fails the BSIM4 parameter check at ss.
XMkickup1 kickmid PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
* second half of the stack
XMkickup2 kick PD kickmid VDD sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
* sinks four times the pull-up once ngate is up
XMkickdn kick ngate VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* Its source sits on ngate, so Vgs is near -0.7 V once the core runs.
XMkick bcasc kick ngate VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* ==============================================================================
* VDD/R reference
* ==============================================================================

* divider, 5 uA, tap at VDD/4
XRdiv3 VDD div3 VSS sky130_fd_pr__res_high_po w=0.5 l=136
XRdiv2 div3 div2 VSS sky130_fd_pr__res_high_po w=0.5 l=136
XRdiv1 div2 tap VSS sky130_fd_pr__res_high_po w=0.5 l=136
XRdiv0 tap divlow VSS sky130_fd_pr__res_high_po w=0.5 l=136
* 0.2 k on, 0.05 % of the divider
XMdivsw divlow pdb VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* op-amp tail, one beta unit (5 uA)
XMtail tail bgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* The pair is regular Vt on purpose. Its 1 V Vsg lifts the tail far enough
* for the output to reach the pass gate at VDD/4 + Vgs.
XMin1 mirror tap tail VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* matched to XMin1
XMin2 ampout force tail VDD sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 2.5 uA, long channel for gain
XMld1 mirror mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* matched to XMld1
XMld2 ampout mirror VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 1 pF dominant pole, crossover 5 MHz with 86 deg margin
XCcomp ampout VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* low Vt and wide, 10 uA with 0.3 V drain headroom at ss
XMpass rcasc ampout force VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* R_ref, 44.8 k, 10 uA at VDD/4
XRref force VSS VSS sky130_fd_pr__res_high_po w=0.5 l=66

* two PMOS units, 10 uA
XMra rmid rgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* two cascode units
XMrac rgate rcasc rmid VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* 10 uA x 26 k, tracks R_ref
XRcr rgate rcasc VSS sky130_fd_pr__res_high_po w=0.5 l=38

* 2 pF keeps supply noise off the mirror gates
XCref rgate VDD sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* ==============================================================================
* Outputs
* ==============================================================================

* IREF_CP, two units
XMcp cpmid rgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16
* two cascode units
XMcpc IREF_CP rcasc cpmid VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=1 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* IB_DIV, ten units
XMdv dvmid rgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=2 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48
* ten cascode units
XMdvc IB_DIV rcasc dvmid VDD sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=10 ad=11.6 as=13.92 pd=82.9 ps=99.48

* IB_VCO is half beta-multiplier and half VDD/R current. The beta part falls
* at cold and with res high, the VDD/R part with res high and hot, so the sum
* keeps the tank swing within about 20 % of typical at every crossing.
* six beta units, 32 uA
XMvco vcomid bgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* six cascode units
XMvcoc IB_VCO bcasc vcomid VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* six VDD/R units, 30 uA
XMvcor vcormid rgate VDD VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=2 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32
* six cascode units
XMvcorc IB_VCO rcasc vcormid VDD sky130_fd_pr__pfet_01v8_lvt w=48 l=1 nf=6 ad=6.96 as=9.28 pd=49.74 ps=66.32

.ends bias

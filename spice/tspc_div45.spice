* ------------------------------------------------------------------------------
* tspc_div45.spice    TSPC divide-by-4/5 dual-modulus prescaler
* ------------------------------------------------------------------------------
* Every third stage evaluates on a delayed clock, the clock delay technique of
* "A CMOS High-Speed Dual-Modulus Prescaler with New Flip-Flop", section 3. A
* flip-flop here can load a 1 over a 1, and a third stage clocked with the
* second pulls the held output down until the second stage's node has fallen.
* Clocked from CK, the held outputs dipped by up to 1.6 V at ff and 1 GHz, and
* on the delayed clock by at most 0.23 V. The delayed clock rises late and
* falls fast, so the third stage is off before the second stage precharges.
* The first stages are complementary rather than ratioed as in the paper,
* because 1 GHz needs no more speed and a ratioed gate draws current through
* every low clock phase.

.subckt tspc_div45 VDD VSS CK MOD OUT

* ==============================================================================
* Count sequence
* ==============================================================================

* lead+ = not trail, trail+ = lead and not swallow, swallow+ = MOD and not lead.
* With MOD low swallow stays low, and lead and trail count 000, 100, 110, 010
* (lead, trail, swallow). With MOD high the states 001 and 101 take the place
* of 000, a count of 5. Every other state enters the count within two cycles.
* OUT is lead inverted, one rising edge a count.

* ==============================================================================
* Delayed clock
* ==============================================================================

* narrow against the pull-up, so the delayed clock rises late
Xn_delay_first ckb CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* strong pull-up, the fall of the delayed clock follows CK closely
Xp_delay_first ckb CK VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* strong pull-down into the three output-stage clock gates, a fast fall
Xn_delay_second ckd ckb VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* narrow against the pull-down, the second half of the rising delay
Xp_delay_second ckd ckb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ==============================================================================
* Lead flip-flop, lead+ = not trail
* ==============================================================================

* series pair, latch rises well within a 1 GHz low phase at ss
Xp_lead_data lead_pstack trail VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same width as the data device above
Xp_lead_clock lead_latch CK lead_pstack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum width, the pull-down has a whole CK high phase
Xn_lead_data lead_latch trail VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* smaller than the stack below, a 1 GHz low phase is long for the precharge
Xp_lead_precharge lead_charge CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* stacked pull-down, charge must fall before the delayed clock rises
Xn_lead_evaluate lead_charge lead_latch lead_nstack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same width as the stacked device above
Xn_lead_foot lead_nstack2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-up into the swallow stage and the output inverter
Xp_lead_output lead lead_charge VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked pull-down on the delayed clock
Xn_lead_output_clock lead ckd lead_nstack3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* same width as the stacked device above
Xn_lead_output_data lead_nstack3 lead_charge VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* ==============================================================================
* Trail flip-flop, trail+ = lead and not swallow
* ==============================================================================

* three in series, still well within a 1 GHz low phase at ss
Xp_trail_swallow trail_pstack1 swallow VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* same width as the series device above
Xp_trail_data trail_pstack2 OUT trail_pstack1 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* same width as the series device above
Xp_trail_clock trail_latch CK trail_pstack2 VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, either input alone pulls the latch down
Xn_trail_swallow trail_latch swallow VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* same width as the device above
Xn_trail_data trail_latch OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* as in the lead stage
Xp_trail_precharge trail_charge CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* as in the lead stage
Xn_trail_evaluate trail_charge trail_latch trail_nstack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same width as the stacked device above
Xn_trail_foot trail_nstack2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-up into the lead stage's two data gates
Xp_trail_output trail trail_charge VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked pull-down on the delayed clock
Xn_trail_output_clock trail ckd trail_nstack3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* same width as the stacked device above
Xn_trail_output_data trail_nstack3 trail_charge VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* ==============================================================================
* Swallow flip-flop, swallow+ = MOD and not lead
* ==============================================================================

* series pair, as in the lead stage
Xp_swallow_data swallow_pstack lead VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same width as the data device above
Xp_swallow_clock swallow_latch CK swallow_pstack VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* minimum width, the pull-down has a whole CK high phase
Xn_swallow_data swallow_latch lead VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* as in the lead stage
Xp_swallow_precharge swallow_charge CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* as in the lead stage; the third device only lengthens the fall when MOD is high
Xn_swallow_evaluate swallow_charge swallow_latch swallow_nstack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* MOD is static, so its gate sits in the stack with no timing of its own
Xn_swallow_modulus swallow_nstack1 MOD swallow_nstack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same width as the stacked devices above
Xn_swallow_foot swallow_nstack2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* pull-up into the trail stage's pair
Xp_swallow_output swallow swallow_charge VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* stacked pull-down on the delayed clock
Xn_swallow_output_clock swallow ckd swallow_nstack3 VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* same width as the stacked device above
Xn_swallow_output_data swallow_nstack3 swallow_charge VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* ==============================================================================
* Output
* ==============================================================================

* drives the wire, the next divider's clock and the trail stage
Xn_invert OUT lead VSS VSS sky130_fd_pr__nfet_01v8 w=0.64 l=0.15
+ ad=0.1856 as=0.1856 pd=1.86 ps=1.86
* twice the nfet width for a balanced inverter
Xp_invert OUT lead VDD VDD sky130_fd_pr__pfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1

.ends tspc_div45

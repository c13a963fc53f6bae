* ------------------------------------------------------------------------------
* tspc_div2.spice    TSPC divide-by-two with complementary output
* ------------------------------------------------------------------------------
* Stage 3 takes CK itself, not the delayed clock of "A CMOS High-Speed
* Dual-Modulus Prescaler with New Flip-Flop", section 3. With OUT fed back as
* data, the glitch that technique removes can only pull down an output that is
* already low. A buffered stage-3 clock was simulated and lowered the ss ceiling
* from 4.5 to 4.0 GHz for 40 % more power, because its late falling edge
* overlaps the next precharge.

.subckt tspc_div2 VDD VSS CK OUT OUTB

* ==============================================================================
* Stage 1, data latch transparent while CK is low
* ==============================================================================

* series pair sized so that latch rises within a 2 GHz low phase at ss
Xp_data pstack OUT VDD VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* same width as the data device above
Xp_clock latch CK pstack VDD sky130_fd_pr__pfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum width, pull-down has a whole CK high phase
Xn_data latch OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==============================================================================
* Stage 2, precharged while CK is low
* ==============================================================================

* precharge within 100 ps at ss
Xp_precharge charge CK VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* stacked pull-down, charge falls before the new OUT discharges latch
Xn_evaluate charge latch nstack2 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same width as the stacked device above
Xn_foot nstack2 CK VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ==============================================================================
* Stage 3, output
* ==============================================================================

* 1.5 um pull-up balances the rise against the stacked fall, duty near 50 %
Xp_output OUT charge VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15
+ ad=0.435 as=0.435 pd=3.58 ps=3.58
* stacked pull-down into about 10 fF (next stage and wire)
Xn_output_clock OUT CK nstack3 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same width as the stacked device above
Xn_output_data nstack3 charge VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* ==============================================================================
* Complement
* ==============================================================================

* small inverter to keep the load on the dynamic output low
Xn_invert OUTB OUT VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the nfet width for a balanced inverter
Xp_invert OUTB OUT VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends tspc_div2

* ------------------------------------------------------------------------------
* pfd.spice    tri-state phase-frequency detector with aligned outputs
* ------------------------------------------------------------------------------
* Each side is an edge-triggered NAND flip-flop with its data input held high.
* The NAND of the two outputs clears both, and the loop through it and the
* flip-flop output latch sets the minimum UP and DN pulse (about 240 ps at tt).
* FB gets a copy of the REF input buffer so that the two paths match.

.subckt pfd VDD VSS REF FB UP UPB DN DNB

* ==============================================================================
* Input buffers
* ==============================================================================

* small input stage, about 2 fF on the pin
Xn_ref_in ref_bar REF VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nfet width for a centred threshold
Xp_ref_in ref_bar REF VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives four NAND3 inputs with 40 ps edges
Xn_ref_clock ref_clock ref_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* twice the nfet width
Xp_ref_clock ref_clock ref_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62
* small input stage, about 2 fF on the pin
Xn_fb_in fb_bar FB VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nfet width for a centred threshold
Xp_fb_in fb_bar FB VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* drives four NAND3 inputs with 40 ps edges
Xn_fb_clock fb_clock fb_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* twice the nfet width
Xp_fb_clock fb_clock fb_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.15
+ ad=0.7308 as=0.7308 pd=5.62 ps=5.62

* ==============================================================================
* UP flip-flop, clocked by REF
* ==============================================================================

* fast release of set_bar on reset, it gates the clear
Xp_up_set_1 up_set_bar up_lock VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* fast release of set_bar on reset, it gates the clear
Xp_up_set_2 up_set_bar ref_clock VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* fast release of set_bar on reset, it gates the clear
Xp_up_set_3 up_set_bar reset_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* three-high stack, 1.5 times the NAND2 width
Xn_up_set_1 up_set_bar up_lock up_set_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three-high stack, 1.5 times the NAND2 width
Xn_up_set_2 up_set_stack1 ref_clock up_set_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three-high stack, 1.5 times the NAND2 width
Xn_up_set_3 up_set_stack2 reset_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* off the timing path
Xp_up_block_1 up_block_bar up_set_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off the timing path
Xp_up_block_2 up_block_bar ref_clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off the timing path
Xp_up_block_3 up_block_bar up_hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* three-high stack, 1.5 times the NAND2 width
Xn_up_block_1 up_block_bar up_set_bar up_block_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three-high stack, 1.5 times the NAND2 width
Xn_up_block_2 up_block_stack1 ref_clock up_block_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three-high stack, 1.5 times the NAND2 width
Xn_up_block_3 up_block_stack2 up_hold VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* off the timing path
Xp_up_hold_1 up_hold up_block_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off the timing path
Xp_up_hold_2 up_hold reset_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds the flip-flop blocked until CK falls
Xn_up_hold_1 up_hold up_block_bar up_hold_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds the flip-flop blocked until CK falls
Xn_up_hold_2 up_hold_stack1 reset_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off the timing path
Xp_up_lock_1 up_lock up_hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off the timing path
Xp_up_lock_2 up_lock up_set_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* re-arms the set gate while CK is low
Xn_up_lock_1 up_lock up_hold up_lock_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* re-arms the set gate while CK is low
Xn_up_lock_2 up_lock_stack1 up_set_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sets Q into the buffer, reset NAND and latch
Xp_up_q_1 up_q up_set_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* sets Q into the buffer, reset NAND and latch
Xp_up_q_2 up_q up_q_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* clears Q through the stack in the reset loop
Xn_up_q_1 up_q up_set_bar up_q_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* clears Q through the stack in the reset loop
Xn_up_q_2 up_q_stack1 up_q_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* fast q_bar rise on reset, it gates the clear
Xp_up_qb_1 up_q_bar up_q VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast q_bar rise on reset, it gates the clear
Xp_up_qb_2 up_q_bar reset_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* balanced against the pull-up
Xn_up_qb_1 up_q_bar up_q up_qb_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* balanced against the pull-up
Xn_up_qb_2 up_qb_stack1 reset_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ==============================================================================
* DN flip-flop, clocked by FB
* ==============================================================================

* fast release of set_bar on reset, it gates the clear
Xp_dn_set_1 dn_set_bar dn_lock VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* fast release of set_bar on reset, it gates the clear
Xp_dn_set_2 dn_set_bar fb_clock VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* fast release of set_bar on reset, it gates the clear
Xp_dn_set_3 dn_set_bar reset_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* three-high stack, 1.5 times the NAND2 width
Xn_dn_set_1 dn_set_bar dn_lock dn_set_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three-high stack, 1.5 times the NAND2 width
Xn_dn_set_2 dn_set_stack1 fb_clock dn_set_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three-high stack, 1.5 times the NAND2 width
Xn_dn_set_3 dn_set_stack2 reset_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* off the timing path
Xp_dn_block_1 dn_block_bar dn_set_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off the timing path
Xp_dn_block_2 dn_block_bar fb_clock VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off the timing path
Xp_dn_block_3 dn_block_bar dn_hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* three-high stack, 1.5 times the NAND2 width
Xn_dn_block_1 dn_block_bar dn_set_bar dn_block_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three-high stack, 1.5 times the NAND2 width
Xn_dn_block_2 dn_block_stack1 fb_clock dn_block_stack2 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* three-high stack, 1.5 times the NAND2 width
Xn_dn_block_3 dn_block_stack2 dn_hold VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* off the timing path
Xp_dn_hold_1 dn_hold dn_block_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off the timing path
Xp_dn_hold_2 dn_hold reset_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds the flip-flop blocked until CK falls
Xn_dn_hold_1 dn_hold dn_block_bar dn_hold_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* holds the flip-flop blocked until CK falls
Xn_dn_hold_2 dn_hold_stack1 reset_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off the timing path
Xp_dn_lock_1 dn_lock dn_hold VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* off the timing path
Xp_dn_lock_2 dn_lock dn_set_bar VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* re-arms the set gate while CK is low
Xn_dn_lock_1 dn_lock dn_hold dn_lock_stack1 VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* re-arms the set gate while CK is low
Xn_dn_lock_2 dn_lock_stack1 dn_set_bar VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sets Q into the buffer, reset NAND and latch
Xp_dn_q_1 dn_q dn_set_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* sets Q into the buffer, reset NAND and latch
Xp_dn_q_2 dn_q dn_q_bar VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* clears Q through the stack in the reset loop
Xn_dn_q_1 dn_q dn_set_bar dn_q_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* clears Q through the stack in the reset loop
Xn_dn_q_2 dn_q_stack1 dn_q_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* fast q_bar rise on reset, it gates the clear
Xp_dn_qb_1 dn_q_bar dn_q VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* fast q_bar rise on reset, it gates the clear
Xp_dn_qb_2 dn_q_bar reset_bar VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* balanced against the pull-up
Xn_dn_qb_1 dn_q_bar dn_q dn_qb_stack1 VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* balanced against the pull-up
Xn_dn_qb_2 dn_qb_stack1 reset_bar VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15
+ ad=0.3654 as=0.3654 pd=3.1 ps=3.1

* ==============================================================================
* Reset
* ==============================================================================

* The loop through this gate and the flip-flop latches is the reset delay.
* A chain of two inverters after it stretched the minimum pulse to 300 ps.

* drives eight gate inputs of the flip-flops
Xp_reset_1 reset_bar up_q VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives eight gate inputs of the flip-flops
Xp_reset_2 reset_bar dn_q VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives eight gate inputs of the flip-flops
Xn_reset_1 reset_bar up_q reset_stack1 VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* drives eight gate inputs of the flip-flops
Xn_reset_2 reset_stack1 dn_q VSS VSS sky130_fd_pr__nfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* UP and UPB drivers
* ==============================================================================

* isolates the reset loop from the output stages
Xn_up_buffer up_q_inv up_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nfet width
Xp_up_buffer up_q_inv up_q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* inverter leg, matched to the pass gate below
Xn_up_pre up_pre up_q_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nfet width
Xp_up_pre up_pre up_q_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pass gate sized for equal delay with the inverter leg, skew under 10 ps
Xn_up_pass up_pass VDD up_q_inv VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same width as the nfet of the pass gate
Xp_up_pass up_pass VSS up_q_inv VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives 10 fF of pump switch and wire with 30 ps edges
Xn_up_drive UP up_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet width
Xp_up_drive UP up_pass VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as the other output
Xn_upb_drive UPB up_pre VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet width
Xp_upb_drive UPB up_pre VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak cross-coupled pair pulls the crossing to mid-supply
Xn_up_keep UPB UP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, loses to the drivers
Xp_up_keep UPB UP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak cross-coupled pair pulls the crossing to mid-supply
Xn_upb_keep UP UPB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, loses to the drivers
Xp_upb_keep UP UPB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* ==============================================================================
* DN and DNB drivers
* ==============================================================================

* isolates the reset loop from the output stages
Xn_dn_buffer dn_q_inv dn_q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nfet width
Xp_dn_buffer dn_q_inv dn_q VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* inverter leg, matched to the pass gate below
Xn_dn_pre dn_pre dn_q_inv VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* twice the nfet width
Xp_dn_pre dn_pre dn_q_inv VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* pass gate sized for equal delay with the inverter leg, skew under 10 ps
Xn_dn_pass dn_pass VDD dn_q_inv VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* same width as the nfet of the pass gate
Xp_dn_pass dn_pass VSS dn_q_inv VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* drives 10 fF of pump switch and wire with 30 ps edges
Xn_dn_drive DN dn_pass VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet width
Xp_dn_drive DN dn_pass VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* same as the other output
Xn_dnb_drive DNB dn_pre VSS VSS sky130_fd_pr__nfet_01v8 w=1.0 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the nfet width
Xp_dnb_drive DNB dn_pre VDD VDD sky130_fd_pr__pfet_01v8 w=2.0 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* weak cross-coupled pair pulls the crossing to mid-supply
Xn_dn_keep DNB DN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, loses to the drivers
Xp_dn_keep DNB DN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* weak cross-coupled pair pulls the crossing to mid-supply
Xn_dnb_keep DN DNB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, loses to the drivers
Xp_dnb_keep DN DNB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends pfd

feedback_ratio testbench: divide ratio of the feedback divider in both modes
* ------------------------------------------------------------------------------
* feedback_ratio_tb.spice    feedback divider ratio by RATE
* ------------------------------------------------------------------------------
.include ../build/corner/tt.spice
.include ../spice/tspc_div2.spice
.include ../spice/tspc_div45.spice

* ==============================================================================
* Supply, mode and clock
* ==============================================================================

Vchain  vdd_chain  0 {vdd}
Vdrive  vdd_drive  0 {vdd}
Vrate   rate       0 0

* 1 GHz into an inverter standing for the converter output stage
Vclock  clock_source  0 pulse(0 {vdd} 0.2n 30p 30p 470p 1n)
Rclock  clock_source  clock_in  50
Xn_clock ck1g clock_in 0         0         sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xp_clock ck1g clock_in vdd_drive vdd_drive sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
+ ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ==============================================================================
* Feedback divider with the FB62 stage as its load
* ==============================================================================

Xdiv45 vdd_chain 0 ck1g  rate div45 tspc_div45
Xdiv2  vdd_chain 0 div45 fb   fbb   tspc_div2
Xfb62  vdd_chain 0 fbb   fb62 fb62b tspc_div2
Cw_div45 div45 0 3f
Cw_fb    fb    0 8f
Cw_fbb   fbb   0 3f

.control
set num_threads=1
op
let supply = v(vdd_chain)
setplot const
let supply = op1.supply
let threshold = supply/2

* RATE low, 8 clock cycles a period, then RATE high, 10
tran 5p 40n 0 5p
let fb_rise1 = 0
let fb_rise2 = 1
meas tran fb_rise1 when v(fb)=$&threshold rise=2
meas tran fb_rise2 when v(fb)=$&threshold rise=3
let f_fb_mhz = 1e-6/(fb_rise2 - fb_rise1)
print f_fb_mhz
setplot const
destroy all

alter vrate dc=$&supply
tran 5p 46n 0 5p
let fb_rise1 = 0
let fb_rise2 = 1
meas tran fb_rise1 when v(fb)=$&threshold rise=2
meas tran fb_rise2 when v(fb)=$&threshold rise=3
let f_fb_rate_high_mhz = 1e-6/(fb_rise2 - fb_rise1)
print f_fb_rate_high_mhz
.endc
.end

quaddiv window: 1:4 division from 3.4 to 4.6 GHz at the smallest tank swing
* ------------------------------------------------------------------------------
* quaddiv_window.spice    divider window on its own
* ------------------------------------------------------------------------------
* The converters, bias and next-stage cells are not in this configuration, so
* their schematics are read here. Sign-off drops the copy of quaddiv.

.include ../spice/quaddiv.spice
.include ../spice/bias.spice
.include ../spice/cml2cmos.spice
.include ../spice/tspc_div45.spice

* ==============================================================================
* Supply and bias
* ==============================================================================

Vdd vdd 0 {vdd}
Vpd pd 0 0
Xbias vdd 0 pd ib_vco ib_div iref_cp bias
* unused bias outputs into their own input diodes
Xpark_vco ib_vco ib_vco 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xpark_cp iref_cp iref_cp 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ==============================================================================
* Tank drive
* ==============================================================================

* The swing is the smallest a side over the corners (0.336 V at ss), on the
* tank's common mode, so that one deck holds at every corner.
Vckp source_p 0 dc 0.53 sin(0.53 0.336 3.4e9)
Vckn source_n 0 dc 0.53 sin(0.53 -0.336 3.4e9)
Rckp source_p ckp 50
Rckn source_n ckn 50
Cw_outp ckp 0 12f
Cw_outn ckn 0 12f

* ==============================================================================
* Divider and its loads
* ==============================================================================

Xdut vdd 0 ckp ckn i ib q qb d2p d2n ib_div quaddiv

Xc2c_i  vdd 0 i   ib  cmos_i  cml2cmos
Xc2c_ib vdd 0 ib  i   cmos_ib cml2cmos
Xc2c_q  vdd 0 q   qb  cmos_q  cml2cmos
Xc2c_qb vdd 0 qb  q   cmos_qb cml2cmos
Xc2c_d2 vdd 0 d2p d2n d2      cml2cmos

* converter wire loads of the top level
Cw_ci   cmos_i  0 5f
Cw_cib  cmos_ib 0 5f
Cw_cq   cmos_q  0 5f
Cw_cqb  cmos_qb 0 5f
Cw_d2   d2      0 5f
Cw_div45 div45  0 3f

* Spine buffer inputs stand as their gate capacitance (about 40 fF with its
* Miller share), because a buffer would need its 500 um spine as load too.
Xspine_i  cmos_i  0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
Xspine_ib cmos_ib 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
Xspine_q  cmos_q  0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
Xspine_qb cmos_qb 0 sky130_fd_pr__cap_mim_m3_1 w=4.4 l=4.4
Vrate rate 0 0
Xfb45 vdd 0 d2 rate div45 tspc_div45

* kick: a symmetric netlist holds the balanced state that mismatch breaks
.ic v(i)=1.29 v(ib)=1.27

* ==============================================================================
* Sweep
* ==============================================================================

* Each point runs 12 input periods to settle and 32 to count, with TMAX one
* fiftieth of the input period. The post script holds the same numbers.
.control
set num_threads=1
set wr_singlescale
option method=trap

alter @vckp[sin] = [ 0.53 0.336 3.4e9 ]
alter @vckn[sin] = [ 0.53 -0.336 3.4e9 ]
tran 1p 12.941n 0 5.882p
wrdata window_0.txt v(source_p) v(source_n) v(i) v(ib) v(q) v(qb) v(d2p) v(d2n)
destroy all

alter @vckp[sin] = [ 0.53 0.336 3.6e9 ]
alter @vckn[sin] = [ 0.53 -0.336 3.6e9 ]
tran 1p 12.222n 0 5.556p
wrdata window_1.txt v(source_p) v(source_n) v(i) v(ib) v(q) v(qb) v(d2p) v(d2n)
destroy all

alter @vckp[sin] = [ 0.53 0.336 3.8e9 ]
alter @vckn[sin] = [ 0.53 -0.336 3.8e9 ]
tran 1p 11.579n 0 5.263p
wrdata window_2.txt v(source_p) v(source_n) v(i) v(ib) v(q) v(qb) v(d2p) v(d2n)
destroy all

alter @vckp[sin] = [ 0.53 0.336 4.0e9 ]
alter @vckn[sin] = [ 0.53 -0.336 4.0e9 ]
tran 1p 11.000n 0 5.000p
wrdata window_3.txt v(source_p) v(source_n) v(i) v(ib) v(q) v(qb) v(d2p) v(d2n)
destroy all

alter @vckp[sin] = [ 0.53 0.336 4.2e9 ]
alter @vckn[sin] = [ 0.53 -0.336 4.2e9 ]
tran 1p 10.476n 0 4.762p
wrdata window_4.txt v(source_p) v(source_n) v(i) v(ib) v(q) v(qb) v(d2p) v(d2n)
destroy all

alter @vckp[sin] = [ 0.53 0.336 4.4e9 ]
alter @vckn[sin] = [ 0.53 -0.336 4.4e9 ]
tran 1p 10.000n 0 4.545p
wrdata window_5.txt v(source_p) v(source_n) v(i) v(ib) v(q) v(qb) v(d2p) v(d2n)
destroy all

alter @vckp[sin] = [ 0.53 0.336 4.6e9 ]
alter @vckn[sin] = [ 0.53 -0.336 4.6e9 ]
tran 1p 9.565n 0 4.348p
wrdata window_6.txt v(source_p) v(source_n) v(i) v(ib) v(q) v(qb) v(d2p) v(d2n)
destroy all

shell sh $ROOT/benches/ngspice_cpu.sh window
.endc

.end

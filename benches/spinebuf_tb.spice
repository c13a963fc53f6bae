spinebuf testbench: converter and spine buffer into the spine load at 2 GHz
* ------------------------------------------------------------------------------
* spinebuf_tb.spice    spine buffer far-end edges, duty cycle and power
* ------------------------------------------------------------------------------
.include ../build/corner/tt.spice
.include ../spice/cml2cmos.spice
.include ../spice/spinebuf.spice

.param vcm=1.2 amp=0.25 freq=2e9

* ==============================================================================
* Supplies and bias
* ==============================================================================
VSUP_CONV VDD_CONV 0 {vdd}
VSUP_BUF  VDD_BUF  0 {vdd}
VGND      VSS      0 0

* ==============================================================================
* Divider phase, 50 ohm each side
* ==============================================================================
VSRC_P SRC_P 0 SIN({vcm} {amp} {freq} 0 0 0)
VSRC_N SRC_N 0 SIN({vcm} {amp} {freq} 0 0 180)
RSRC_P SRC_P INP 50
RSRC_N SRC_N INN 50

* ==============================================================================
* Converter, buffer and spine
* ==============================================================================
XCONV VDD_CONV VSS INP INN CONV_OUT cml2cmos
XBUF  VDD_BUF  VSS CONV_OUT NEAR spinebuf
RSPINE NEAR FAR sky130_fd_pr__res_generic_m4 w=1 l=500
* 200 fF at nominal, the model widens each side by 0.15 um
XCSPINE FAR VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

.control
set num_threads=1
option method=trap

let vsup = 0
foreach cm 0.9 1.2 1.5
  alterparam vcm=$cm
  reset
  tran 2.5p 12n
  let vsup = v(vdd_conv)[0]
  let vhalf = vsup/2
  let v20 = 0.2*vsup
  let v80 = 0.8*vsup

  * window of ten periods at the end of the run
  meas tran t_start when v(far)=$&vhalf rise=1 td=6n
  meas tran t_stop  when v(far)=$&vhalf rise=11 td=6n
  let period = (t_stop - t_start)/10
  meas tran t_fall  when v(far)=$&vhalf fall=1 td=$&t_start
  let duty_far_pct = 100*(t_fall - t_start)/period

  * converter output
  meas tran c_start when v(conv_out)=$&vhalf rise=1 td=6n
  meas tran c_fall  when v(conv_out)=$&vhalf fall=1 td=$&c_start
  let duty_conv_pct = 100*(c_fall - c_start)/period
  meas tran conv_max max v(conv_out) from=$&t_start to=$&t_stop
  meas tran conv_min min v(conv_out) from=$&t_start to=$&t_stop
  let swing_conv_v = conv_max - conv_min

  * delay from the differential zero crossing to the far end
  let vdiff = v(inp) - v(inn)
  meas tran t_in when vdiff=0 rise=1 td=$&t_start
  meas tran t_out when v(far)=$&vhalf rise=1 td=$&t_in
  let delay_ps = 1e12*(t_out - t_in)

  * far-end edges
  meas tran r20 when v(far)=$&v20 rise=1 td=$&t_start
  meas tran r80 when v(far)=$&v80 rise=1 td=$&r20
  meas tran f80 when v(far)=$&v80 fall=1 td=$&t_start
  meas tran f20 when v(far)=$&v20 fall=1 td=$&f80
  let rise_ps = 1e12*(r80 - r20)
  let fall_ps = 1e12*(f20 - f80)
  meas tran far_max max v(far) from=$&t_start to=$&t_stop
  meas tran far_min min v(far) from=$&t_start to=$&t_stop

  * supply power over the window
  meas tran i_conv avg i(vsup_conv) from=$&t_start to=$&t_stop
  meas tran i_buf  avg i(vsup_buf)  from=$&t_start to=$&t_stop
  let p_conv_mw = -1e3*i_conv*vsup
  let p_buf_mw  = -1e3*i_buf*vsup

  echo "vcm_v            = $cm"
  echo "duty_far_pct     = $&duty_far_pct"
  echo "duty_conv_pct    = $&duty_conv_pct"
  echo "swing_conv_v     = $&swing_conv_v"
  echo "delay_ps         = $&delay_ps"
  echo "rise_ps          = $&rise_ps"
  echo "fall_ps          = $&fall_ps"
  echo "far_max_v        = $&far_max"
  echo "far_min_v        = $&far_min"
  echo "p_conv_mw        = $&p_conv_mw"
  echo "p_buf_mw         = $&p_buf_mw"
end
.endc
.end

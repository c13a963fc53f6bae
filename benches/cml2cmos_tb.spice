cml2cmos testbench: 2 GHz phase and 1 GHz D2 converters over input common mode
* ------------------------------------------------------------------------------
* cml2cmos_tb.spice    converter duty cycle, swing, input load and power
* ------------------------------------------------------------------------------
.include ../build/corner/tt.spice
.include ../spice/cml2cmos.spice
.include ../spice/spinebuf.spice

.param vcm=1.2 amp=0.25

* ==============================================================================
* Supplies and bias
* ==============================================================================
VSUP_PHASE VDD_PHASE 0 {vdd}
VSUP_D2    VDD_D2    0 {vdd}
VSUP_LOAD  VDD_LOAD  0 {vdd}
VGND       VSS       0 0

* ==============================================================================
* Divider outputs, 50 ohm each side
* ==============================================================================
VSRC_P SRC_P 0 SIN({vcm} {amp} 2e9 0 0 0) AC 1
VSRC_N SRC_N 0 SIN({vcm} {amp} 2e9 0 0 180)
RSRC_P SRC_P INP 50
RSRC_N SRC_N INN 50
VD2_P  D2_SRC_P 0 SIN({vcm} {amp} 1e9 0 0 0)
VD2_N  D2_SRC_N 0 SIN({vcm} {amp} 1e9 0 0 180)
RD2_P  D2_SRC_P D2P 50
RD2_N  D2_SRC_N D2N 50

* ==============================================================================
* Converters and their loads
* ==============================================================================
* phase: spine buffer and spine, 200 fF at nominal
XPHASE VDD_PHASE VSS INP INN PHASE_OUT cml2cmos
XBUF   VDD_LOAD  VSS PHASE_OUT NEAR spinebuf
RSPINE NEAR FAR sky130_fd_pr__res_generic_m4 w=1 l=500
XCSPINE FAR VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85

* D2: clock input of the first TSPC stage, estimated at 6 fF
XD2 VDD_D2 VSS D2P D2N D2_OUT cml2cmos
XCTSPC D2_OUT VSS sky130_fd_pr__cap_mim_m3_1 w=1.6 l=1.6

.control
set num_threads=1
option method=trap

* ==============================================================================
* Input load on the divider at 2 GHz
* ==============================================================================
op
echo "v_gate_v         = $&v(xphase.gate_p)"
ac lin 1 2e9 2e9
let c_in_ff = 1e15*imag((v(src_p) - v(inp))/50/v(inp))/(2*pi*2e9)
echo "c_in_ff          = $&c_in_ff"

* ==============================================================================
* Transient over common mode and swing
* ==============================================================================
foreach swing 0.25 0.5
  foreach cm 0.9 1.2 1.5
    alterparam vcm=$cm
    alterparam amp=$swing
    reset
    tran 2.5p 14n
    let vsup = v(vdd_phase)[0]
    let vhalf = vsup/2
    let v20 = 0.2*vsup
    let v80 = 0.8*vsup

    * 2 GHz phase over ten periods
    meas tran p_start when v(phase_out)=$&vhalf rise=1 td=6n
    meas tran p_stop  when v(phase_out)=$&vhalf rise=11 td=6n
    meas tran p_fall  when v(phase_out)=$&vhalf fall=1 td=$&p_start
    let duty_phase_pct = 100*(p_fall - p_start)/((p_stop - p_start)/10)
    meas tran p_max max v(phase_out) from=$&p_start to=$&p_stop
    meas tran p_min min v(phase_out) from=$&p_start to=$&p_stop
    let swing_phase_v = p_max - p_min
    meas tran p20 when v(phase_out)=$&v20 rise=1 td=$&p_start
    meas tran p80 when v(phase_out)=$&v80 rise=1 td=$&p20
    let rise_phase_ps = 1e12*(p80 - p20)
    meas tran i_phase avg i(vsup_phase) from=$&p_start to=$&p_stop
    let p_phase_mw = -1e3*i_phase*vsup

    * 1 GHz D2 over five periods
    meas tran d_start when v(d2_out)=$&vhalf rise=1 td=6n
    meas tran d_stop  when v(d2_out)=$&vhalf rise=6 td=6n
    meas tran d_fall  when v(d2_out)=$&vhalf fall=1 td=$&d_start
    let duty_d2_pct = 100*(d_fall - d_start)/((d_stop - d_start)/5)
    meas tran d_max max v(d2_out) from=$&d_start to=$&d_stop
    meas tran d_min min v(d2_out) from=$&d_start to=$&d_stop
    let swing_d2_v = d_max - d_min
    meas tran i_d2 avg i(vsup_d2) from=$&d_start to=$&d_stop
    let p_d2_mw = -1e3*i_d2*vsup

    echo "amp_v            = $swing"
    echo "vcm_v            = $cm"
    echo "duty_phase_pct   = $&duty_phase_pct"
    echo "swing_phase_v    = $&swing_phase_v"
    echo "rise_phase_ps    = $&rise_phase_ps"
    echo "p_phase_mw       = $&p_phase_mw"
    echo "duty_d2_pct      = $&duty_d2_pct"
    echo "swing_d2_v       = $&swing_d2_v"
    echo "p_d2_mw          = $&p_d2_mw"
  end
end
.endc
.end

cp_tb charge pump testbench
* ------------------------------------------------------------------------------
* cp_tb.spice    charge pump current, matching, charge and step
* ------------------------------------------------------------------------------

.include ../build/corner/tt.spice
.include ../spice/cp.spice

* ==============================================================================
* Settings
* ==============================================================================

.param trim     = 8
.param up_level = 0
.param dn_level = 0
.param up_amp   = 0
.param dn_amp   = 0
.param enable   = 1
.param rate     = 0
.param hold     = 0.5
.param period   = 8n
.param width    = 200p
.param edge     = 30p
.param delay    = 2n
.param step     = 0
.param step_at  = 20n
.param ramp     = 1n

.param bit3 = {floor(trim/8)}
.param bit2 = {floor(trim/4) - 2*floor(trim/8)}
.param bit1 = {floor(trim/2) - 2*floor(trim/4)}
.param bit0 = {trim - 2*floor(trim/2)}

* ==============================================================================
* Supplies and reference
* ==============================================================================

Vsupply  VDD    0 {vdd}
Vdriver  VDRV   0 {vdd}
Iref     VDD    IREF 10u

* ==============================================================================
* PFD outputs through two inverters
* ==============================================================================

.subckt driver_inv in out supply
Xn out in 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xp out in supply supply sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends driver_inv

Vup_src  UP_SRC  0 dc {vdd*up_level}     pulse({vdd*up_level} {vdd*(up_level+up_amp)} {delay} {edge} {edge} {width} {period})
Vupb_src UPB_SRC 0 dc {vdd*(1-up_level)} pulse({vdd*(1-up_level)} {vdd*(1-up_level-up_amp)} {delay} {edge} {edge} {width} {period})
Vdn_src  DN_SRC  0 dc {vdd*dn_level}     pulse({vdd*dn_level} {vdd*(dn_level+dn_amp)} {delay} {edge} {edge} {width} {period})
Vdnb_src DNB_SRC 0 dc {vdd*(1-dn_level)} pulse({vdd*(1-dn_level)} {vdd*(1-dn_level-dn_amp)} {delay} {edge} {edge} {width} {period})

Rup_src  UP_SRC  UP_IN  50
Rupb_src UPB_SRC UPB_IN 50
Rdn_src  DN_SRC  DN_IN  50
Rdnb_src DNB_SRC DNB_IN 50

Xup1  UP_IN  UP_MID  VDRV driver_inv
Xup2  UP_MID UP      VDRV driver_inv
Xupb1 UPB_IN UPB_MID VDRV driver_inv
Xupb2 UPB_MID UPB    VDRV driver_inv
Xdn1  DN_IN  DN_MID  VDRV driver_inv
Xdn2  DN_MID DN      VDRV driver_inv
Xdnb1 DNB_IN DNB_MID VDRV driver_inv
Xdnb2 DNB_MID DNB    VDRV driver_inv

* ==============================================================================
* Static controls
* ==============================================================================

Vtrim3  TRIM3 0 {vdd*bit3}
Vtrim2  TRIM2 0 {vdd*bit2}
Vtrim1  TRIM1 0 {vdd*bit1}
Vtrim0  TRIM0 0 {vdd*bit0}
Venable CP_EN 0 {vdd*enable}
Vrate   RATE  0 {vdd*rate}

* ==============================================================================
* Control node
* ==============================================================================

* The held node stands in for the filter. i(Vhold) is the current into VCTL.
* In a transient the node steps by STEP volts, centred on the hold level.
Vhold    HOLD 0 dc {vdd*hold} pwl(0 {vdd*hold-step/2} {step_at} {vdd*hold-step/2} {step_at+ramp} {vdd*hold+step/2})
Rhold    HOLD VCTL 10
Cwire    VCTL 0 20f

* ==============================================================================
* Pump
* ==============================================================================

Xpump VDD 0 UP UPB DN DNB TRIM3 TRIM2 TRIM1 TRIM0 CP_EN IREF VCTL RATE cp

.control
set num_threads=1
option method=trap
option noinit

* sweep 0.2*VDD to 0.8*VDD in 30 steps, index 5 is 0.3*VDD and 25 is 0.7*VDD
op
let supply = v(VDD)
let low    = 0.2*supply
let high   = 0.8*supply
let step   = 0.02*supply
let middle = 0.5*supply
set supply_v = "$&supply"
set low_v    = "$&low"
set high_v   = "$&high"
set step_v   = "$&step"
set middle_v = "$&middle"
echo "supply_v = $supply_v"

* ==============================================================================
* Current, compliance and mismatch against VCTL
* ==============================================================================

foreach code 0 8 15
  alterparam trim = $code
  alterparam enable = 1
  alterparam up_level = 1
  alterparam dn_level = 0
  reset
  dc Vhold $low_v $high_v $step_v
  let sink = -i(Vhold)
  set sink_list = ( $&sink )
  alterparam up_level = 0
  alterparam dn_level = 1
  reset
  dc Vhold $low_v $high_v $step_v
  let source = i(Vhold)
  let sink = vector(31)
  let index = 0
  foreach value $sink_list
    let sink[index] = $value
    let index = index + 1
  end
  let sink_mid   = sink[15]
  let source_mid = source[15]
  let sink_err   = vecmax(abs(sink/sink_mid - 1))*100
  let source_err = vecmax(abs(source/source_mid - 1))*100
  let average    = (sink_mid + source_mid)/2
  let mismatch   = (source - sink)/average*100
  let window     = mismatch[5,25]
  let mismatch_max = vecmax(abs(window))
  let sink_ua     = sink_mid*1e6
  let source_ua   = source_mid*1e6
  let sink_lo_ua  = sink[0]*1e6
  let sink_hi_ua  = sink[30]*1e6
  let source_lo_ua = source[0]*1e6
  let source_hi_ua = source[30]*1e6
  echo "trim = $code"
  echo "  i_sink_mid_ua        = $&sink_ua"
  echo "  i_source_mid_ua      = $&source_ua"
  echo "  i_sink_at_0p2_ua     = $&sink_lo_ua"
  echo "  i_sink_at_0p8_ua     = $&sink_hi_ua"
  echo "  i_source_at_0p2_ua   = $&source_lo_ua"
  echo "  i_source_at_0p8_ua   = $&source_hi_ua"
  echo "  sink_compliance_pct  = $&sink_err"
  echo "  source_compliance_pct = $&source_err"
  echo "  mismatch_max_pct     = $&mismatch_max"
  let mm3 = mismatch[5]
  let mm5 = mismatch[15]
  let mm7 = mismatch[25]
  echo "  mismatch_at_0p3_pct  = $&mm3"
  echo "  mismatch_at_0p5_pct  = $&mm5"
  echo "  mismatch_at_0p7_pct  = $&mm7"
end

* ==============================================================================
* Disabled pump
* ==============================================================================

alterparam trim = 15
alterparam enable = 0
alterparam up_level = 1
alterparam dn_level = 0
reset
dc Vhold $low_v $high_v $step_v
let off_up = vecmax(abs(i(Vhold)))
set off_up_v = "$&off_up"
alterparam up_level = 0
alterparam dn_level = 1
reset
dc Vhold $low_v $high_v $step_v
let off_dn = vecmax(abs(i(Vhold)))
set off_dn_v = "$&off_dn"
alterparam up_level = 1
alterparam dn_level = 1
reset
dc Vhold $low_v $high_v $step_v
let off_both = vecmax(abs(i(Vhold)))
let off_worst = $off_up_v
if $off_dn_v > off_worst
  let off_worst = $off_dn_v
end
if off_both > off_worst
  let off_worst = off_both
end
let off_na = off_worst*1e9
echo "off_current_na = $&off_na"

* ==============================================================================
* Charge per 200 ps pulse at 0.5*VDD
* ==============================================================================

alterparam enable = 1
alterparam up_level = 0
alterparam dn_level = 0

foreach code 0 8 15
  alterparam trim = $code
  alterparam up_amp = 1
  alterparam dn_amp = 0
  reset
  tran 5p 18n 0 5p
  meas tran q_up integ i(Vhold) from=9n to=17n
  set q_up_v = "$&q_up"
  alterparam up_amp = 0
  alterparam dn_amp = 1
  reset
  tran 5p 18n 0 5p
  meas tran q_dn integ i(Vhold) from=9n to=17n
  set q_dn_v = "$&q_dn"
  alterparam up_amp = 1
  alterparam dn_amp = 1
  reset
  tran 5p 18n 0 5p
  meas tran q_both integ i(Vhold) from=9n to=17n
  meas tran supply_avg avg i(Vsupply) from=9n to=17n
  let q_up_fc   = $q_up_v*1e15
  let q_dn_fc   = $q_dn_v*1e15
  let q_both_fc = q_both*1e15
  let power_mw  = -supply_avg*$supply_v*1e3
  echo "trim = $code"
  echo "  q_up_pulse_fc        = $&q_up_fc"
  echo "  q_dn_pulse_fc        = $&q_dn_fc"
  echo "  q_up_and_dn_fc       = $&q_both_fc"
  echo "  p_pump_mw            = $&power_mw"
end

* idle node excursion during a lone UP pulse
alterparam trim = 15
alterparam up_amp = 1
alterparam dn_amp = 0
reset
tran 5p 18n 0 5p
let excursion = v(Xpump.IDLE) - v(VCTL)
meas tran idle_dev_max max excursion from=9n to=17n
meas tran idle_dev_min min excursion from=9n to=17n
let idle_mv = abs(idle_dev_max)*1e3
if abs(idle_dev_min)*1e3 > idle_mv
  let idle_mv = abs(idle_dev_min)*1e3
end
echo "idle_excursion_mv = $&idle_mv"

* ==============================================================================
* Current after a VCTL step at TRIM=15
* ==============================================================================

* Settling counts from the end of the 1 ns ramp to the last time the current
* leaves 1 % of its value 100 ns later. The largest error is taken from 0.5 ns
* after the ramp, past the charging of the switch drains. With UP and DN both high the net
* current is the mismatch itself, given in percent of the sink current.
alterparam trim = 15
alterparam up_amp = 0
alterparam dn_amp = 0
foreach size 0.1 0.3
  alterparam step = $size
  foreach mode 1 2 3
    if $mode = 1
      set mode_name = sink
      alterparam up_level = 1
      alterparam dn_level = 0
    end
    if $mode = 2
      set mode_name = source
      alterparam up_level = 0
      alterparam dn_level = 1
    end
    if $mode = 3
      set mode_name = both
      alterparam up_level = 1
      alterparam dn_level = 1
    end
    reset
    tran 10p 125n 0 50p
    let current = i(Vhold)
    if $mode = 1
      let current = -i(Vhold)
    end
    meas tran settled avg current from=118n to=124n
    if $mode = 1
      set icp_v = "$&settled"
    end
    let full_scale = abs(settled)
    if $mode = 3
      let full_scale = $icp_v
    end
    let error = abs(current - settled)/full_scale*100
    meas tran error_max max error from=21.5n to=124n
    let settle_ns = 0
    if error_max > 1
      meas tran last_out when error=1 fall=last from=21n to=124n
      let settle_ns = (last_out - 21n)*1e9
    end
    let settled_ua = settled*1e6
    echo "step = $size V, $mode_name"
    echo "  i_settled_ua         = $&settled_ua"
    echo "  error_after_0p5ns_pct = $&error_max"
    echo "  t_settle_1pct_ns     = $&settle_ns"
  end
end
alterparam step = 0
alterparam up_level = 0
alterparam dn_level = 0
.endc

.end

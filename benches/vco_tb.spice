vco_tb: LC oscillator tuning curves, swing and supply power
* ------------------------------------------------------------------------------
* vco_tb.spice    oscillator bank, tuning linearity and power
* ------------------------------------------------------------------------------
.include ../build/corner/tt.spice
.include ../spice/vco.spice
.include ../spice/coil.spice

.csparam supply = {vdd}
.options method=trap
.save v(outp) v(outn) v(ct) i(vsupply) i(vpin) i(vsense)

* ==============================================================================
* Supply
* ==============================================================================
Vsupply   vdd_src   0         {vdd}
Rsupply   vdd_src   vdd       0.2

* ==============================================================================
* Bias copy
* ==============================================================================
* The bias block sources a VDD/R copy into IB, so a kit resistor sets the
* reference here and a controlled source mirrors it at the boundary.
Vbias     vdd_bias  0         {vdd}
Vsense    vdd_bias  ref       0
Xref      ref       0         0   sky130_fd_pr__res_high_po w=0.35 l=36
Fbias     vdd_bias  ib        Vsense 1

* ==============================================================================
* Control voltage and band code
* ==============================================================================
* VCTL comes through the filter's series resistance onto an estimate of C2.
* Vramp stays at zero for the tuning curves and adds a 5 mV/ns ramp for the
* capacitance runs.
Vcontrol  ctl_src   ctl_step  dc 0.9
Vramp     ctl_step  0         pulse(0 0 15n 5n 5n 100n 200n)
Rcontrol  ctl_src   ctl_node  100
Ccontrol  ctl_node  0         0.5p
Vpin      ctl_node  vctl      0

Vband3    band3     0         dc 0
Vband2    band2     0         dc 0
Vband1    band1     0         dc 0
Vband0    band0     0         dc 0

* ==============================================================================
* Oscillator, coil and divider input load
* ==============================================================================
Xvco      vdd 0 ct outp outn vctl band3 band2 band1 band0 ib vco
Xcoil     outp outn ct 0 coil
Cloadp    outp      0         25f
Cloadn    outn      0         25f

* start-up kick
.ic v(outp)=0.7 v(outn)=0.5

.control
set num_threads=1

* ==============================================================================
* Result storage
* ==============================================================================
setplot new
set curplottitle = results
set results = $curplot
compose codes values 0 4 7 8 11 15
let nbands = length(codes)
let npoints = 9
* V_L, the lock span V_L + 0.09 V to V_L + 0.60 V in six steps, V_H
compose offsets values 0 0.09 0.175 0.26 0.345 0.43 0.515 0.60 0
let offsets[8] = 0.4*supply
let freq = vector(nbands*npoints)*0
let ampl = vector(nbands*npoints)*0
let cmode = vector(nbands*npoints)*0
let power = vector(nbands*npoints)*0
let cvctl = vector(3)*0
let ibias = 0

* ==============================================================================
* Tuning curves
* ==============================================================================
* The varactor gates settle through their bias resistors in about 6 ns, so the
* frequency is taken over 32 cycles after 19.5 ns.
let b = 0
while b < nbands
  let code = codes[b]
  let bit3 = floor(code/8)
  let bit2 = floor((code - 8*bit3)/4)
  let bit1 = floor((code - 8*bit3 - 4*bit2)/2)
  let bit0 = code - 8*bit3 - 4*bit2 - 2*bit1
  alter vband3 dc = bit3*supply
  alter vband2 dc = bit2*supply
  alter vband1 dc = bit1*supply
  alter vband0 dc = bit0*supply
  let k = 0
  while k < npoints
    let idx = b*npoints + k
    alter vcontrol dc = 0.3*supply + offsets[k]
    tran 5p 30n

    let diff = v(outp) - v(outn)
    meas tran t_first when diff=0 rise=1 from=19.5n
    meas tran t_last when diff=0 rise=33 from=19.5n
    meas tran d_max max diff from=25n to=30n
    meas tran d_min min diff from=25n to=30n
    let common = (v(outp) + v(outn))/2
    meas tran cm_avg avg common from=t_first to=t_last
    meas tran i_supply avg i(vsupply) from=t_first to=t_last
    meas tran i_bias avg i(vsense) from=t_first to=t_last
    let f_ghz = 32/(t_last - t_first)/1e9
    let amp_vpk = (d_max - d_min)/2
    let p_mw = -i_supply*supply*1000
    set f_value = "$&f_ghz"
    set a_value = "$&amp_vpk"
    set c_value = "$&cm_avg"
    set p_value = "$&p_mw"
    set i_value = "$&i_bias"

    set tranplot = $curplot
    setplot $results
    destroy $tranplot
    let freq[idx] = $f_value
    let ampl[idx] = $a_value
    let cmode[idx] = $c_value
    let power[idx] = $p_value
    let ibias = $i_value*1e6
    let vctl_v = 0.3*supply + offsets[k]
    let fr = freq[idx]
    let am = ampl[idx]
    let cm = cmode[idx]
    let pw = power[idx]
    echo "band = $&code  vctl_v = $&vctl_v  f_ghz = $&fr  amp_vpk = $&am  cm_v = $&cm  p_mw = $&pw"
    let k = k + 1
  end
  let b = b + 1
end

* ==============================================================================
* Capacitance on VCTL
* ==============================================================================
* Band 8 at three control points. The pin current is averaged over 40 whole
* oscillator cycles, flat and then on the ramp, so the 2f ripple cancels. The
* ramp window is centred 0.13 V above the set point.
* Both windows open after the varactor gates have settled through their bias
* resistors (time constant 6 ns), so the full low-frequency capacitance is seen,
* as inside the loop bandwidth.
alter vband3 dc = supply
alter vband2 dc = 0
alter vband1 dc = 0
alter vband0 dc = 0
alter @vramp[pulse] = [ 0 0.2 29n 40n 5n 100n 200n ]
let k = 0
while k < 3
  alter vcontrol dc = (0.3 + 0.2*k)*supply
  tran 2p 61n
  let diff = v(outp) - v(outn)
  meas tran t_flat1 when diff=0 rise=1 from=18n
  meas tran t_flat2 when diff=0 rise=41 from=18n
  meas tran t_ramp1 when diff=0 rise=1 from=50n
  meas tran t_ramp2 when diff=0 rise=41 from=50n
  meas tran i_flat avg i(vpin) from=t_flat1 to=t_flat2
  meas tran i_ramp avg i(vpin) from=t_ramp1 to=t_ramp2
  let c_ff = (i_ramp - i_flat)/5e6*1e15
  set c_value = "$&c_ff"
  set tranplot = $curplot
  setplot $results
  destroy $tranplot
  let cvctl[k] = $c_value
  let k = k + 1
end

* ==============================================================================
* Summary
* ==============================================================================
let window = 0.4*supply
let kvco = vector(nbands)*0
let kvco_tan_min = 1e9
let kvco_tan_max = 0
let dev_max_pct = 0
let b = 0
while b < nbands
  let top = freq[b*npoints]
  let bottom = freq[b*npoints + npoints - 1]
  let kvco[b] = (top - bottom)/window*1000
  let kb = kvco[b]
  let tan_min = 1e9
  let tan_max = 0
  let k = 1
  while k < npoints - 2
    let slope = (freq[b*npoints + k] - freq[b*npoints + k + 1])/(offsets[k + 1] - offsets[k])*1000
    if slope < tan_min
      let tan_min = slope
    end
    if slope > tan_max
      let tan_max = slope
    end
    let k = k + 1
  end
  if tan_min < kvco_tan_min
    let kvco_tan_min = tan_min
  end
  if tan_max > kvco_tan_max
    let kvco_tan_max = tan_max
  end
  let dev_low = (tan_min/kb - 1)*100
  let dev_high = (tan_max/kb - 1)*100
  if abs(dev_low) > dev_max_pct
    let dev_max_pct = abs(dev_low)
  end
  if dev_high > dev_max_pct
    let dev_max_pct = dev_high
  end
  let code = codes[b]
  echo "band = $&code  f_top_ghz = $&top  f_bottom_ghz = $&bottom  kvco_mhz_v = $&kb  tan_min_mhz_v = $&tan_min  tan_max_mhz_v = $&tan_max  dev_low_pct = $&dev_low  dev_high_pct = $&dev_high"
  let b = b + 1
end

* Adjacent bands 7 and 8 are measured, the rest use the mean step of their pair.
let step78 = freq[3*npoints] - freq[2*npoints]
let overlap_78_pct = (freq[2*npoints] - freq[3*npoints + npoints - 1])/step78*100
let overlap_min_pct = overlap_78_pct
let b = 0
while b < nbands - 1
  let span = codes[b + 1] - codes[b]
  let step = (freq[(b + 1)*npoints] - freq[b*npoints])/span
  let range_low = freq[b*npoints] - freq[b*npoints + npoints - 1]
  let range_high = freq[(b + 1)*npoints] - freq[(b + 1)*npoints + npoints - 1]
  let share = (range_low/step - 1)*100
  if share < overlap_min_pct
    let overlap_min_pct = share
  end
  let share = (range_high/step - 1)*100
  if share < overlap_min_pct
    let overlap_min_pct = share
  end
  let b = b + 1
end

* VCTL at 4.000 GHz in bands 7 and 8, linear between points
let vctl_4g = vector(2)*0
let b = 2
while b < 4
  let k = 0
  while k < npoints - 1
    let f_a = freq[b*npoints + k]
    let f_b = freq[b*npoints + k + 1]
    if (f_a >= 4.0) & (f_b < 4.0)
      let vctl_4g[b - 2] = 0.3*supply + offsets[k] + (offsets[k + 1] - offsets[k])*(f_a - 4.0)/(f_a - f_b)
    end
    let k = k + 1
  end
  let b = b + 1
end

let f_low_ghz = freq[npoints - 1]
let f_high_ghz = freq[(nbands - 1)*npoints]
let kvco_min_mhz_v = vecmin(kvco)
let kvco_max_mhz_v = vecmax(kvco)
let amp_min_vpk = vecmin(ampl)
let amp_max_vpk = vecmax(ampl)
let cm_min_v = vecmin(cmode)
let cm_max_v = vecmax(cmode)
let p_mw = mean(power)
let p_max_mw = vecmax(power)
let vctl_4g_band7_v = vctl_4g[0]
let vctl_4g_band8_v = vctl_4g[1]
let c_vctl_low_ff = cvctl[0]
let c_vctl_mid_ff = cvctl[1]
let c_vctl_high_ff = cvctl[2]
echo "f_low_ghz = $&f_low_ghz"
echo "f_high_ghz = $&f_high_ghz"
echo "overlap_78_pct = $&overlap_78_pct"
echo "overlap_min_pct = $&overlap_min_pct"
echo "kvco_min_mhz_v = $&kvco_min_mhz_v"
echo "kvco_max_mhz_v = $&kvco_max_mhz_v"
echo "kvco_tan_min_mhz_v = $&kvco_tan_min"
echo "kvco_tan_max_mhz_v = $&kvco_tan_max"
echo "kvco_dev_max_pct = $&dev_max_pct"
echo "vctl_4g_band7_v = $&vctl_4g_band7_v"
echo "vctl_4g_band8_v = $&vctl_4g_band8_v"
echo "amp_min_vpk = $&amp_min_vpk"
echo "amp_max_vpk = $&amp_max_vpk"
echo "cm_min_v = $&cm_min_v"
echo "cm_max_v = $&cm_max_v"
echo "c_vctl_low_ff = $&c_vctl_low_ff"
echo "c_vctl_mid_ff = $&c_vctl_mid_ff"
echo "c_vctl_high_ff = $&c_vctl_high_ff"
echo "ib_ua = $&ibias"
echo "p_mw = $&p_mw"
echo "p_max_mw = $&p_max_mw"
.endc
.end

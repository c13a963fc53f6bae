lpf testbench: filter impedance, preset steps, tap ratios, off leakage
* ------------------------------------------------------------------------------
* lpf_tb.spice    loop filter impedance, preset settling and leakage
* ------------------------------------------------------------------------------

.include ../build/corner/tt.spice
.include ../spice/lpf.spice

* ==============================================================================
* Supplies
* ==============================================================================

Vdd    vdd    0 {vdd}
Vdrv   vdrv   0 {vdd}

* ==============================================================================
* Preset drive
* ==============================================================================

* EN high from the start, released at 8 us while V_H is selected
Ven    en_src  0 pulse({vdd} 0 8u 30p 30p 10u 20u)
Vsel   sel_src 0 pulse(0 {vdd} 0.5u 30p 30p 2.5u 5u)
Rdrive_en  en_src  en_in  50
Rdrive_sel sel_src sel_in 50

.subckt inverter in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends inverter

Xen1  en_in  en_mid  vdrv 0 inverter
Xen2  en_mid en      vdrv 0 inverter
Xsel1 sel_in sel_mid vdrv 0 inverter
Xsel2 sel_mid sel    vdrv 0 inverter

* ==============================================================================
* Filter under preset
* ==============================================================================

X1 vdd 0 vctl en sel lpf

* varactors, pump and wiring on VCTL, the rest of the 0.53 pF
Xload vctl 0 sky130_fd_pr__cap_mim_m3_1 w=10.5 l=10.5

* ==============================================================================
* Filter under probe
* ==============================================================================

* Second copy with the ladder off, driven at VCTL for impedance and leakage.
Vprobe  vctl2    0 dc 0.9 ac 1
Ven2    en2_src  0 0
Vsel2   sel2_src 0 0
Xen3  en2_src en2_mid  vdrv 0 inverter
Xen4  en2_mid en2      vdrv 0 inverter
Xsel3 sel2_src sel2_mid vdrv 0 inverter
Xsel4 sel2_mid sel2     vdrv 0 inverter
X2 vdrv 0 vctl2 en2 sel2 lpf

.control
set num_threads=1
option noinit

* ==============================================================================
* Impedance at VCTL, ladder off
* ==============================================================================

* At 100 MHz the C1 branch is R alone and the susceptance is C2.
ac dec 1 1k 100meg
let y          = -i(vprobe)
let c_total_pf = imag(y[0]) / (2 * pi * 1e3) * 1e12
let r_kohm     = 1e-3 / real(y[5])
let c2_pf      = imag(y[5]) / (2 * pi * 1e8) * 1e12
let c1_pf      = c_total_pf - c2_pf
let f_zero_mhz = 1e-6 / (2 * pi * r_kohm * 1e3 * c1_pf * 1e-12)
let f_pole_mhz = f_zero_mhz * c_total_pf / c2_pf
let c1_over_c2 = c1_pf / c2_pf

echo "r_kohm       = $&r_kohm"
echo "c1_pf        = $&c1_pf"
echo "c2_pf        = $&c2_pf"
echo "c_total_pf   = $&c_total_pf"
echo "c1_over_c2   = $&c1_over_c2"
echo "f_zero_mhz   = $&f_zero_mhz"
echo "f_pole_mhz   = $&f_pole_mhz"

* ==============================================================================
* Off leakage at VCTL, both selections
* ==============================================================================

dc vprobe 0.3 1.5 0.05
let leak_sel_low = abs(i(vprobe))
let i_leak_sel_low_na = vecmax(leak_sel_low) * 1e9
echo "i_leak_sel_low_na  = $&i_leak_sel_low_na"
let supply = v(vdrv)[0]
alter vsel2 dc = $&supply
dc vprobe 0.3 1.5 0.05
let leak_sel_high = abs(i(vprobe))
let i_leak_sel_high_na = vecmax(leak_sel_high) * 1e9
echo "i_leak_sel_high_na = $&i_leak_sel_high_na"

* ==============================================================================
* Preset steps and release
* ==============================================================================

tran 1n 9u 0 5n
let err_high      = abs(v(x1.czero) - v(x1.taph))
let err_low       = abs(v(x1.czero) - v(x1.tapl))
let err_high_vctl = abs(v(vctl) - v(x1.taph))
let err_low_vctl  = abs(v(vctl) - v(x1.tapl))

meas tran t_up_s        when err_high=0.002      fall=last from=0.5u to=3u
meas tran t_down_s      when err_low=0.002       fall=last from=3u   to=5.5u
meas tran t_up_vctl_s   when err_high_vctl=0.002 fall=last from=0.5u to=3u
meas tran t_down_vctl_s when err_low_vctl=0.002  fall=last from=3u   to=5.5u
let settle_up_us        = (t_up_s - 0.5u) * 1e6
let settle_down_us      = (t_down_s - 3u) * 1e6
let settle_up_vctl_us   = (t_up_vctl_s - 0.5u) * 1e6
let settle_down_vctl_us = (t_down_vctl_s - 3u) * 1e6

meas tran v_low_v    find v(x1.tapl) at=5.4u
meas tran v_high_v   find v(x1.taph) at=7.9u
meas tran v_supply_v find v(vdd)     at=7.9u
let ratio_low          = v_low_v / v_supply_v
let ratio_high         = v_high_v / v_supply_v
let ratio_low_err_pct  = (ratio_low / 0.3 - 1) * 100
let ratio_high_err_pct = (ratio_high / 0.7 - 1) * 100

meas tran vctl_held_v     find v(vctl) at=7.99u
meas tran vctl_released_v find v(vctl) at=9u
let release_step_mv = (vctl_released_v - vctl_held_v) * 1e3

meas tran i_on_a  avg i(vdd) from=7u   to=7.9u
meas tran i_off_a avg i(vdd) from=8.5u to=9u
let i_ladder_ua = -i_on_a * 1e6
let p_on_uw     = -i_on_a * v_supply_v * 1e6
let p_off_nw    = -i_off_a * v_supply_v * 1e9

echo "settle_up_us        = $&settle_up_us"
echo "settle_down_us      = $&settle_down_us"
echo "settle_up_vctl_us   = $&settle_up_vctl_us"
echo "settle_down_vctl_us = $&settle_down_vctl_us"
echo "ratio_low           = $&ratio_low"
echo "ratio_high          = $&ratio_high"
echo "ratio_low_err_pct   = $&ratio_low_err_pct"
echo "ratio_high_err_pct  = $&ratio_high_err_pct"
echo "release_step_mv     = $&release_step_mv"
echo "i_ladder_ua         = $&i_ladder_ua"
echo "p_on_uw             = $&p_on_uw"
echo "p_off_nw            = $&p_off_nw"
.endc

.end

quaddiv testbench: 4 GHz division, quadrature, window and free-running rate
* ------------------------------------------------------------------------------
* quaddiv_tb.spice    quaddiv division, window, free run, power
* ------------------------------------------------------------------------------

.include ../build/corner/tt.spice
.include ../spice/quaddiv.spice

* ==============================================================================
* Supply, bias and clock
* ==============================================================================

.param fclock=4e9 amplitude=0.4 tankcm=0.6
* IB_DIV follows VDD/R of res_high_po, 50 uA at tt
.param ibias={50u*vdd/1.8*325/sw_sky130_fd_pr__res_high_po_rs}

Vdd vdd 0 {vdd}
Ibias 0 ib_div {ibias}

* Tank model: 0.4 V peak a side on 0.6 V, 50 Ohm a side
Vckp sourcep 0 dc {tankcm} sin({tankcm} {amplitude} {fclock})
Vckn sourcen 0 dc {tankcm} sin({tankcm} {-amplitude} {fclock})
Rckp sourcep ckp 50
Rckn sourcen ckn 50

Xdut vdd 0 ckp ckn i ib q qb d2p d2n ib_div quaddiv

* ==============================================================================
* Loads
* ==============================================================================

* cml2cmos input 15 fF plus 8 fF of phase wiring
Cloadi  i   0 23f
Cloadib ib  0 23f
Cloadq  q   0 23f
Cloadqb qb  0 23f
* cml2cmos input 15 fF plus 5 fF of wiring
Cloadd2p d2p 0 20f
Cloadd2n d2n 0 20f

* Break the symmetry of the operating point so the divider starts one way.
.ic v(i)=1.2 v(ib)=0.8

.control
set num_threads=1
option method=trap

* ==============================================================================
* 4 GHz run
* ==============================================================================

tran 1.25p 20n 0 1.25p
let di = v(i) - v(ib)
let dq = v(q) - v(qb)
let dd2 = v(d2p) - v(d2n)
meas tran ti_a when di=0 rise=20
meas tran ti_b when di=0 rise=36
meas tran tq_a when dq=0 rise=20
meas tran tq_b when dq=0 rise=36
meas tran td2_a when dd2=0 rise=10
meas tran td2_b when dd2=0 rise=18
let f_i_ghz = 16 / (ti_b - ti_a) / 1e9
let f_q_ghz = 16 / (tq_b - tq_a) / 1e9
let f_d2_ghz = 8 / (td2_b - td2_a) / 1e9
let q_lag_deg = (tq_a - ti_a) * f_i_ghz * 1e9 * 360
print f_i_ghz f_q_ghz f_d2_ghz q_lag_deg

meas tran i_max_v max v(i) from=10n to=20n
meas tran i_min_v min v(i) from=10n to=20n
meas tran i_cm_v avg v(i) from=10n to=20n
meas tran q_max_v max v(q) from=10n to=20n
meas tran q_min_v min v(q) from=10n to=20n
meas tran q_cm_v avg v(q) from=10n to=20n
meas tran d2_max_v max v(d2p) from=10n to=20n
meas tran d2_min_v min v(d2p) from=10n to=20n
meas tran d2_cm_v avg v(d2p) from=10n to=20n
meas tran clock_max_v max v(xdut.clockm) from=10n to=20n
meas tran clock_min_v min v(xdut.clockm) from=10n to=20n
meas tran clock2_max_v max v(xdut.clock2m) from=10n to=20n
meas tran clock2_min_v min v(xdut.clock2m) from=10n to=20n
meas tran idd_avg avg i(Vdd) from=10n to=20n
let p_mw = -idd_avg * mean(v(vdd)) * 1e3
print p_mw
let switchbias1_v = mean(v(xdut.switchbias1))
let switchbias2_v = mean(v(xdut.switchbias2))
let gatebias_v = mean(v(xdut.gatebias))
print switchbias1_v switchbias2_v gatebias_v

* ==============================================================================
* Window sweep
* ==============================================================================

foreach fin 3.4e9 3.7e9 4.0e9 4.3e9 4.6e9
  alter @vckp[sin] = [ 0.6 0.4 $fin ]
  alter @vckn[sin] = [ 0.6 -0.4 $fin ]
  tran 1.25p 12n 0 1.25p
  let di = v(i) - v(ib)
  let dd2 = v(d2p) - v(d2n)
  meas tran ti_a when di=0 td=6n rise=1
  meas tran ti_b when di=0 td=6n rise=9
  meas tran td2_a when dd2=0 td=6n rise=1
  meas tran td2_b when dd2=0 td=6n rise=5
  let fin_ghz = $fin / 1e9
  let ratio_i = fin_ghz / (8 / (ti_b - ti_a) / 1e9)
  let ratio_d2 = fin_ghz / (4 / (td2_b - td2_a) / 1e9)
  let divide_ok = (abs(ratio_i - 2) lt 0.01) and (abs(ratio_d2 - 4) lt 0.02)
  print fin_ghz ratio_i ratio_d2 divide_ok
end

* ==============================================================================
* Free run, clock at DC
* ==============================================================================

alter @vckp[sin] = [ 0.6 0 4e9 ]
alter @vckn[sin] = [ 0.6 0 4e9 ]
tran 1.25p 12n 0 1.25p
let di = v(i) - v(ib)
meas tran free_swing_v pp di from=6n to=12n
meas tran tf_a when di=0 td=6n rise=1
meas tran tf_b when di=0 td=6n rise=5
* A divider that settles to a static balance gives no free-running rate.
if free_swing_v > 0.2
  let f_free_ghz = 4 / (tf_b - tf_a) / 1e9
else
  let f_free_ghz = 0
end
let f_free_input_ghz = 2 * f_free_ghz
print free_swing_v f_free_ghz f_free_input_ghz
.endc

.end

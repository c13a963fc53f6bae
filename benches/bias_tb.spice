bias_tb
* ------------------------------------------------------------------------------
* bias_tb.spice    bias start-up, currents, compliance and power-down
* ------------------------------------------------------------------------------

.include ../build/corner/tt.spice
.include ../spice/bias.spice

* ==============================================================================
* Supply and power-down
* ==============================================================================

* 10 us ramp
Vsupply supply 0 PWL(0 0 10u {vdd})
Rsupply supply vdd 1
Vlevel level 0 {vdd}

* PD high from 40 us to 60 us
Vpd pdsource 0 PWL(0 0 40u 0 40.001u {vdd} 60u {vdd} 60.001u 0)
Rpd pdsource pd 50

Xbias vdd 0 pd vco div cp bias

* ==============================================================================
* Loads
* ==============================================================================

* Diode nfets as in the receiving blocks, each sized to sit near 0.7 V
Vmvco vco vcoload 0
XLvco vcoload vcoload 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vmdiv div divload 0
XLdiv divload divload 0 0 sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
Vmcp cp cpload 0
XLcp cpload cpload 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ==============================================================================
* Compliance copy
* ==============================================================================

* Every output of a second instance is forced to one swept node
Vcsupply csupply 0 {vdd}
Xsweep csupply 0 0 svco sdiv scp bias
Vsvco svco out 0
Vsdiv sdiv out 0
Vscp scp out 0
Vout out 0 0.7

* ==============================================================================
* R_ref replica
* ==============================================================================

* Same geometry as R_ref, for the resistor value at this corner
Vreplica replica 0 {vdd/4}
XRreplica replica 0 0 sky130_fd_pr__res_high_po w=0.5 l=66

.control
set num_threads=1

* ==============================================================================
* Ramp, power-down and restart
* ==============================================================================

tran 10n 80u 0 20n

meas tran vdd_v find v(level) at=30u
set supply_level = "$&vdd_v"
meas tran ib_vco_a avg i(vmvco) from=28u to=30u
meas tran ib_div_a avg i(vmdiv) from=28u to=30u
meas tran iref_cp_a avg i(vmcp) from=28u to=30u
meas tran i_supply_a avg i(vsupply) from=28u to=30u
meas tran v_vco_v find v(vcoload) at=30u
meas tran v_div_v find v(divload) at=30u
meas tran v_cp_v find v(cpload) at=30u
meas tran v_kick_v find v(xbias.kick) at=30u
meas tran i_replica_a find i(vreplica) at=30u

* start-up and restart at 90 % of the settled current
let vco_edge = 0.9*ib_vco_a
let cp_edge = 0.9*iref_cp_a
meas tran t_start_vco_s when i(vmvco)=$&vco_edge rise=1
meas tran t_start_cp_s when i(vmcp)=$&cp_edge rise=1
meas tran t_restart_vco_s when i(vmvco)=$&vco_edge rise=1 td=60u
meas tran t_restart_cp_s when i(vmcp)=$&cp_edge rise=1 td=60u
meas tran iref_cp_peak_a max i(vmcp) from=60u to=70u

meas tran i_pd_supply_a avg i(vsupply) from=55u to=59u
meas tran ib_vco_pd_a avg i(vmvco) from=55u to=59u
meas tran ib_div_pd_a avg i(vmdiv) from=55u to=59u
meas tran iref_cp_pd_a avg i(vmcp) from=55u to=59u

meas tran ib_vco_restart_a avg i(vmvco) from=78u to=80u
meas tran ib_div_restart_a avg i(vmdiv) from=78u to=80u
meas tran iref_cp_restart_a avg i(vmcp) from=78u to=80u

let ib_vco_ua = ib_vco_a*1e6
let ib_div_ua = ib_div_a*1e6
let iref_cp_ua = iref_cp_a*1e6
let p_mw = -i_supply_a*vdd_v*1e3
let t_start_vco_us = t_start_vco_s*1e6
let t_start_cp_us = t_start_cp_s*1e6
let t_restart_vco_us = (t_restart_vco_s - 60u)*1e6
let t_restart_cp_us = (t_restart_cp_s - 60u)*1e6
let iref_cp_overshoot_pct = 100*(iref_cp_peak_a/iref_cp_restart_a - 1)
let i_pd_supply_ua = -i_pd_supply_a*1e6
let ib_vco_pd_ua = ib_vco_pd_a*1e6
let ib_div_pd_ua = ib_div_pd_a*1e6
let iref_cp_pd_ua = iref_cp_pd_a*1e6
let ib_vco_restart_ua = ib_vco_restart_a*1e6
let ib_div_restart_ua = ib_div_restart_a*1e6
let iref_cp_restart_ua = iref_cp_restart_a*1e6

* R_ref from the replica, then the ratio that must hold over corners
let rref_kohm = -vdd_v/4/i_replica_a/1e3
let cp_ratio = iref_cp_a*rref_kohm*1e3/vdd_v

echo
print vdd_v p_mw
print ib_vco_ua ib_div_ua iref_cp_ua
print v_vco_v v_div_v v_cp_v v_kick_v
print rref_kohm cp_ratio
print t_start_vco_us t_start_cp_us t_restart_vco_us t_restart_cp_us iref_cp_overshoot_pct
print i_pd_supply_ua ib_vco_pd_ua ib_div_pd_ua iref_cp_pd_ua
print ib_vco_restart_ua ib_div_restart_ua iref_cp_restart_ua

* ==============================================================================
* Compliance, 0.4 V to VDD - 0.5 V
* ==============================================================================

let vstop = vdd_v - 0.5
let vstep = (vstop - 0.4)/18
dc vout 0.4 $&vstop $&vstep

foreach name vco div cp
  meas dc high_{$name}_a max i(vs$name)
  meas dc low_{$name}_a min i(vs$name)
  meas dc nominal_{$name}_a find i(vs$name) at=0.7
  let comply_{$name}_pct = 100*(high_{$name}_a - low_{$name}_a)/nominal_{$name}_a
  print comply_{$name}_pct
end

* ==============================================================================
* Start-up on a 1 ms supply ramp
* ==============================================================================

alter @vpd[pwl] = [ 0 0 1 0 ]
alter @vsupply[pwl] = [ 0 0 1e-3 $supply_level ]
tran 100n 1.2m 0 200n
meas tran ib_vco_slow_a avg i(vmvco) from=1.15m to=1.2m
meas tran iref_cp_slow_a avg i(vmcp) from=1.15m to=1.2m
let vco_slow_edge = 0.9*ib_vco_slow_a
let cp_slow_edge = 0.9*iref_cp_slow_a
meas tran t_slow_vco_s when i(vmvco)=$&vco_slow_edge rise=1
meas tran t_slow_cp_s when i(vmcp)=$&cp_slow_edge rise=1
let ib_vco_slow_ua = ib_vco_slow_a*1e6
let iref_cp_slow_ua = iref_cp_slow_a*1e6
let t_slow_vco_us = t_slow_vco_s*1e6
let t_slow_cp_us = t_slow_cp_s*1e6
print ib_vco_slow_ua iref_cp_slow_ua t_slow_vco_us t_slow_cp_us
.endc

.end

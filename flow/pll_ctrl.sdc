# ------------------------------------------------------------------------------
# pll_ctrl.sdc    clocks, crossings and port budgets of pll_ctrl
# ------------------------------------------------------------------------------

source /opt/signoff/sdc.tcl

set period       16.0
set crossing     8.0
set apb_in_max   5.0
set apb_out_max  5.0
set ctrl_out_max 4.0

# ==============================================================================
# Clocks
# ==============================================================================

# FB62 counts on both edges, so its falling edge is a clock edge of its own
create_clock -name ref62 -period $period [get_ports ref62]
create_clock -name fb62  -period $period -waveform [list 0 [expr {$period / 2}]] [get_ports fb62]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.20 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# ==============================================================================
# Derates
# ==============================================================================

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ==============================================================================
# Drive and load
# ==============================================================================

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.020 [all_outputs]
set_max_transition 1.5 [current_design]

# ==============================================================================
# Crossings
# ==============================================================================

# REF62 and FB62 have no fixed phase before lock. Every path between them
# ends on a two-flop synchroniser, and the count paths carry Gray code, so
# only a bound is kept: 8 ns from the launching edge keeps the bits of one
# count within half a period of each other at the first flop.
set_max_delay $crossing -ignore_clock_latency -from [get_clocks ref62] -to [get_clocks fb62]
set_max_delay $crossing -ignore_clock_latency -from [get_clocks fb62] -to [get_clocks ref62]
set_false_path -hold -from [get_clocks ref62] -to [get_clocks fb62]
set_false_path -hold -from [get_clocks fb62] -to [get_clocks ref62]

# RST_N is asserted with no clock and released through a two-flop chain in
# each domain, so the wire to the chains keeps a bound and no hold check. Its
# input delay only gives the timer a launch, which the bound replaces.
set_input_delay 0.0 -clock ref62 [get_ports rst_n]
set_max_delay $crossing -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# RATE is a static level, sampled only while the REF62 domain is in reset,
# so it is bounded like RST_N and has no hold check.
set_input_delay 0.0 -clock ref62 [get_ports rate]
set_max_delay $crossing -from [get_ports rate]
set_false_path -hold -from [get_ports rate]

# ==============================================================================
# Port budgets
# ==============================================================================

# The APB bus runs on REF62 and takes 5 ns of each 16 ns cycle on either side.
# The control outputs drive static switches in the analog blocks and get 4 ns.
set apb_inputs   [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs  [get_ports {prdata[*] pready pslverr}]
set ctrl_outputs [get_ports {pd band[*] trim[*] preset_en preset_sel cp_en lock ref_lost rate_sel}]
set outside      [at_mean_arrival ref62]

set_input_delay  {*}$outside -max $apb_in_max   $apb_inputs
set_input_delay  {*}$outside -min 0.0           $apb_inputs
set_output_delay {*}$outside -max $apb_out_max  $apb_outputs
set_output_delay {*}$outside -min 0.0           $apb_outputs
set_output_delay {*}$outside -max $ctrl_out_max $ctrl_outputs
set_output_delay {*}$outside -min 0.0           $ctrl_outputs

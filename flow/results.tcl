# ------------------------------------------------------------------------------
# results.tcl    routed figures of pll_ctrl at one library corner
# ------------------------------------------------------------------------------

proc fail {message} {
    puts stderr "results.tcl: $message"
    exit 1
}

proc figure {name value} {
    puts [format "%s = %s" $name $value]
}

foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_RCX FLOW_SPEF FLOW_FIGURES} {
    if {![info exists ::env($name)]} { fail "$name is not set" }
}
foreach name {FLOW_LIB FLOW_ODB FLOW_SDC FLOW_RCX} {
    if {![file isfile $::env($name)]} { fail "$name names no file: $::env($name)" }
}

# Groups of figures wanted from this corner
set groups $::env(FLOW_FIGURES)
if {[llength $groups] == 0} { fail "FLOW_FIGURES names no group" }
foreach group $groups {
    if {$group ni {routing timing area power}} { fail "FLOW_FIGURES names an unknown group '$group'" }
}

proc wanted {group} {
    expr {$group in $::groups}
}

# ==============================================================================
# Design at one corner
# ==============================================================================

read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
set block [ord::get_db_block]
if {$block eq "NULL"} { fail "no block in $::env(FLOW_ODB)" }

# Cells added after the power grid (buffers, clock tree, fillers) leave the
# router with their power pins open. The stock final report connects them by
# the rules kept in the database before it writes 6_final.odb, and the same
# is done here.
global_connect

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# Parasitics extracted afresh from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# ==============================================================================
# Routing
# ==============================================================================

if {![design_is_routed]} { fail "the design has unrouted nets" }

# The detailed router keeps its last violations as markers of category DRC,
# counted here with their subcategories. A database without it was never
# checked, which is no pass.
if {[wanted routing]} {
    set category [$block findMarkerCategory "DRC"]
    if {$category eq "NULL"} { fail "the database holds no DRC markers of the detailed router" }
    set drc_markers [$category getMarkerCount]
    set antenna_violations [check_antennas]
    if {![string is integer -strict $antenna_violations]} {
        fail "check_antennas returned '$antenna_violations'"
    }

    figure drc_markers        $drc_markers
    figure antenna_violations $antenna_violations
    figure route_violations   [expr {$drc_markers + $antenna_violations}]
}

# ==============================================================================
# Timing
# ==============================================================================

if {![check_setup -verbose]} { fail "check_setup found unconstrained or unclocked logic" }

if {[wanted timing]} {
    foreach {side name} {max setup_slack min hold_slack} {
        set slack [sta::worst_slack -$side]
        if {![string is double -strict $slack] || abs($slack) > 1e6} {
            fail "no constrained $side path (worst slack '$slack')"
        }
        figure $name [format %.4f $slack]
    }
}

# ==============================================================================
# Area and power
# ==============================================================================

if {[wanted area]} {
    set core [$block getCoreArea]
    set micron [$block getDbUnitsPerMicron]
    set core_area [expr {double([$core dx]) * [$core dy] / $micron / $micron}]

    set cells 0
    set cell_area 0.0
    foreach inst [$block getInsts] {
        set master [$inst getMaster]
        if {[$master getType] ni {CORE CORE_TIEHIGH CORE_TIELOW}} continue
        incr cells
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
    }

    figure core_area_um2 [format %.1f $core_area]
    figure cell_area_um2 [format %.1f $cell_area]
    figure cell_count    $cells
}

if {[wanted power]} {
    set_power_activity -input -activity 0.1
    lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
    if {![string is double -strict $total] || $total <= 0} { fail "no power for the design" }
    figure power_mw [format %.4f [expr {$total * 1e3}]]
}

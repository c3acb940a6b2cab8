# OpenSTA's power of the routed block at typ, in a session that reads only the typical Liberty
# Usage: ZEOX_BUILD=build BLOCK_DIR=build/block SDC=block/platform/constraint.sdc \
#        sta -no_init -exit block/power.tcl

foreach name {ZEOX_BUILD BLOCK_DIR SDC} {
    if {![info exists env($name)]} {
        puts stderr "power: $name is not set"
        exit 1
    }
}
set typical typ_3p30V_25C
set block $env(BLOCK_DIR)

# toggles per clock period at every input but the clock
set input_activity 0.1

# With a second corner's Liberty in the session, OpenSTA takes part of the state-dependent
# leakage from it, so this session reads the typical one alone.
read_liberty $env(ZEOX_BUILD)/lib/zeox_hv_$typical.lib
read_verilog $block/6_final.v
link_design aon_counter_top
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $block/6_final.spef

set_power_activity -input -activity $input_activity
report_power -digits 4
set power [sta::design_power [sta::cmd_scene]]
set period [lindex [get_property [get_clocks clk] period] 0]
puts ""
puts [format "power %s %.4f mW at %g MHz, inputs toggling %g times per period" \
    $typical [expr {[lindex $power 3] * 1e3}] [expr {1e3 / $period}] $input_activity]
puts [format "power %s internal %.4f mW, switching %.4f mW, leakage %.4g pW" $typical \
    [expr {[lindex $power 0] * 1e3}] [expr {[lindex $power 1] * 1e3}] [expr {[lindex $power 2] * 1e12}]]

# OpenSTA on the routed block at every corner of the sign-off configuration, with its parasitics
# Usage: ZEOX_BUILD=build BLOCK_DIR=build/block SDC=block/platform/constraint.sdc RUN_DIR=DIR \
#        sta -no_init -exit block/sta.tcl

foreach name {ZEOX_BUILD BLOCK_DIR SDC RUN_DIR} {
    if {![info exists env($name)]} {
        puts stderr "sta: $name is not set"
        exit 1
    }
}
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root char corners.tcl]
set library_dir $env(ZEOX_BUILD)/lib
set block $env(BLOCK_DIR)
set corners [dict keys [corners::settings [file join $root signoff zeox.toml]]]
set slow slow_3p00V_125C
foreach corner [list $slow] {
    if {$corner ni $corners} {
        puts stderr "sta: the sign-off configuration has no corner $corner"
        exit 1
    }
}

# the clock search: bounds and resolution in ns
set period_low 1.0
set period_resolution 0.01

# Design and corners; the slow Liberty is read first, and the SDC takes its buffer as the driver
define_corners {*}$corners
read_liberty -corner $slow $library_dir/zeox_hv_$slow.lib
foreach corner $corners {
    if {$corner ne $slow} {
        read_liberty -corner $corner $library_dir/zeox_hv_$corner.lib
    }
}
read_verilog $block/6_final.v
link_design aon_counter_top
read_sdc $env(SDC)
set_propagated_clock [all_clocks]

# The kit's extraction rules hold one corner, so every corner reads the same parasitics
foreach corner $corners {
    read_spef -corner $corner $block/6_final.spef
}

proc slack {corner check} {
    return [expr {[sta::worst_slack_scene [sta::find_scene $corner] $check] * 1e9}]
}

# Start and end of the worst path of a check at a corner
proc worst_path {corner check} {
    set paths [find_timing_paths -scenes $corner -path_delay $check -group_path_count 1 -sort_by_slack]
    if {[llength $paths] == 0} {
        return "no path"
    }
    set path [lindex $paths 0]
    return "from [get_full_name [get_property $path startpoint]] to [get_full_name [get_property $path endpoint]]"
}

# The SDC again, with another clock period; its I/O delays follow the period
proc constrain {period} {
    global env
    set handle [open $env(SDC)]
    set text [read $handle]
    close $handle
    if {[regsub -line {^set clk_period \S+$} $text "set clk_period $period" text] != 1} {
        error "$env(SDC) has no line 'set clk_period N'"
    }
    set path $env(RUN_DIR)/period.sdc
    set handle [open $path w]
    puts $handle $text
    close $handle
    read_sdc $path
    set_propagated_clock [all_clocks]
}

# Slack at the SDC's period
set failures {}
set summary {}
foreach corner $corners {
    foreach check {max min} name {setup hold} {
        set value [slack $corner $check]
        lappend summary [format "%s slack %s %.3f ns" $name $corner $value]
        if {$value < 0} {
            lappend failures [format "%s at %s: slack %.3f ns %s" $name $corner $value [worst_path $corner $check]]
        }
    }
}

# Paths in full, with the slew and load of every pin, and the design rule checks
foreach corner $corners {
    foreach check {max min} {
        report_checks -scenes $corner -path_delay $check -fields {slew cap input_pins} -digits 3
    }
}
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Highest clock that the slow corner meets, by bisection on the period
set low $period_low
set high [lindex [get_property [get_clocks clk] period] 0]
constrain $low
if {[slack $slow max] >= 0} {
    error "the slow corner meets even a $low ns period"
}
constrain $high
if {[slack $slow max] < 0} {
    error "the slow corner misses the SDC's own period"
}
while {$high - $low > $period_resolution} {
    set middle [expr {($low + $high) / 2.0}]
    constrain $middle
    if {[slack $slow max] >= 0} {
        set high $middle
    } else {
        set low $middle
    }
}

# The period is printed rounded up to the resolution, since one rounded down may miss
set high [expr {ceil($high / $period_resolution - 1e-9) * $period_resolution}]
lappend summary [format "highest clock %s %.1f MHz, a period of %.2f ns" $slow [expr {1e3 / $high}] $high]
file delete $env(RUN_DIR)/period.sdc

puts ""
foreach line $summary {
    puts $line
}
if {[llength $failures] > 0} {
    foreach failure $failures {
        puts stderr "sta: $failure"
    }
    puts stderr "sta: [llength $failures] corners and checks with negative slack"
    exit 1
}

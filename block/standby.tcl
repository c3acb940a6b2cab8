# Standby leakage of the routed block by held state, from each instance's Liberty state
# Usage: tclsh block/standby.tcl NETLIST GDS LIB_DIR VERILOG_DIR OUT_DIR

set block_dir [file dirname [file normalize [info script]]]
source [file join $block_dir standby_bench.tcl]
source [file join $block_dir well_junction.tcl]
source [file join [file dirname $block_dir] views liberty_reader.tcl]
source [file join [file dirname $block_dir] char describe.tcl]
source [file join [file dirname $block_dir] char function.tcl]

namespace eval standby {
    variable root [file dirname $::block_dir]
    variable limits [file join $root signoff zeox.limits.toml]
    variable runs [file join $root build standby]
    variable top aon_counter_top

    # named counts, then counts drawn with a fixed seed, the first few with enable high
    variable named {reset 0x0000 zero 0x0000 ones 0xffff alternating_aaaa 0xaaaa alternating_5555 0x5555}
    variable seed 7919
    variable drawn 64
    variable drawn_enabled 8

    # cell kinds listed under each worst state
    variable top_kinds 5
}

# Holds

# Each hold as a dict: name, count, enable
proc standby::holds {} {
    variable named
    variable seed
    variable drawn
    variable drawn_enabled
    set holds {}
    foreach {name count} $named {
        lappend holds [dict create name $name count [expr {$count}] enable 0]
    }
    expr {srand($seed)}
    set counts {}
    while {[llength $counts] < $drawn} {
        set count [expr {int(rand() * 65536)}]
        if {$count ni $counts} {
            lappend counts $count
        }
    }
    foreach count $counts index [standby_bench::indices $drawn] {
        lappend holds [dict create name [format "drawn_%02d" [expr {$index + 1}]] count $count \
            enable [expr {$index < $drawn_enabled}]]
    }
    return $holds
}

proc standby::drawn {hold} {
    return [string match drawn_* [dict get $hold name]]
}

# Liberty

# Every cell of a Liberty as a dict: pins (its signal pins in order) and groups, a list of
# {when value} in pW, with "" for a group that has no when
proc standby::liberty_cells {path} {
    set library [liberty_reader::read_liberty $path]
    set unit [liberty_reader::attribute [dict get $library header] leakage_power_unit]
    if {$unit ne "1pW"} {
        error "$path: leakage_power_unit is '$unit', not 1pW"
    }
    set cells [dict create]
    dict for {cell body} [dict get $library cells] {
        set pins {}
        foreach pin [liberty_reader::groups $body pin] {
            set direction [liberty_reader::attribute [lindex $pin 3] direction]
            if {$direction ni {input output}} {
                error "$path: $cell pin [lindex $pin 2 0] has the direction '$direction'"
            }
            lappend pins [lindex $pin 2 0]
        }
        set groups {}
        foreach group [liberty_reader::groups $body leakage_power] {
            set statements [lindex $group 3]
            set value [liberty_reader::attribute $statements value]
            if {![string is double -strict $value]} {
                error "$path: $cell: a leakage_power group with the value '$value'"
            }
            lappend groups [list [liberty_reader::attribute $statements when] $value]
        }
        dict set cells $cell [dict create pins $pins groups $groups]
    }
    return $cells
}

# Cells with no logic (taps and fill) hold no state and count as 0
proc standby::kinds {cells} {
    variable root
    set kinds [dict create]
    foreach cell $cells {
        set description [describe::read $cell [file join $root cells $cell.char]]
        dict set kinds $cell [dict get $description kind]
    }
    return $kinds
}

# States

# The one group of a cell whose when the instance's pin values satisfy, as {when value}
proc standby::match {instance cell values groups} {
    set found {}
    foreach group $groups {
        lassign $group when value
        if {$when eq ""} {
            lappend found $group
            continue
        }
        if {[catch {describe::evaluate $when $values} holds]} {
            error "$instance ($cell): cannot evaluate when \"$when\": $holds"
        }
        if {$holds} {
            lappend found $group
        }
    }
    set text [join [lmap {pin value} $values {format %s=%s $pin $value}] " "]
    if {[llength $found] == 0} {
        error "$instance ($cell): no leakage_power when holds for $text"
    }
    if {[llength $found] > 1} {
        set whens [join [lmap group $found {format \"%s\" [lindex $group 0]}] " and "]
        error "$instance ($cell): $text satisfies more than one when, $whens"
    }
    return [lindex $found 0]
}

# Each instance's {instance cell when value} in one printed hold, in the netlist's order
proc standby::figures {instances printed cells kinds} {
    set figures {}
    dict for {instance entry} $instances {
        set cell [dict get $entry cell]
        if {![dict exists $cells $cell]} {
            error "$instance: the cell $cell is in no Liberty"
        }
        if {[dict get $kinds $cell] ni {logic flop}} {
            lappend figures [list $instance $cell "" 0.0]
            continue
        }
        if {![dict exists $printed pins $instance]} {
            error "$instance ($cell): no pin values from the standby bench"
        }
        set values [dict get $printed pins $instance values]
        lassign [match $instance $cell $values [dict get $cells $cell groups]] when value
        lappend figures [list $instance $cell $when $value]
    }
    return $figures
}

proc standby::total {figures} {
    set total 0.0
    foreach figure $figures {
        set total [expr {$total + [lindex $figure 3]}]
    }
    return $total
}

# The greatest of rows {name clock total}; the first of equal totals
proc standby::worst {rows} {
    if {[llength $rows] == 0} {
        error "no held state to pick the worst of"
    }
    set worst [lindex $rows 0]
    foreach row [lrange $rows 1 end] {
        if {[lindex $row 2] > [lindex $worst 2]} {
            set worst $row
        }
    }
    return $worst
}

# The cell kinds that leak most in one hold: {cell instances total}, greatest first
proc standby::top {figures count} {
    set sums [dict create]
    set instances [dict create]
    foreach figure $figures {
        lassign $figure instance cell when value
        dict set sums $cell [expr {([dict exists $sums $cell] ? [dict get $sums $cell] : 0.0) + $value}]
        dict incr instances $cell
    }
    set rows [lmap cell [dict keys $sums] {list $cell [dict get $instances $cell] [dict get $sums $cell]}]
    return [lrange [lsort -real -decreasing -index 2 [lsort -index 0 $rows]] 0 $count-1]
}

proc standby::median {values} {
    set sorted [lsort -real $values]
    set count [llength $sorted]
    if {$count == 0} {
        error "no value to take the median of"
    }
    set middle [expr {$count / 2}]
    if {$count % 2} {
        return [lindex $sorted $middle]
    }
    return [expr {([lindex $sorted $middle-1] + [lindex $sorted $middle]) / 2.0}]
}

# Report

proc standby::clock_text {clock} {
    return [expr {$clock ? "high" : "low"}]
}

# The summary: every hold's total per corner, the drawn holds' spread, the worst hold of
# each corner with its leading cell kinds, and the junction line. results is
# {corner {index {clock figures}}}.
proc standby::summary {holds corners results junction} {
    variable top
    variable top_kinds
    set names [dict keys $corners]
    set lines [list "Standby leakage of $top by held state (pW), the sum of each instance's Liberty leakage_power state" ""]
    lappend lines [format "%-18s %-9s %-6s %-4s %s" state count enable clk [join [lmap name $names {format %16s $name}] ""]]
    foreach hold $holds index [standby_bench::indices [llength $holds]] {
        foreach clock {0 1} {
            set row [format "%-18s 16'h%04x  %-6s %-4s" [dict get $hold name] [dict get $hold count] \
                [dict get $hold enable] [clock_text $clock]]
            foreach name $names {
                append row [format %16.3f [total [dict get $results $name $index $clock]]]
            }
            lappend lines $row
        }
    }

    lappend lines "" "Drawn states (pW): least, median and greatest of [llength [lsearch -all $holds *drawn_*]] counts"
    lappend lines [format "%-18s %-4s %12s %12s %12s" corner clk least median greatest]
    foreach name $names {
        foreach clock {0 1} {
            set values {}
            foreach hold $holds index [standby_bench::indices [llength $holds]] {
                if {[drawn $hold]} {
                    lappend values [total [dict get $results $name $index $clock]]
                }
            }
            lappend lines [format "%-18s %-4s %12.3f %12.3f %12.3f" $name [clock_text $clock] \
                [tcl::mathfunc::min {*}$values] [median $values] [tcl::mathfunc::max {*}$values]]
        }
    }

    foreach name $names {
        set rows {}
        foreach hold $holds index [standby_bench::indices [llength $holds]] {
            foreach clock {0 1} {
                lappend rows [list $index $clock [total [dict get $results $name $index $clock]]]
            }
        }
        lassign [worst $rows] index clock total
        lappend lines "" [format "worst state at %s: %s with CLK %s, %.3f pW" $name \
            [dict get [lindex $holds $index] name] [clock_text $clock] $total]
        foreach row [top [dict get $results $name $index $clock] $top_kinds] {
            lassign $row cell count sum
            lappend lines [format "  %-12s %4d instances %12.3f pW" $cell $count $sum]
        }
    }

    lappend lines "" "NWell junction to the substrate, an estimate printed apart from the cells' sum"
    lappend lines [format "  NWell of the routed GDS: %.2f um2, perimeter %.2f um, %d polygons" \
        [dict get $junction area] [dict get $junction perimeter] [dict get $junction polygons]]
    foreach name $names {
        set line [dict get $junction lines $name]
        lappend lines [format "  %-18s %10.3f pW, %.4g A at %g V reverse bias and %g C" $name \
            [dict get $line power] [dict get $line current] [dict get $line vdd] [dict get $line temp]]
    }
    lappend lines "  [well_junction::model_text]"
    return [join $lines \n]\n
}

# Every instance's figure in the named holds, for the comparison with ngspice
proc standby::instance_rows {holds corners results} {
    set lines [list "# hold clk corner instance cell when pW, from block/standby.tcl"]
    foreach hold $holds index [standby_bench::indices [llength $holds]] {
        if {[drawn $hold]} {
            continue
        }
        foreach name [dict keys $corners] {
            foreach clock {0 1} {
                foreach figure [dict get $results $name $index $clock] {
                    lassign $figure instance cell when value
                    lappend lines [format "%s %s %s %s %s %s %s" [dict get $hold name] [clock_text $clock] \
                        $name $instance $cell [expr {$when eq "" ? "-" : $when}] $value]
                }
            }
        }
    }
    return [join $lines \n]\n
}

proc standby::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

proc standby::run {netlist_path gds lib_dir verilog_dir out_dir} {
    variable limits
    variable runs
    variable top
    set start [clock milliseconds]
    try {
        set corners [corners::settings $limits]
        set cells [dict create]
        dict for {name corner} $corners {
            set path [file join $lib_dir zeox_hv_$name.lib]
            if {![file readable $path]} {
                error "no Liberty at $path"
            }
            dict set cells $name [liberty_cells $path]
        }
        set first [lindex [dict keys $corners] 0]
        set pins [dict map {cell entry} [dict get $cells $first] {dict get $entry pins}]
        dict for {name library} $cells {
            if {[lsort [dict keys $library]] ne [lsort [dict keys $pins]]} {
                error "the Liberty files of $first and $name hold other cells"
            }
        }

        # the bench
        if {![file readable $netlist_path]} {
            error "no routed netlist at $netlist_path"
        }
        set netlist [netlist_reader::read_netlist $netlist_path]
        set used [lsort -unique [lmap {instance entry} [dict get $netlist instances] {dict get $entry cell}]]
        set kinds [kinds $used]
        set models {}
        foreach cell $used {
            if {[dict get $kinds $cell] in {logic flop}} {
                lappend models [file join $verilog_dir $cell.v]
            }
        }
        set holds [holds]
        set output [standby_bench::run [file join $runs bench] $netlist $netlist_path $models $pins $holds]
        set printed [standby_bench::read_output $output $netlist $pins $holds]

        # every instance's state at every corner
        set results [dict create]
        dict for {name corner} $corners {
            foreach hold $holds index [standby_bench::indices [llength $holds]] {
                foreach clock {0 1} {
                    if {[catch {figures [dict get $netlist instances] [dict get $printed $index $clock] \
                            [dict get $cells $name] $kinds} figures]} {
                        error "[dict get $hold name] with CLK [clock_text $clock] at $name: $figures"
                    }
                    dict set results $name $index $clock $figures
                }
            }
        }

        # the NWell junction
        set junction [well_junction::measure $gds $top]
        dict set junction lines [well_junction::line [dict get $junction area] [dict get $junction perimeter] \
            $corners [file join $runs junction]]

        file mkdir $out_dir
        set summary [summary $holds $corners $results $junction]
        write_text [file join $out_dir standby.txt] $summary
        write_text [file join $out_dir standby_instances.txt] [instance_rows $holds $corners $results]
        puts -nonewline $summary
    } finally {
        puts [format "standby report took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 5} {
        puts stderr "usage: tclsh block/standby.tcl NETLIST GDS LIB_DIR VERILOG_DIR OUT_DIR"
        exit 2
    }
    if {[catch {standby::run {*}$argv} message]} {
        flush stdout
        puts stderr "standby report: $message"
        exit 1
    }
}

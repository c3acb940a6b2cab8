# The counter RTL on the kit's sg13g2_stdcell cells and on ours: cells, area and Liberty leakage
# Usage: tclsh block/context.tcl KIT_LIB OUR_LIB OUT

namespace eval context {
    variable folder [file dirname [file normalize [info script]]]
    variable script [file join $folder context_synth.tcl]

    # tie cells, and the DONT_USE_CELLS of each library's platform
    variable libraries {
        kit {tiehi {sg13g2_tiehi L_HI} tielo {sg13g2_tielo L_LO}
            dont_use {sg13g2_lgcp_1 sg13g2_sighold sg13g2_slgcp_1 sg13g2_dfrbp_2}}
        zeox {tiehi {hv_tiehi L_HI} tielo {hv_tielo L_LO} dont_use {hv_tap hv_fill_1 hv_fill_2}}
    }

    # Yosys prints the chip area with six decimals
    variable area_tolerance 1e-5
}

source [file join [file dirname $context::folder] views liberty_reader.tcl]
source [file join $context::folder cell_list.tcl]

proc context::read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# Yosys

proc context::yosys_version {} {
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    set version [string trim [exec yosys -V]]
    if {![string match "Yosys *" $version]} {
        error "yosys -V printed '$version', not a version"
    }
    return $version
}

# Maps the counter onto one Liberty in its own run folder, which then holds mapped.v,
# stat.txt and yosys.log
proc context::synthesise {liberty tiehi tielo dont_use run} {
    variable script
    global env
    if {![file readable $liberty]} {
        error "$liberty: no Liberty"
    }
    if {[auto_execok yosys] eq ""} {
        error "yosys is not on PATH"
    }
    file delete -force $run
    file mkdir $run
    set log [file join $run yosys.log]

    set settings [dict create ZEOX_LIBERTY [file normalize $liberty] ZEOX_TIEHI $tiehi \
        ZEOX_TIELO $tielo ZEOX_DONT_USE $dont_use ZEOX_RUN [file normalize $run]]
    set saved [array get env ZEOX_*]
    try {
        dict for {name value} $settings {
            set env($name) $value
        }
        set status [catch {exec yosys -q -l $log -c $script 2>@1} output]
    } finally {
        foreach name [array names env ZEOX_*] {
            unset env($name)
        }
        array set env $saved
    }
    if {$status} {
        if {[file readable $log]} {
            set output [read_text $log]
        }
        set tail [lrange [split [string trim $output] \n] end-9 end]
        error "yosys failed on $liberty, see $log:\n[join $tail \n]"
    }
    return [list [file join $run mapped.v] [file join $run stat.txt]]
}

# Yosys's stat -liberty report of one flat module: the cell count, the chip area and the
# count of each cell. Every line must be one that the report is known to print.
proc context::read_stat {path} {
    if {![file readable $path]} {
        error "$path: no stat report"
    }
    set count ""
    set area ""
    set cells [dict create]
    set in_cells 0
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        switch -regexp -matchvar match -- $line {
            {^$} {
                set in_cells 0
            }
            {^\d+\.\s+Printing statistics\.$} - {^=== \S+ ===$} - {^[|+]} {}
            {^(\d+)\s+\S+\s+cells$} {
                if {$count ne ""} {
                    error "$path: line $number: a second cell count"
                }
                set count [lindex $match 1]
                set in_cells 1
            }
            {^\d+\s+-\s+[a-z ]+$} {
                if {$in_cells} {
                    error "$path: line $number: cannot read '$line'"
                }
            }
            {^(\d+)\s+\S+\s+([A-Za-z_][\w$]*)$} {
                if {!$in_cells} {
                    error "$path: line $number: cannot read '$line'"
                }
                lassign $match whole cell_count cell
                dict incr cells $cell $cell_count
            }
            {^Chip area for module '[^']+': (\S+)$} {
                if {$area ne ""} {
                    error "$path: line $number: a second chip area"
                }
                set area [lindex $match 1]
                if {![string is double -strict $area]} {
                    error "$path: line $number: cannot read the chip area '$area'"
                }
                set in_cells 0
            }
            {^of which used for sequential elements: \S+ \(\S+%\)$} {}
            default {
                error "$path: line $number: cannot read '$line'"
            }
        }
    }
    if {$count eq ""} {
        error "$path: no cell count"
    }
    if {$area eq ""} {
        error "$path: no chip area"
    }
    return [dict create count $count area $area cells $cells]
}

# Liberty

proc context::read_library {path} {
    set library [liberty_reader::read_liberty $path]
    set header [dict get $library header]
    set unit [liberty_reader::attribute $header leakage_power_unit]
    if {$unit ne "1pW"} {
        error "$path: leakage_power_unit is '$unit', not 1pW"
    }
    set voltage [liberty_reader::attribute $header nom_voltage]
    if {![string is double -strict $voltage]} {
        error "$path: cannot read nom_voltage '$voltage'"
    }
    dict set library voltage $voltage
    return $library
}

proc context::cell_body {library cell} {
    if {![dict exists $library cells $cell]} {
        error "[dict get $library source]: no cell $cell"
    }
    return [dict get $library cells $cell]
}

proc context::cell_area {library cell} {
    set area [liberty_reader::attribute [cell_body $library $cell] area]
    if {![string is double -strict $area]} {
        error "[dict get $library source]: $cell has no area"
    }
    return $area
}

# The mean of the cell's leakage_power states, summed over its supplies when the groups
# name a related_pg_pin
proc context::cell_leakage {library cell} {
    set source [dict get $library source]
    set groups [liberty_reader::groups [cell_body $library $cell] leakage_power]
    if {[llength $groups] == 0} {
        error "$source: $cell has no leakage_power group"
    }
    set states [dict create]
    foreach group $groups {
        set body [lindex $group 3]
        set value [liberty_reader::attribute $body value]
        if {![string is double -strict $value]} {
            error "$source: $cell: cannot read the leakage_power value '$value'"
        }
        dict lappend states [liberty_reader::attribute $body related_pg_pin] $value
    }
    set leakage 0.0
    dict for {supply values} $states {
        set leakage [expr {$leakage + [tcl::mathop::+ {*}$values] / double([llength $values])}]
    }
    return $leakage
}

# Figures

# Cells, area, leakage and supply of one mapped netlist, with the area and counts checked
# against Yosys's own stat report
proc context::figures {netlist liberty stat} {
    variable area_tolerance
    set library [read_library $liberty]
    set counts [cell_list::netlist_counts $netlist]
    set report [read_stat $stat]

    set cells 0
    set area 0.0
    set leakage 0.0
    foreach cell [lsort [dict keys $counts]] {
        set count [dict get $counts $cell]
        if {![dict exists $library cells $cell]} {
            error "$netlist: $cell is no cell of $liberty"
        }
        incr cells $count
        set area [expr {$area + $count * [cell_area $library $cell]}]
        set leakage [expr {$leakage + $count * [cell_leakage $library $cell]}]
    }

    # Yosys's own view of the same netlist
    foreach cell [lsort -unique [concat [dict keys $counts] [dict keys [dict get $report cells]]]] {
        set ours [expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}]
        set theirs [expr {[dict exists $report cells $cell] ? [dict get $report cells $cell] : 0}]
        if {$ours != $theirs} {
            error "$netlist holds $ours of $cell, and $stat counts $theirs"
        }
    }
    if {$cells != [dict get $report count]} {
        error "$netlist holds $cells cells, and $stat counts [dict get $report count]"
    }
    if {abs($area - [dict get $report area]) > $area_tolerance} {
        error [format "%s sums to %.6f um2 of cells, and %s gives a chip area of %s um2" \
            $netlist $area $stat [dict get $report area]]
    }
    return [dict create library [dict get $library name] voltage [dict get $library voltage] \
        cells $cells area $area leakage $leakage]
}

proc context::table {rows version} {
    set lines {}
    lappend lines "| Library | Supply (V) | Cells | Cell area (um2) | Leakage (pW) |"
    lappend lines "|---|---|---|---|---|"
    foreach row $rows {
        lappend lines [format "| %s | %.2f | %d | %.1f | %.1f |" [dict get $row library] \
            [dict get $row voltage] [dict get $row cells] [dict get $row area] [dict get $row leakage]]
    }
    lappend lines "" $version
    return "[join $lines \n]\n"
}

# Both libraries, each in a run folder of its own beside OUT
proc context::run {kit ours out} {
    variable libraries
    set version [yosys_version]
    set rows {}
    foreach label {kit zeox} liberty [list $kit $ours] {
        set run [file join [file dirname $out] context $label]
        set settings [dict get $libraries $label]
        lassign [synthesise $liberty [dict get $settings tiehi] [dict get $settings tielo] \
            [dict get $settings dont_use] $run] netlist stat
        lappend rows [figures $netlist $liberty $stat]
    }
    set text [table $rows $version]
    set handle [open $out w]
    puts -nonewline $handle $text
    close $handle
    return $text
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh block/context.tcl KIT_LIB OUR_LIB OUT"
        exit 2
    }
    if {[catch {puts -nonewline [context::run {*}$argv]} message]} {
        flush stdout
        puts stderr "context: $message"
        exit 1
    }
}

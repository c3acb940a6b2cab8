# The routed block held in reset, in one ngspice operating point per clock level, against the
# standby report's figure for every instance
# Usage: tclsh block/standby_spice.tcl INSTANCES NETLIST EXTRACTED_DIR RUN_FOLDER

set block_dir [file dirname [file normalize [info script]]]
source [file join $block_dir netlist_reader.tcl]
source [file join [file dirname $block_dir] char characterise.tcl]

namespace eval standby_spice {
    variable limits [file join $spice::root signoff zeox.limits.toml]
    variable cells [file join [file dirname $block_dir] cells]
    variable hold reset
    variable corner typ_3p30V_25C

    # the block's inputs in reset, with clk set by the clock level
    variable inputs {rst_n 0 clear 0 enable 0}
}

# The report's rows of one hold and corner: {clock {instance {cell when value}}}
proc standby_spice::read_rows {path hold corner} {
    if {![file readable $path]} {
        error "no standby report at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows [dict create]
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match #* $line] || [string trim $line] eq ""} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        lassign $fields name clock row_corner instance cell when value
        if {[llength $fields] != 7 || $clock ni {low high} || ![string is double -strict $value]} {
            error "$path: line $number: cannot read '$line'"
        }
        if {$name ne $hold || $row_corner ne $corner} {
            continue
        }
        set level [expr {$clock eq "high"}]
        if {[dict exists $rows $level $instance]} {
            error "$path: line $number: $instance is given twice in $hold with CLK $clock"
        }
        dict set rows $level $instance [list $cell $when $value]
    }
    foreach level {0 1} {
        if {![dict exists $rows $level]} {
            error "$path: no row of $hold with CLK [expr {$level ? {high} : {low}}] at $corner"
        }
    }
    return $rows
}

# A SPICE node for each net of the netlist, unique and free of brackets
proc standby_spice::node {net} {
    return n_[regsub -all {[^A-Za-z0-9_]} $net _]
}

# The deck's lines and its measurements {id instance kind port expression}, kind supply,
# current or voltage. Each output of an instance reaches its net through a source of 0 V, so
# that the current it delivers is known.
proc standby_spice::deck {netlist ports outputs corner_name corner clock} {
    variable inputs
    variable hold
    set vdd [dict get $corner vdd]
    set clock_text [expr {$clock ? "high" : "low"}]
    set lines [list "* aon_counter_top held in $hold at $corner_name with CLK $clock_text, written by block/standby_spice.tcl" \
        ".lib cornerMOShv.lib mos_[dict get $corner process]" ".temp [dict get $corner temp]"]
    foreach cell [lsort [dict keys $ports]] {
        lappend lines ".include $cell.spice"
    }

    # inputs
    set levels [dict replace $inputs clk $clock]
    dict for {port value} [dict get $netlist ports] {
        lassign $value direction width
        if {$direction ne "input"} {
            continue
        }
        if {$width != 1 || ![dict exists $levels $port]} {
            error "the block's input $port has no level in $hold"
        }
        lappend lines "V_$port [node $port] 0 [expr {[dict get $levels $port] * $vdd}]"
    }

    # nodes must stay apart after brackets are replaced
    set nodes [dict create]
    dict for {instance entry} [dict get $netlist instances] {
        dict for {pin net} [dict get $entry pins] {
            if {$net eq ""} {
                continue
            }
            set name [node $net]
            if {[dict exists $nodes $name] && [dict get $nodes $name] ne $net} {
                error "the nets $net and [dict get $nodes $name] would share the node $name"
            }
            dict set nodes $name $net
        }
    }

    # each instance on a VDD source of its own
    set measures {}
    set index 0
    dict for {instance entry} [dict get $netlist instances] {
        incr index
        set cell [dict get $entry cell]
        if {![dict exists $ports $cell]} {
            error "$instance: no extracted netlist of $cell"
        }
        set line "X$index"
        set sources {}
        lappend measures [list m[llength $measures] $instance supply "" "i(v_vdd_$index)"]
        foreach port [dict get $ports $cell] {
            if {$port eq "VDD"} {
                append line " vdd_$index"
            } elseif {$port eq "VSS"} {
                append line " 0"
            } elseif {[dict exists $entry pins $port] && [dict get $entry pins $port] ne ""} {
                set net [node [dict get $entry pins $port]]
                if {$port in [dict get $outputs $cell]} {
                    append line " out_${index}_$port"
                    lappend sources "V_out_${index}_$port out_${index}_$port $net 0"
                    lappend measures [list m[llength $measures] $instance current $port "i(v_out_${index}_$port)"]
                    lappend measures [list m[llength $measures] $instance voltage $port "v($net)"]
                } else {
                    append line " $net"
                }
            } else {
                append line " open_${index}_$port"
            }
        }
        lappend lines "* $instance" "V_vdd_$index vdd_$index 0 $vdd" {*}$sources "$line $cell"
    }
    return [list $lines $measures]
}

# Each instance's supply current as pW, less what its outputs at VDD deliver to the inputs
# they drive. The Liberty measures a cell with its output open, and the gate current of the
# inputs it drives flows from its supply only while the output is high; a low output passes
# what it takes in to VSS. Returns {instance pW} and {instance delivered_pW}.
proc standby_spice::powers {values measures vdd} {
    set found [dict create]
    foreach measure $measures {
        lassign $measure id instance kind port
        dict set found $instance $kind $port [dict get $values $id]
    }
    set powers [dict create]
    set delivered [dict create]
    dict for {instance entry} $found {
        set current [expr {-[dict get $entry supply {}]}]
        set given 0.0
        if {[dict exists $entry current]} {
            dict for {port out} [dict get $entry current] {
                set level [dict get $entry voltage $port]
                if {$level > 0.9 * $vdd} {
                    set given [expr {$given + $out}]
                } elseif {$level >= 0.1 * $vdd} {
                    error "$instance: output $port rests at $level V, neither high nor low"
                }
            }
        }
        dict set powers $instance [expr {($current - $given) * $vdd * 1e12}]
        dict set delivered $instance [expr {$given * $vdd * 1e12}]
    }
    return [list $powers $delivered]
}

# Runs both clock levels side by side; returns {clock {instance pW}} and the power that each
# instance's high outputs deliver, {clock {instance pW}}
proc standby_spice::simulate {netlist extracted folder} {
    variable limits
    variable corner
    set corners [corners::settings $limits]
    if {![dict exists $corners $corner]} {
        error "$limits has no corner $corner"
    }
    set setting [dict get $corners $corner]
    set vdd [dict get $setting vdd]

    set ports [dict create]
    variable cells
    set outputs [dict create]
    dict for {instance entry} [dict get $netlist instances] {
        set cell [dict get $entry cell]
        if {![dict exists $ports $cell]} {
            dict set ports $cell [benches::ports $cell [file join $extracted $cell.spice]]
            set description [describe::read $cell [file join $cells $cell.char]]
            dict set outputs $cell [dict keys [dict get $description outputs]]
        }
    }

    set folders [dict create]
    set maps [dict create]
    foreach clock {0 1} {
        set run [spice::folder [file join $folder clk_$clock]]
        foreach cell [dict keys $ports] {
            file copy [file join $extracted $cell.spice] [file join $run $cell.spice]
        }
        lassign [deck $netlist $ports $outputs $corner $setting $clock] lines measures
        set control {".control" "op"}
        set map [dict create]
        foreach measure $measures {
            lassign $measure id instance kind port expression
            lappend control "let $id = $expression" "print $id"
            dict set map $id [string trim "$instance $kind $port"]
        }
        lappend control ".endc" ".end"
        characterise::write_lines [file join $run block.sp] [concat $lines $control]
        dict set folders $clock $run
        dict set maps $clock [list $map $measures]
    }

    lassign [spice::run_all $folders block.sp] logs failures
    if {[llength $failures] > 0} {
        error [join $failures \n]
    }
    set powers [dict create]
    set delivered [dict create]
    foreach clock {0 1} {
        lassign [dict get $maps $clock] map measures
        set values [characterise::read_values [dict get $logs $clock] $map]
        lassign [powers $values $measures $vdd] found given
        dict set powers $clock $found
        dict set delivered $clock $given
    }
    return [list $powers $delivered]
}

# Failures and the summary of one clock level: every instance and the total within the
# tolerance. A tie cell's supply in the block also carries what the inputs it holds draw, a
# few 1e-4 pW of either sign, above the cell check's floor. An instance that the report
# gives 0 must therefore stay below the tolerance's share of the least figure of the others,
# the smallest current that this comparison resolves.
proc standby_spice::judge {rows powers label} {
    set failures {}
    set worst {}
    set report_total 0.0
    set spice_total 0.0
    set least ""
    dict for {instance row} $rows {
        set value [lindex $row 2]
        if {$value > 0 && ($least eq "" || $value < $least)} {
            set least $value
        }
    }
    if {$least eq ""} {
        return [list [list "$label: the report gives no instance a figure above 0"] ""]
    }
    set bound [expr {$config::leakage_tolerance * $least}]
    dict for {instance power} $powers {
        if {![dict exists $rows $instance]} {
            lappend failures "$label: $instance has no row in the report"
        }
    }
    dict for {instance row} $rows {
        lassign $row cell when value
        if {![dict exists $powers $instance]} {
            lappend failures "$label: $instance ($cell) of the report is not in the netlist"
            continue
        }
        set power [dict get $powers $instance]
        set report_total [expr {$report_total + $value}]
        set spice_total [expr {$spice_total + $power}]
        if {$value == 0} {
            if {abs($power) >= $bound} {
                lappend failures [format "%s: %s (%s) is 0 in the report and %.4g pW in ngspice, not below %.4g pW" \
                    $label $instance $cell $power $bound]
            }
            continue
        }
        if {$value < 0} {
            lappend failures "$label: $instance ($cell, $when) is $value pW in the report, below 0"
            continue
        }
        if {$power <= 0} {
            lappend failures [format "%s: %s (%s, %s) draws %.4g pW in ngspice" $label $instance $cell $when $power]
            continue
        }
        set ratio [expr {$value / $power}]
        if {$worst eq "" || abs($ratio - 1) > abs([lindex $worst 0] - 1)} {
            set worst [list $ratio $instance $cell $when $value $power]
        }
        if {abs($ratio - 1) > $config::leakage_tolerance} {
            lappend failures [format "%s: %s (%s, %s) is %s pW in the report and %.6g pW in ngspice, ratio %.4f" \
                $label $instance $cell $when $value $power $ratio]
        }
    }
    if {$spice_total <= 0} {
        lappend failures [format "%s: the block draws %.4g pW in ngspice" $label $spice_total]
        return [list $failures ""]
    }
    set ratio [expr {$report_total / $spice_total}]
    if {abs($ratio - 1) > $config::leakage_tolerance} {
        lappend failures [format "%s: the report's total %.3f pW against %.3f pW in ngspice, ratio %.4f" \
            $label $report_total $spice_total $ratio]
    }
    set text [format "%s: report %.3f pW, ngspice %.3f pW, ratio %.4f" $label $report_total $spice_total $ratio]
    if {$worst ne ""} {
        lassign $worst worst_ratio instance cell when value power
        append text [format "; worst instance %s (%s, %s) ratio %.4f, %s pW against %.4g pW" \
            $instance $cell $when $worst_ratio $value $power]
    }
    return [list $failures $text]
}

proc standby_spice::run {instances_path netlist_path extracted folder} {
    variable hold
    variable corner
    set start [clock milliseconds]
    try {
        spice::check_ngspice
        spice::check_kit
        set rows [read_rows $instances_path $hold $corner]
        set netlist [netlist_reader::read_netlist $netlist_path]
        lassign [simulate $netlist $extracted $folder] powers delivered
        set failures {}
        foreach clock {0 1} {
            set label "$hold at $corner with CLK [expr {$clock ? {high} : {low}}]"
            lassign [judge [dict get $rows $clock] [dict get $powers $clock] $label] found text
            lappend failures {*}$found
            if {$text ne ""} {
                set given [tcl::mathop::+ 0.0 {*}[dict values [dict get $delivered $clock]]]
                puts [format "%s; high outputs delivered %.3f pW to the inputs they drive" $text $given]
            }
        }
        foreach failure $failures {
            puts "FAIL $failure"
        }
        if {[llength $failures] > 0} {
            error "[llength $failures] failures, against [expr {100 * $config::leakage_tolerance}] % per instance and in total"
        }
        puts "PASS every instance and the total within [expr {100 * $config::leakage_tolerance}] % of ngspice"
    } finally {
        puts [format "standby comparison took %.0f s" [expr {([clock milliseconds] - $start) / 1000.0}]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh block/standby_spice.tcl INSTANCES NETLIST EXTRACTED_DIR RUN_FOLDER"
        exit 2
    }
    if {[catch {standby_spice::run {*}$argv} message]} {
        flush stdout
        puts stderr "standby comparison: $message"
        exit 1
    }
}

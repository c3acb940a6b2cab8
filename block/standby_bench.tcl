# The Icarus testbench that takes the routed counter into each held state and prints every pin

source [file join [file dirname [file normalize [info script]]] netlist_reader.tcl]
source [file join [file dirname [file normalize [info script]]] icarus.tcl]

namespace eval standby_bench {
    variable ports {clk rst_n clear enable count terminal}
    variable top aon_counter_top

    # the clock's half period and the settling time around each held state (ns), in a
    # simulation with no delays
    variable half_period 5
    variable settle 10
}

# Every hold is a dict: name, count and enable. The counter is held in reset first, with CLK
# low and then high, and is then counted up once through the holds in rising order of count,
# so that no count takes more than 65,535 clocks in all.
proc standby_bench::verilog {netlist pins holds} {
    variable ports
    variable top
    variable half_period
    variable settle
    if {[dict get $netlist name] ne $top} {
        error "the netlist's module is [dict get $netlist name], not $top"
    }
    if {[lsort [dict keys [dict get $netlist ports]]] ne [lsort $ports]} {
        error "$top has the ports [dict keys [dict get $netlist ports]], not $ports"
    }

    set lines [list \
        "// Held states of $top for the standby report, written by block/standby_bench.tcl" \
        "`timescale 1ns/1ps" "" "module standby_bench;" "" \
        "    reg clk = 1'b0;" "    reg rst_n = 1'b0;" "    reg clear = 1'b0;" "    reg enable = 1'b0;" \
        "    wire \[15:0\] count;" "    wire terminal;" "" \
        "    $top block (.clk(clk), .rst_n(rst_n), .clear(clear), .enable(enable), .count(count), .terminal(terminal));" \
        "" "    task show(input integer hold);" "        begin" \
        "            \$display(\"held %0d clk %b rst_n %b clear %b enable %b count %h\", hold, clk, rst_n, clear, enable, count);"]

    # every signal pin of every instance
    dict for {instance entry} [dict get $netlist instances] {
        set cell [dict get $entry cell]
        if {![dict exists $pins $cell]} {
            error "$instance: the cell $cell is in no Liberty"
        }
        if {[regexp {["\\%\s]} $instance]} {
            error "$instance: an instance name the testbench cannot print"
        }
        set cell_pins [dict get $pins $cell]
        if {[llength $cell_pins] == 0} {
            continue
        }
        set format [join [lmap pin $cell_pins {format "%s=%%b" $pin}] " "]
        set path "block.[netlist_reader::escape $instance]"
        set values [join [lmap pin $cell_pins {format "%s.%s" $path $pin}] ", "]
        lappend lines "            \$display(\"pins %0s %0s $format\", \"$instance\", \"$cell\", $values);"
    }
    lappend lines "            \$display(\"done %0d clk %b\", hold, clk);" "        end" "    endtask" ""

    # count up with enable high until the count is reached, or fail after a whole turn
    lappend lines "    task advance(input \[15:0\] target);" "        integer clocks;" "        begin" \
        "            enable = 1'b1;" "            clocks = 0;" \
        "            while (count !== target && clocks < 65536) begin" \
        "                #$half_period clk = 1'b1;" "                #$half_period clk = 1'b0;" \
        "                clocks = clocks + 1;" "            end" "            enable = 1'b0;" \
        "            #$half_period;" "        end" "    endtask" ""

    # The rising edge is taken with enable low, so that a hold with enable high keeps its
    # count while CLK is high
    lappend lines "    task hold(input integer index, input level);" "        begin" \
        "            enable = level;" "            #$settle show(index);" "            enable = 1'b0;" \
        "            #$half_period clk = 1'b1;" "            #$half_period enable = level;" \
        "            #$settle show(index);" "            enable = 1'b0;" \
        "            #$half_period clk = 1'b0;" "            #$half_period;" "        end" "    endtask" ""

    lappend lines "    initial begin" "        #$settle show(0);" "        clk = 1'b1;" \
        "        #$settle show(0);" "        clk = 1'b0;" "        #$settle rst_n = 1'b1;" "        #$settle;"
    foreach index [order $holds] {
        set hold [lindex $holds $index]
        if {[dict get $hold name] eq "reset"} {
            continue
        }
        lappend lines [format "        advance(16'h%04x);" [dict get $hold count]] \
            "        hold($index, 1'b[dict get $hold enable]);"
    }
    lappend lines "        \$display(\"finished\");" "        \$finish(0);" "    end" "" "endmodule"
    return [join $lines \n]\n
}

# Hold indices in the order the bench takes them: reset first, then by rising count
proc standby_bench::order {holds} {
    set reset {}
    set others {}
    foreach hold $holds index [indices [llength $holds]] {
        if {[dict get $hold name] eq "reset"} {
            lappend reset $index
        } else {
            lappend others [list $index [dict get $hold count]]
        }
    }
    if {[llength $reset] != 1} {
        error "the holds name reset [llength $reset] times, not once"
    }
    return [concat $reset [lmap entry [lsort -integer -index 1 $others] {lindex $entry 0}]]
}

proc standby_bench::indices {count} {
    set indices {}
    for {set index 0} {$index < $count} {incr index} {
        lappend indices $index
    }
    return $indices
}

# Compiles and runs the bench in folder on the netlist read from netlist_path; returns what
# vvp printed
proc standby_bench::run {folder netlist netlist_path models pins holds} {
    lassign [icarus::tools] compiler runner
    file mkdir $folder
    set bench [file join $folder standby_bench.v]
    set handle [open $bench w]
    puts -nonewline $handle [verilog $netlist $pins $holds]
    close $handle
    foreach model $models {
        if {![file readable $model]} {
            error "no Verilog model at $model"
        }
    }
    set compiled [file join $folder standby_bench.vvp]
    if {[catch {exec $compiler -o $compiled $bench $netlist_path {*}$models 2>@1} message]} {
        error "iverilog failed on the standby bench: $message"
    }
    if {[catch {exec $runner -n $compiled 2>@1} output]} {
        error "vvp failed on the standby bench: $output"
    }
    set handle [open [file join $folder standby_bench.txt] w]
    puts -nonewline $handle $output
    close $handle
    return $output
}

# The bench's output as a dict by hold index and clock level of
#   {rst_n R clear C enable E count N pins {INSTANCE {cell CELL values {PIN V ...}}}}
# Any line it cannot read, an x or z on any pin, a count that is not the hold's, an instance
# printed twice or left out, and a bench that did not finish are errors.
proc standby_bench::read_output {text netlist pins holds} {
    set instances [dict get $netlist instances]
    set wanted [llength [printed_instances $instances $pins]]
    set printed [dict create]
    set current ""
    set finished 0
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set where "standby bench, line $number"
        if {$finished} {
            error "$where: '$line' after the end"
        }
        if {[regexp {^held (\d+) clk ([01]) rst_n (\S+) clear (\S+) enable (\S+) count (\S+)$} $line \
                -> index clock rst_n clear enable count]} {
            if {$current ne ""} {
                error "$where: hold [lindex $current 0] has no end"
            }
            if {$index >= [llength $holds]} {
                error "$where: hold $index is none of the [llength $holds] holds"
            }
            set hold [lindex $holds $index]
            set what "[dict get $hold name] with CLK [expr {$clock ? {high} : {low}}]"
            if {[dict exists $printed $index $clock]} {
                error "$where: $what is printed twice"
            }
            foreach {name value} [list rst_n $rst_n clear $clear enable $enable] {
                if {$value ni {0 1}} {
                    error "$where: $name is $value in $what"
                }
            }
            set wanted_inputs [list [expr {[dict get $hold name] ne "reset"}] 0 [dict get $hold enable]]
            if {[list $rst_n $clear $enable] ne $wanted_inputs} {
                error "$where: rst_n, clear and enable are $rst_n $clear $enable in $what, not [join $wanted_inputs { }]"
            }
            if {![regexp {^[0-9a-f]{4}$} $count]} {
                error "$where: the count is $count in $what"
            }
            if {[scan $count %x] != [dict get $hold count]} {
                error [format "%s: the count is 16'h%s in %s, not 16'h%04x" $where $count $what [dict get $hold count]]
            }
            set current [list $index $clock]
            dict set printed $index $clock [dict create rst_n $rst_n clear $clear enable $enable \
                count [dict get $hold count] pins [dict create]]
            continue
        }
        if {[regexp {^pins (\S+) (\S+)((?: \w+=\S+)*)$} $line -> instance cell assignments]} {
            if {$current eq ""} {
                error "$where: pin values outside a hold"
            }
            if {![dict exists $instances $instance] || [dict get $instances $instance cell] ne $cell} {
                error "$where: $instance ($cell) is no instance of the netlist"
            }
            if {[dict exists $printed {*}$current pins $instance]} {
                error "$where: $instance is printed twice in $what"
            }
            set values [dict create]
            foreach assignment [regexp -all -inline {\S+} $assignments] {
                lassign [split $assignment =] pin value
                if {$pin ni [dict get $pins $cell] || [dict exists $values $pin]} {
                    error "$where: $instance ($cell) has no pin $pin to print, or prints it twice"
                }
                if {$value ni {0 1}} {
                    error "$where: $instance ($cell) pin $pin is $value in $what"
                }
                dict set values $pin $value
            }
            if {[dict size $values] != [llength [dict get $pins $cell]]} {
                error "$where: $instance ($cell) prints [dict keys $values], not [dict get $pins $cell]"
            }
            dict set printed {*}$current pins $instance [dict create cell $cell values $values]
            continue
        }
        if {[regexp {^done (\d+) clk ([01])$} $line -> index clock]} {
            if {$current ne [list $index $clock]} {
                error "$where: an end of hold $index that is not open"
            }
            set count [dict size [dict get $printed {*}$current pins]]
            if {$count != $wanted} {
                error "$where: $count instances printed in $what, not $wanted"
            }
            set current ""
            continue
        }
        if {$line eq "finished" && $current eq ""} {
            set finished 1
            continue
        }
        error "$where: cannot read '$line'"
    }
    if {!$finished} {
        error "the standby bench did not finish"
    }
    foreach hold $holds index [indices [llength $holds]] {
        foreach clock {0 1} {
            if {![dict exists $printed $index $clock]} {
                error "the standby bench printed no [dict get $hold name] with CLK [expr {$clock ? {high} : {low}}]"
            }
        }
    }
    return $printed
}

# Instances whose cells have signal pins, which the bench prints
proc standby_bench::printed_instances {instances pins} {
    set wanted {}
    dict for {instance entry} $instances {
        if {[llength [dict get $pins [dict get $entry cell]]] > 0} {
            lappend wanted $instance
        }
    }
    return $wanted
}

# The routed block's hold at the fast corner: its launching arc by hand, and a planted violation

source [file join [file dirname [file normalize [info script]]] common.tcl]
source [file join $root views cells_report.tcl]

set cases [file join $root tests cases hold]
set block [file join $root build block]
set work [file join $root build tests hold]
file delete -force $work
file mkdir $work

set fast fast_3p60V_m40C

proc read_text {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}

# The min path of the clk group at a corner from an OpenSTA report with slew and cap fields,
# as a dict: its slack, the launching flop's cell and instance, the slew at its CLK pin, and
# the load, delay and edge of the output that starts the path
proc hold_path {text corner} {
    set paths [regexp -all -inline {Startpoint:.*?slack \((?:MET|VIOLATED)\)} $text]
    set found {}
    foreach path $paths {
        if {[regexp -line {^Path Group: clk$} $path] && [regexp -line {^Path Type: min$} $path]
                && [regexp -line "^Corner: $corner\$" $path]} {
            lappend found $path
        }
    }
    if {[llength $found] != 1} {
        error "[llength $found] hold paths of the clk group at $corner, not one"
    }
    set path [lindex $found 0]
    set number {-?[0-9]+\.[0-9]+}
    if {![regexp -line "^\\s+(\\S+)\\s+(\\S+)\\s+(\\S+) \\^ (\\S+)/CLK \\((\\S+)\\)$" $path -> slew delay time instance cell]} {
        error "the hold path at $corner starts at no CLK pin"
    }
    set pattern "^\\s+($number)\\s+($number)\\s+($number)\\s+($number) (\\^|v) (\\S+)/(Q|Q_N) \\($cell\\)\$"
    if {![regexp -line $pattern $path -> load output_slew output_delay arrival edge output_instance pin]
            || $output_instance ne $instance} {
        error "the hold path at $corner has no output line of $instance"
    }
    if {![regexp -line {^Endpoint: (\S+)$} $path -> endpoint]} {
        error "the hold path at $corner has no endpoint"
    }
    if {![regexp -line "^\\s+($number)\\s+slack \\(" $path -> slack]} {
        error "the hold path at $corner has no slack"
    }
    foreach value [list $slew $load $output_delay] {
        if {![string is double -strict $value]} {
            error "the hold path at $corner holds '$value' where a number belongs"
        }
    }
    return [dict create slack $slack cell $cell instance $instance endpoint $endpoint pin $pin slew $slew load $load \
        delay $output_delay edge [expr {$edge eq "^" ? "rise" : "fall"}]]
}

# The Liberty's clock to Q of the path's cell at the path's slew and load, for an edge
proc liberty_delay {path edge} {
    global root fast
    set library [report::read_liberty [file join $root build lib zeox_hv_$fast.lib] Liberty]
    set reading [report::delay_reading $library [dict get $path cell] [dict get $path pin] CLK cell_$edge \
        [dict get $path slew] [dict get $path load] 0]
    return [dict get $reading value]
}

# ---- the launching arc by hand

set timing [read_text [file join $block timing.txt]]

test hold-worst {the clk group's hold path at fast is the corner's worst hold slack} -body {
    set path [hold_path $timing $fast]
    if {![regexp -line "^hold slack $fast (\\S+) ns\$" $timing -> worst]} {
        error "timing.txt gives no hold slack at $fast"
    }
    puts "worst hold path at $fast: [dict get $path instance]/[dict get $path pin] [dict get $path edge],\
        slew [dict get $path slew] ns, load [dict get $path load] pF, delay [dict get $path delay] ns,\
        slack [dict get $path slack] ns"
    expr {abs([dict get $path slack] - $worst) < 0.0015}
} -result 1

# The report gives three decimals, and 5 % of a clock to Q near 1 ns is 50 times that
test hold-launch-hand {the path's clock to Q within 5 % of the fast Liberty read at its slew and load} -body {
    set path [hold_path $timing $fast]
    set hand [liberty_delay $path [dict get $path edge]]
    puts [format "clock to Q %s: report %.3f ns, Liberty by hand %.4f ns" [dict get $path edge] \
        [dict get $path delay] $hand]
    expr {abs([dict get $path delay] / $hand - 1) <= 0.05}
} -result 1

# The other edge of Q must lie outside the 5 %, or a swapped edge would pass the case above
test hold-launch-other-edge {the other edge of the same arc differs by more than 5 %} -body {
    set path [hold_path $timing $fast]
    set other [expr {[dict get $path edge] eq "rise" ? "fall" : "rise"}]
    set hand [liberty_delay $path $other]
    puts [format "clock to Q %s by hand %.4f ns against the report's %.3f ns" $other $hand [dict get $path delay]]
    expr {abs([dict get $path delay] / $hand - 1) > 0.05}
} -result 1

# ---- the path reader on reports of its own

test hold-path-case {a report with one hold path of the clk group} -body {
    set path [hold_path [read_text [file join $cases one_path.txt]] $fast]
    list [dict get $path cell] [dict get $path pin] [dict get $path edge] [dict get $path slew] \
        [dict get $path load] [dict get $path delay] [dict get $path slack]
} -result {hv_dfrbp_1 Q fall 0.150 0.030 0.805 0.612}

test hold-path-none {a report with no hold path at the corner} -body {
    hold_path [read_text [file join $cases one_path.txt]] slow_3p00V_125C
} -returnCodes error -result {0 hold paths of the clk group at slow_3p00V_125C, not one}

test hold-path-garbled {a report whose output line holds no number} -body {
    hold_path [read_text [file join $cases garbled_path.txt]] $fast
} -returnCodes error -match glob -result {the hold path at fast_3p60V_m40C has no output line of *}

# ---- a planted hold violation

# The SDC copy asks for a hold uncertainty 0.1 ns past the fast corner's worst hold slack
test hold-planted {sta.tcl fails on a hold uncertainty past the fast worst slack, naming the path} -body {
    if {![regexp -line "^hold slack $fast (\\S+) ns\$" $timing -> worst]} {
        error "timing.txt gives no hold slack at $fast"
    }
    set folder [file join $work planted]
    file mkdir $folder
    set sdc [file join $folder constraint.sdc]
    set handle [open $sdc w]
    puts $handle [read_text [file join $root block platform constraint.sdc]]
    puts $handle [format "set_clock_uncertainty -hold %.3f \[get_clocks clk\]" [expr {$worst + 0.1}]]
    close $handle
    set status [catch {exec env ZEOX_BUILD=[file join $root build] BLOCK_DIR=$block SDC=$sdc RUN_DIR=$folder \
        sta -no_init -exit [file join $root block sta.tcl] 2>@1} output]
    set path [hold_path $timing $fast]
    set named [regexp -line "^sta: hold at $fast: slack -\\S+ ns from \\S+ to [string map {[ \\[ ] \\] $ \\$ . \\.} [dict get $path endpoint]]/D\$" $output]
    list $status $named
} -result {1 1}
cleanupTests

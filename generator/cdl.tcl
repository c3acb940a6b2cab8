# CDL reader: the subcircuit, its MOS cards and its tie cards

# CDL values such as 0.8u, 450n or 1e-6 become um
proc zeox::parse_length {cell text} {
    set scale {u 1.0 n 0.001 p 1e-6 m 1000.0}
    if {[regexp -nocase {^([0-9.eE+-]+)([unp]?)$} $text -> number unit]
            && [string is double -strict $number]} {
        if {$unit eq ""} {
            return [expr {$number * 1e6}]
        }
        return [expr {$number * [dict get $scale [string tolower $unit]]}]
    }
    refuse $cell cdl "cannot read the length '$text'"
}

# CDL reader
proc zeox::read_cdl {cell path} {
    if {![file readable $path]} {
        refuse $cell cdl "no schematic at $path"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    # continuation lines
    set lines {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {+*} $line] && [llength $lines] > 0} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set found 0
    set ports {}
    set devices {}
    set taps {}
    set inside 0
    set number 0
    foreach line $lines {
        incr number
        if {$line eq "" || [string match {\**} $line] || [string match {$*} $line]} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        if {$head eq ".subckt"} {
            if {[lindex $words 1] eq $cell} {
                set found 1
                set inside 1
                set ports [lrange $words 2 end]
            } else {
                set inside 0
            }
            continue
        }
        if {$head eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside} {
            continue
        }
        switch -glob -- $head {
            m* {
                if {[llength $words] < 6} {
                    refuse $cell cdl "line $number has too few fields for a MOS card"
                }
                lassign $words name drain gate source body model
                if {$model ni {sg13_hv_nmos sg13_hv_pmos}} {
                    refuse $cell device "$name is a $model, only sg13_hv_nmos and sg13_hv_pmos are drawn"
                }
                set params [dict create m 1]
                foreach word [lrange $words 6 end] {
                    if {![regexp {^([A-Za-z]+)=(\S+)$} $word -> key value]} {
                        refuse $cell cdl "line $number: cannot read '$word'"
                    }
                    dict set params [string tolower $key] $value
                }
                foreach key {w l} {
                    if {![dict exists $params $key]} {
                        refuse $cell cdl "$name has no $key"
                    }
                }
                set m [dict get $params m]
                if {![string is integer -strict $m] || $m < 1} {
                    refuse $cell cdl "$name has m=$m, which is not a finger count"
                }
                dict set devices $name [dict create \
                    type [expr {$model eq "sg13_hv_nmos" ? "nmos" : "pmos"}] \
                    drain $drain gate $gate source $source body $body \
                    w [parse_length $cell [dict get $params w]] \
                    l [parse_length $cell [dict get $params l]] \
                    m $m]
            }
            x* - r* {
                set model ""
                set nets {}
                foreach word [lrange $words 1 end] {
                    if {$word eq "/"} {
                        continue
                    }
                    if {[string match *=* $word]} {
                        break
                    }
                    lappend nets $word
                }
                set model [lindex $nets end]
                set nets [lrange $nets 0 end-1]
                if {$model ni {ntap1 ptap1} || [llength $nets] != 2} {
                    refuse $cell device "[lindex $words 0] is not a sg13_hv_nmos, sg13_hv_pmos, ntap1 or ptap1 card"
                }
                lappend taps [dict create name [lindex $words 0] model $model nets $nets]
            }
            default {
                refuse $cell cdl "line $number: cannot read '$line'"
            }
        }
    }
    if {!$found} {
        refuse $cell cdl "$path has no .SUBCKT $cell"
    }
    return [dict create ports $ports devices $devices taps $taps]
}

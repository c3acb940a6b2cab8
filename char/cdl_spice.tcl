# Copies a CDL for ngspice, with each MOS card as an instance of the kit's device subcircuit
# Usage: tclsh char/cdl_spice.tcl CDL OUTPUT

namespace eval cdl_spice {}

# Cards of a CDL with their first line numbers, continuation lines joined
proc cdl_spice::cards {path} {
    if {![file readable $path]} {
        error "$path: no such CDL"
    }
    set handle [open $path]
    set text [read $handle]
    close $handle

    set cards {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {[string match {+*} $line]} {
            set previous [lindex $cards end 1]
            if {$previous eq "" || [string match {\**} $previous]} {
                error "$path: line $number continues no card"
            }
            lset cards end 1 "$previous [string trim [string range $line 1 end]]"
            continue
        }
        lappend cards [list $number $line]
    }
    return $cards
}

# ngspice and netgen read SPICE without case, so D and d would be one net
proc cdl_spice::add_net {path number nets net} {
    set key [string tolower $net]
    if {[dict exists $nets $key] && [dict get $nets $key] ne $net} {
        error "$path: line $number: nets [dict get $nets $key] and $net differ only in case, and ngspice would join them"
    }
    dict set nets $key $net
    return $nets
}

# The ngspice text of one CDL
proc cdl_spice::convert {path} {
    set lines [list "* [file rootname [file tail $path]] for ngspice, written by char/cdl_spice.tcl from $path"]
    set open_subckt ""
    set subckts 0
    foreach card [cards $path] {
        lassign $card number line
        if {$line eq "" || [string match {\**} $line]} {
            lappend lines $line
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        set head [string tolower [lindex $words 0]]
        switch -glob -- $head {
            .subckt {
                if {$open_subckt ne ""} {
                    error "$path: line $number: .SUBCKT inside $open_subckt"
                }
                if {[llength $words] < 2} {
                    error "$path: line $number: .SUBCKT without a name"
                }
                set open_subckt [lindex $words 1]
                set nets [dict create]
                foreach net [lsearch -all -inline -not -glob [lrange $words 2 end] *=*] {
                    set nets [add_net $path $number $nets $net]
                }
                incr subckts
                lappend lines $line
            }
            .ends {
                if {$open_subckt eq ""} {
                    error "$path: line $number: .ENDS without a .SUBCKT"
                }
                set open_subckt ""
                lappend lines $line
            }
            m* {
                if {$open_subckt eq ""} {
                    error "$path: line $number: MOS card outside a .SUBCKT"
                }
                if {[llength $words] < 6} {
                    error "$path: line $number: a MOS card needs drain, gate, source, body and model: '$line'"
                }
                foreach word [lrange $words 6 end] {
                    if {![regexp {^[A-Za-z_][A-Za-z0-9_]*=\S+$} $word]} {
                        error "$path: line $number: cannot read '$word' as a parameter"
                    }
                }
                foreach net [lrange $words 1 4] {
                    set nets [add_net $path $number $nets $net]
                }
                lappend lines "X[join $words { }]"
            }
            x* {
                if {$open_subckt eq ""} {
                    error "$path: line $number: instance outside a .SUBCKT"
                }
                # ngspice reads CDL's '/' before the cell name as a node
                set words [lsearch -all -inline -not -exact $words /]
                set fields [lsearch -all -inline -not -glob [lrange $words 1 end] *=*]
                foreach net [lrange $fields 0 end-1] {
                    set nets [add_net $path $number $nets $net]
                }
                lappend lines [join $words { }]
            }
            default {
                error "$path: line $number: cannot read '$line'"
            }
        }
    }
    if {$open_subckt ne ""} {
        error "$path: .SUBCKT $open_subckt has no .ENDS"
    }
    if {$subckts == 0} {
        error "$path: no .SUBCKT"
    }
    return [join $lines \n]\n
}

proc cdl_spice::write {path output} {
    set text [convert $path]
    file mkdir [file dirname $output]
    set handle [open $output w]
    puts -nonewline $handle $text
    close $handle
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh char/cdl_spice.tcl CDL OUTPUT"
        exit 2
    }
    if {[catch {cdl_spice::write {*}$argv} message]} {
        puts stderr "cdl_spice: $message"
        exit 1
    }
}
